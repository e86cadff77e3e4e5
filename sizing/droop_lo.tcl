# ---------------------------------------------------------------------------
# droop_lo.tcl      Droop bench over the LO range
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here droop_step.tcl]
source [file join [file dirname $here] benches droop_post.tcl]

namespace eval mimga::droop_lo {
    variable corners {tt ff_hot}
    variable decks {
        50   {droop_lo50   {-f_lo 50e6 -discard 0}}
        100  {droop_lo100  {-f_lo 100e6 -discard 0}}
        250  {droop_lo250  {-f_lo 250e6 -discard 0}}
        500  {droop_lo500  {-f_lo 500e6 -discard 0}}
    }
    variable carry_deck {droop_td0 {-t_d 0 -read handover -discard 0}}
}

# Figures of one corner's post log, by name
proc mimga::droop_lo::read_post {path} {
    set figures {}
    foreach line [split [mimga::droop_step::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [mimga::droop_step::number $value "$path: $name"]
        }
    }
    foreach name {droop_pct tau_ns carry_lsb carry_mv v_a_mv} {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    return $figures
}

proc mimga::droop_lo::sim {root deck options corners out} {
    exec tclsh [file join $root xschem deck.tcl] droop -as $deck -options $options >@stdout 2>@stderr
    catch {exec signoff sim [file join $root signoff mimga.toml] droop -D droop_deck=$deck \
        --corner [join $corners ,] --at skew=0 -j [llength $corners] --out $out >@stdout 2>@stderr}
    foreach corner $corners {
        read_post [file join [mimga::droop_step::corner_folder $out $corner] post.log]
    }
}

# The table of the runs beside the path sizing's droop at each LO
proc mimga::droop_lo::table {root folder} {
    variable corners
    variable decks
    variable carry_deck
    set report [file join $root build sizing path_report.txt]
    set lines [list "# written by sizing/droop_lo.tcl table" \
        [format "%-8s%-9s%12s%12s%12s%12s" lo_mhz corner droop_pct sizing_pct tau_ns sizing_tau]]
    dict for {lo entry} $decks {
        set sizing [bench::droop::report_row $report droop_$lo]
        set taus [bench::droop::report_row $report tau_$lo]
        foreach corner $corners {
            set figures [read_post [file join [mimga::droop_step::corner_folder [file join $folder [lindex $entry 0]] $corner] post.log]]
            lappend lines [format "%-8s%-9s%12.3f%12.3f%12.2f%12.2f" $lo $corner \
                [dict get $figures droop_pct] [dict get $sizing $corner] [dict get $figures tau_ns] \
                [dict get $taus $corner]]
        }
    }
    set figures [read_post [file join [mimga::droop_step::corner_folder [file join $folder [lindex $carry_deck 0]] tt] post.log]]
    lappend lines [format "carry at tt with t_d = 0, read 0.3 ns after phi_b rises: %.4f mV of A's %.2f mV" \
        [dict get $figures carry_mv] [dict get $figures v_a_mv]]
    join $lines \n
}

# droop_lo.tcl run      the runs, at tt and ff_hot, and the carry at tt
# droop_lo.tcl table    their table
proc mimga::droop_lo::main {argv} {
    variable corners
    variable decks
    variable carry_deck
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build study droop_lo]
    switch -- [lindex $argv 0] {
        run {
            dict for {lo entry} $decks {
                lassign $entry deck options
                sim $root $deck $options $corners [file join $folder $deck]
            }
            lassign $carry_deck deck options
            sim $root $deck $options tt [file join $folder $deck]
        }
        table {
            puts [table $root $folder]
        }
        default {
            error "usage: tclsh sizing/droop_lo.tcl run | table"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mimga::droop_lo::main $argv} message]} {
        puts stderr "droop_lo: $message"
        exit 1
    }
}
