# ---------------------------------------------------------------------------
# iip3_step.tcl      Step study of the iip3 bench's short form
# ---------------------------------------------------------------------------

namespace eval mimga::step {
    # a short form must keep its figures this close to the reference's
    variable iip3_bound  0.1
    variable slope_bound 0.05
    variable corners     {tt ss_cold}
    variable reference   {10p 1e-6}
    variable settings {
        {10p 1e-6} {20p 1e-6} {40p 1e-6} {80p 1e-6} {160p 1e-6}
        {20p 1e-5} {40p 1e-5} {80p 1e-5} {160p 1e-5}
    }
    variable all_corners {tt ss_hot ss_cold ff_hot ff_cold}
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc mimga::step::read_text {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc mimga::step::tag {setting} {
    lassign $setting step reltol
    return s${step}_r$reltol
}

# The bench's deck with both transients at step, the output written at the
# same step, and reltol set. Each transient is followed by ngspice's count
# of its Newton iterations, the cost that the study compares.
proc mimga::step::derive {text setting} {
    lassign $setting step reltol
    if {![regexp {^[0-9]+p$} $step] || ![string is double -strict $reltol] || $reltol <= 0} {
        error "setting '$setting' is not a step in ps and a reltol"
    }
    set lines [split $text \n]
    set trans [lsearch -all -regexp $lines {^tran \S+ 1\.05u 50n \S+$}]
    if {[llength $trans] != 2} {
        error "the iip3 deck holds [llength $trans] transients of the bench's window, not 2"
    }
    set options [lsearch -all -regexp $lines {^\.options .*\mreltol=}]
    if {[llength $options] != 1} {
        error "the iip3 deck holds [llength $options] .options lines with reltol, not 1"
    }
    set option [lindex $options 0]
    lset lines $option [regsub {\mreltol=\S+} [lindex $lines $option] reltol=$reltol]
    foreach index [lreverse $trans] {
        set lines [lreplace $lines $index $index "tran $step 1.05u 50n $step" "rusage traniter"]
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# iip3_dbm, im3_slope and the Newton iterations of one corner of a run
# folder of signoff sim, from the rows of spec/values.csv and the counts
# of the corner's ngspice log
proc mimga::step::read_run {folder corner} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [mimga::step::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path line 1: not the header of signoff's values"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z0-9_]+),([a-z_]+),([^,]+),} $line -> row where value]} {
            continue
        }
        if {$row ni {iip3 im3_slope} || $where ne $corner} {
            continue
        }
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
            error "$path: $row at $corner is '$value', not a number"
        }
        dict set result [dict get {iip3 iip3_dbm im3_slope im3_slope} $row] $value
    }
    foreach name {iip3_dbm im3_slope} {
        if {![dict exists $result $name]} {
            error "$path: no $name at $corner"
        }
    }

    set log [file join $folder spec iip3 $corner run.log]
    set text [mimga::step::read_text $log]
    set counts [regexp -all -inline -line {^Transient iterations = (\S+)$} $text]
    if {[llength $counts] != 4} {
        error "$log: [expr {[llength $counts] / 2}] transient iteration counts, not 2"
    }
    set total 0
    foreach {line count} $counts {
        if {![string is integer -strict $count] || $count <= 0} {
            error "$log: '$line' is not a count"
        }
        incr total $count
    }
    dict set result iterations $total
    return $result
}

# Every setting's figures at every corner, {tag {corner figures}}; a
# missing or garbled run is an error
proc mimga::step::read_all {folder} {
    variable settings
    variable corners
    set results {}
    foreach setting $settings {
        set tag [mimga::step::tag $setting]
        foreach corner $corners {
            dict set results $tag $corner [mimga::step::read_run [file join $folder $tag] $corner]
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

# The differences of a setting's figures from the reference's at a corner,
# and whether both keep within their bounds
proc mimga::step::compare {figures reference} {
    variable iip3_bound
    variable slope_bound
    set iip3 [expr {[dict get $figures iip3_dbm] - [dict get $reference iip3_dbm]}]
    set slope [expr {[dict get $figures im3_slope] - [dict get $reference im3_slope]}]
    list $iip3 $slope [expr {abs($iip3) <= $iip3_bound && abs($slope) <= $slope_bound}]
}

# The tag of the setting with the fewest Newton iterations over the
# corners among those that keep within the bounds at every corner
proc mimga::step::choose {results} {
    variable reference
    variable corners
    set reference_tag [mimga::step::tag $reference]
    if {![dict exists $results $reference_tag]} {
        error "no reference run $reference_tag"
    }
    set best ""
    set least 0
    dict for {tag by_corner} $results {
        set cost 0
        set kept 1
        foreach corner $corners {
            foreach key [list $tag $reference_tag] {
                if {![dict exists $results $key $corner]} {
                    error "no run $key at $corner"
                }
            }
            lassign [mimga::step::compare [dict get $by_corner $corner] \
                [dict get $results $reference_tag $corner]] - - ok
            set kept [expr {$kept && $ok}]
            incr cost [dict get $by_corner $corner iterations]
        }
        if {$kept && ($best eq "" || $cost < $least)} {
            set best $tag
            set least $cost
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

proc mimga::step::table {results} {
    variable reference
    variable corners
    set reference_tag [mimga::step::tag $reference]
    set lines [list "# written by sizing/iip3_step.tcl table" \
        [format "%-14s%-9s%10s%10s%10s%10s%12s" setting corner iip3_dbm im3_slope d_iip3 d_slope iterations]]
    dict for {tag by_corner} $results {
        foreach corner $corners {
            set figures [dict get $by_corner $corner]
            lassign [mimga::step::compare $figures [dict get $results $reference_tag $corner]] iip3 slope
            lappend lines [format "%-14s%-9s%10.4f%10.5f%10.4f%10.5f%12d" $tag $corner \
                [dict get $figures iip3_dbm] [dict get $figures im3_slope] $iip3 $slope \
                [dict get $figures iterations]]
        }
    }
    lappend lines "chosen [mimga::step::choose $results]"
    join $lines \n
}

# The figures of a table written by mimga::step::table, {tag {corner
# figures}}; its chosen line is left to choose
proc mimga::step::read_table {text} {
    set results {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[regexp {^#|^setting\s|^chosen\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "table line $number: not understood: '$line'"
        }
        lassign $fields tag corner iip3 slope - - iterations
        foreach value [list $iip3 $slope] {
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
                error "table line $number: '$value' is not a number"
            }
        }
        if {![string is integer -strict $iterations] || $iterations <= 0} {
            error "table line $number: '$iterations' is not a count"
        }
        dict set results $tag $corner [dict create iip3_dbm $iip3 im3_slope $slope iterations $iterations]
    }
    if {[dict size $results] == 0} {
        error "the table holds no runs"
    }
    return $results
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


proc mimga::step::write_deck {root setting name} {
    set text [mimga::step::read_text [file join $root build decks iip3.spice]]
    set handle [open [file join $root build decks $name.spice] w]
    puts -nonewline $handle [mimga::step::derive $text $setting]
    close $handle
}

proc mimga::step::sim {root name corners cores out} {
    exec signoff sim [file join $root signoff mimga.toml] iip3 -D iip3_deck=$name \
        --corner [join $corners ,] -j $cores --out $out >@stdout 2>@stderr
}

# iip3_step.tcl tags         the settings' tags
# iip3_step.tcl run TAG      one setting at the study's corners
# iip3_step.tcl table        the study's table and choice
# iip3_step.tcl fine         the 10 ps form at every corner
proc mimga::step::main {argv} {
    variable settings
    variable corners
    variable reference
    variable all_corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build study iip3_step]
    lassign $argv command tag
    switch -- $command {
        run {
            set index [lsearch -exact [lmap setting $settings {mimga::step::tag $setting}] $tag]
            if {$index < 0} {
                error "no setting $tag in the study"
            }
            set setting [lindex $settings $index]
            mimga::step::write_deck $root $setting iip3_$tag
            mimga::step::sim $root iip3_$tag $corners [llength $corners] [file join $folder $tag]
        }
        tags {
            puts [lmap setting $settings {mimga::step::tag $setting}]
        }
        table {
            puts [mimga::step::table [mimga::step::read_all $folder]]
        }
        fine {
            mimga::step::write_deck $root $reference iip3_fine
            mimga::step::sim $root iip3_fine $all_corners [llength $all_corners] \
                [file join $root build signoff iip3-fine]
        }
        default {
            error "usage: tclsh sizing/iip3_step.tcl tags | run TAG | table | fine"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mimga::step::main $argv} message]} {
        puts stderr "iip3_step: $message"
        exit 1
    }
}
