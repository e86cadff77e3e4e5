# ---------------------------------------------------------------------------
# droop_step.tcl      Step study of the droop bench
# ---------------------------------------------------------------------------

namespace eval mimga::droop_step {
    # a longer step must keep every figure this close to the reference's
    variable bounds {
        droop_pct       0.2
        carry_lsb       0.05
        gap_v           0.005
        iout_end_ratio  0.001
    }
    variable corners   {tt ss_cold}
    variable reference 10p
    variable settings  {10p 20p 40p 80p 160p}
    variable table_file [file join [file dirname [file normalize [info script]]] droop_step.txt]
}

# Folder of one corner's run in signoff sim's output, which names the
# skew that the study holds at 0
proc mimga::droop_step::corner_folder {folder corner} {
    file join $folder spec droop ${corner}_skew_0.0
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc mimga::droop_step::read_text {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc mimga::droop_step::number {value where} {
    if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

# The bounded figures and the transient iterations of one corner of a
# run folder of signoff sim, from the corner's post and ngspice logs
proc mimga::droop_step::read_run {folder corner} {
    variable bounds
    set post [file join [corner_folder $folder $corner] post.log]
    set result {}
    foreach line [split [read_text $post] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [dict exists $bounds $name]} {
            if {[dict exists $result $name]} {
                error "$post: $name printed twice"
            }
            dict set result $name [number $value "$post: $name"]
        }
    }
    foreach name [dict keys $bounds] {
        if {![dict exists $result $name]} {
            error "$post: no $name"
        }
    }

    set log [file join [corner_folder $folder $corner] run.log]
    set counts [regexp -all -inline -line {^Transient iterations = (\S+)$} [read_text $log]]
    if {[llength $counts] != 2} {
        error "$log: [expr {[llength $counts] / 2}] transient iteration counts, not 1"
    }
    set count [lindex $counts 1]
    if {![string is integer -strict $count] || $count <= 0} {
        error "$log: '$count' is not a count"
    }
    dict set result iterations $count
    return $result
}

proc mimga::droop_step::read_all {folder} {
    variable settings
    variable corners
    set results {}
    foreach setting $settings {
        foreach corner $corners {
            dict set results $setting $corner [read_run [file join $folder s$setting] $corner]
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

# Differences of a setting's figures from the reference's at one corner,
# in the order of the bounds, and whether all keep within them
proc mimga::droop_step::compare {figures reference} {
    variable bounds
    set differences {}
    set kept 1
    dict for {name bound} $bounds {
        set difference [expr {[dict get $figures $name] - [dict get $reference $name]}]
        lappend differences $difference
        if {abs($difference) > $bound} {
            set kept 0
        }
    }
    list $differences $kept
}

# The setting with the fewest transient iterations over the corners among
# those that keep within every bound at every corner
proc mimga::droop_step::choose {results} {
    variable reference
    variable corners
    if {![dict exists $results $reference]} {
        error "no reference run $reference"
    }
    set best ""
    set least 0
    dict for {setting by_corner} $results {
        set cost 0
        set kept 1
        foreach corner $corners {
            foreach key [list $setting $reference] {
                if {![dict exists $results $key $corner]} {
                    error "no run $key at $corner"
                }
            }
            lassign [compare [dict get $by_corner $corner] [dict get $results $reference $corner]] - ok
            set kept [expr {$kept && $ok}]
            incr cost [dict get $by_corner $corner iterations]
        }
        if {$kept && ($best eq "" || $cost < $least)} {
            set best $setting
            set least $cost
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

proc mimga::droop_step::table {results} {
    variable reference
    variable corners
    variable bounds
    set names [dict keys $bounds]
    set header [format "%-8s%-9s" step corner]
    foreach name $names {
        append header [format "%16s" $name]
    }
    foreach name $names {
        append header [format "%18s" d_$name]
    }
    append header [format "%12s" iterations]
    set lines [list "# written by sizing/droop_step.tcl table" $header]
    dict for {setting by_corner} $results {
        foreach corner $corners {
            set figures [dict get $by_corner $corner]
            lassign [compare $figures [dict get $results $reference $corner]] differences
            set line [format "%-8s%-9s" $setting $corner]
            foreach name $names {
                append line [format "%16.6f" [dict get $figures $name]]
            }
            foreach difference $differences {
                append line [format "%18.6f" $difference]
            }
            append line [format "%12d" [dict get $figures iterations]]
            lappend lines $line
        }
    }
    lappend lines "chosen [choose $results]"
    join $lines \n
}

# The runs of a table written by table, {setting {corner figures}}, and
# its chosen setting, which must be the choice that the runs give
proc mimga::droop_step::read_table {text} {
    variable bounds
    set names [dict keys $bounds]
    set results {}
    set chosen ""
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[regexp {^#|^step\s} $line]} {
            continue
        }
        if {[regexp {^chosen\s+(\S+)$} $line -> chosen]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 + 2 * [llength $names]} {
            error "table line $number: not understood: '$line'"
        }
        set setting [lindex $fields 0]
        set corner [lindex $fields 1]
        if {![regexp {^[0-9]+p$} $setting]} {
            error "table line $number: '$setting' is not a step"
        }
        set figures {}
        foreach name $names value [lrange $fields 2 [expr {1 + [llength $names]}]] {
            dict set figures $name [number $value "table line $number"]
        }
        set iterations [lindex $fields end]
        if {![string is integer -strict $iterations] || $iterations <= 0} {
            error "table line $number: '$iterations' is not a count"
        }
        dict set figures iterations $iterations
        dict set results $setting $corner $figures
    }
    if {[dict size $results] == 0} {
        error "the table holds no runs"
    }
    if {$chosen eq ""} {
        error "the table names no chosen step"
    }
    if {$chosen ne [choose $results]} {
        error "the table names $chosen, and its runs choose [choose $results]"
    }
    list $results $chosen
}

# The chosen step of the committed table, in seconds
proc mimga::droop_step::chosen {{path ""}} {
    variable table_file
    if {$path eq ""} {
        set path $table_file
    }
    lassign [read_table [read_text $path]] - chosen
    expr {[string range $chosen 0 end-1] * 1e-12}
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# signoff sim exits 1 when a row misses, which the study does not judge;
# a run that printed no figures fails when its post log is read
proc mimga::droop_step::sim {root deck corners out} {
    catch {exec signoff sim [file join $root signoff mimga.toml] droop -D droop_deck=$deck \
        --corner [join $corners ,] --at skew=0 -j [llength $corners] --out $out >@stdout 2>@stderr}
    foreach corner $corners {
        read_run $out $corner
    }
}

# droop_step.tcl settings     the settings
# droop_step.tcl run STEP     one setting at the study's corners
# droop_step.tcl table        the study's table and choice
proc mimga::droop_step::main {argv} {
    variable settings
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build study droop_step]
    lassign $argv command setting
    switch -- $command {
        run {
            if {$setting ni $settings} {
                error "no setting $setting in the study"
            }
            set deck droop_s$setting
            exec tclsh [file join $root xschem deck.tcl] droop -as $deck \
                -options [list -max_step [expr {[string range $setting 0 end-1] * 1e-12}] -discard 0] \
                >@stdout 2>@stderr
            sim $root $deck $corners [file join $folder s$setting]
        }
        settings {
            puts $settings
        }
        table {
            puts [table [read_all $folder]]
        }
        default {
            error "usage: tclsh sizing/droop_step.tcl settings | run STEP | table"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mimga::droop_step::main $argv} message]} {
        puts stderr "droop_step: $message"
        exit 1
    }
}
