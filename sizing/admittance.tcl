# ---------------------------------------------------------------------------
# admittance.tcl      Output admittance of the extracted Gm stage
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {
    variable admittance_levels {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    variable admittance_freqs  {10e6 20e6 50e6 100e6}

    # Every ac analysis repeats the operating point of the stage, which
    # costs far more than a point of the sweep, so the frequencies share
    # one lin sweep where they fall on a grid of at most this many points.
    variable admittance_grid   101

    variable admittance_ports  {vdd vss inp inn outp outn}
    variable admittance_here   [file dirname [file normalize [info script]]]
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The netlist as an absolute path, once it holds gm_stage with its ports
proc mimga::sizing::admittance_netlist {netlist} {
    variable admittance_ports
    if {![file readable $netlist]} {
        error "admittance: no netlist $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.subckt\s+gm_stage\s+(.*)$} $text -> ports]} {
        error "admittance: $netlist holds no subcircuit gm_stage"
    }
    set names {}
    foreach word [regexp -all -inline {\S+} $ports] {
        if {[string first = $word] < 0} {
            lappend names [string tolower $word]
        }
    }
    if {$names ne $admittance_ports} {
        error "admittance: gm_stage in $netlist has the ports $names, not $admittance_ports"
    }
    file normalize $netlist
}

# Levels and frequencies must be positive and rise
proc mimga::sizing::admittance_sweep {what values} {
    if {[llength $values] == 0} {
        error "admittance: no $what given"
    }
    set last ""
    foreach value $values {
        if {![mimga::sizing::finite $value] || $value <= 0} {
            error "admittance: '$value' among the $what is not a positive number"
        }
        if {$last ne "" && $value <= $last} {
            error "admittance: $what must rise, $value follows $last"
        }
        set last $value
    }
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The ac analyses that reach every frequency, as {command {j k ...}}: the
# frequency of index j is point k of the sweep. ngspice returns a single
# point for a lin sweep of two, and refuses to index a vector of one, so
# a grid of two is split in three and a sweep of one point takes k "".
proc mimga::sizing::admittance_plan {freqs} {
    variable admittance_grid
    set hertz {}
    set whole 1
    foreach freq $freqs {
        set rounded [expr {wide(round($freq))}]
        if {abs($freq - $rounded) > 1e-9 * $freq} {
            set whole 0
        }
        lappend hertz $rounded
    }
    set first [lindex $hertz 0]
    set last [lindex $hertz end]
    set step 0
    foreach value $hertz {
        set rest [expr {$value - $first}]
        while {$rest != 0} {
            lassign [list $rest [expr {$step % $rest}]] step rest
        }
    }

    # one sweep on the grid
    if {$whole && $step > 0 && ($last - $first) / $step + 1 <= $admittance_grid} {
        set count [expr {($last - $first) / $step + 1}]
        if {$count == 2} {
            return [list [list "ac lin 3 $first $last" {0 0 1 2}]]
        }
        set picks {}
        set j 0
        foreach value $hertz {
            lappend picks $j [expr {($value - $first) / $step}]
            incr j
        }
        return [list [list "ac lin $count $first $last" $picks]]
    }

    # one analysis per frequency
    set plan {}
    set j 0
    foreach freq $freqs {
        lappend plan [list "ac lin 1 $freq $freq" [list $j ""]]
        incr j
    }
    return $plan
}

# Both outputs on ideal sources at the level, driven +0.5 and -0.5 in ac,
# the inputs held at their on-chip bias by ideal capacitors. The probes
# read the current out of the stage. KLU takes half the time of the
# default solver on the stage's 19,000 wiring resistors, and its figures
# agree with those of the default solver to about 1e-5.
proc mimga::sizing::admittance_deck {netlist levels freqs} {
    set lines [list \
        ".include $netlist" \
        "xdut VDD VSS inp inn outp outn gm_stage" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "cinp inp 0 1" \
        "cinn inn 0 1" \
        "vhold hold 0 [lindex $levels 0]" \
        "vdrivep drivep hold 0 ac 0.5" \
        "vdriven driven hold 0 ac 0.5 180" \
        "vprobep outp drivep 0" \
        "vproben outn driven 0" \
        ".option klu" \
        .control \
        "set numdgt=10" \
        "save hold outp outn vprobep#branch vproben#branch"]
    set plan [mimga::sizing::admittance_plan $freqs]
    set i 0
    foreach level $levels {
        set key adm_$i
        lappend lines "alter vhold dc = $level" op \
            "let ${key}_level = v(hold)" \
            "let ${key}_ip = i(vprobep)" \
            "let ${key}_in = i(vproben)" \
            "print ${key}_level ${key}_ip ${key}_in"
        foreach sweep $plan {
            lassign $sweep command picks
            lappend lines $command \
                "let yp = -i(vprobep) / v(outp)" \
                "let yn = -i(vproben) / v(outn)"
            foreach {j k} $picks {
                set key adm_${i}_$j
                set at [expr {$k eq "" ? "" : "\[$k\]"}]
                lappend lines \
                    "let ${key}_f = real(frequency$at)" \
                    "let ${key}_cp = imag(yp$at) / (2 * pi * ${key}_f)" \
                    "let ${key}_cn = imag(yn$at) / (2 * pi * ${key}_f)" \
                    "let ${key}_gp = real(yp$at)" \
                    "let ${key}_gn = real(yn$at)" \
                    "print ${key}_f ${key}_cp ${key}_cn ${key}_gp ${key}_gn"
            }
        }
        incr i
    }
    lappend lines .endc
    join $lines \n
}

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

# The figures of a run's log as {points dc}. A missing, garbled or
# unphysical figure is an error.
proc mimga::sizing::admittance_read {log levels freqs} {
    if {![file readable $log]} {
        error "admittance: no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(adm_[0-9a-z_]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set printed $key $value
        }
    }
    set asked [expr {[llength $levels] * [llength $freqs]}]
    set got [llength [lsearch -all -regexp [dict keys $printed] {^adm_[0-9]+_[0-9]+_gn$}]]

    set points {}
    set dc {}
    set i 0
    foreach level $levels {
        lassign [mimga::sizing::admittance_values $printed $log adm_$i {level ip in} $got $asked] \
            held i_p i_n
        if {abs($held - $level) > 1e-6} {
            error "admittance: $log held the outputs at $held V, not $level V"
        }
        foreach side {outp outn} current [list $i_p $i_n] {
            if {$current <= 0} {
                error "admittance: $log gives [format %.4g $current] A out of $side at $level V,\
                    so the stage sinks current there"
            }
        }
        lappend dc [list $level $i_p $i_n]
        set j 0
        foreach freq $freqs {
            lassign [mimga::sizing::admittance_values $printed $log adm_${i}_$j {f cp cn gp gn} $got $asked] \
                f c_p c_n g_p g_n
            if {abs($f - $freq) > 1e-6 * $freq} {
                error "admittance: $log gives point $j of $level V at $f Hz, not $freq Hz"
            }
            foreach what {capacitance capacitance conductance conductance} side {outp outn outp outn} \
                    value [list $c_p $c_n $g_p $g_n] {
                if {$value <= 0} {
                    error "admittance: $log gives a $what of [format %.4g $value] on $side\
                        at $level V and $freq Hz"
                }
            }
            lappend points [list $level $freq $c_p $c_n $g_p $g_n]
            incr j
        }
        incr i
    }
    dict create points $points dc $dc
}

proc mimga::sizing::admittance_values {printed log prefix names got asked} {
    set values {}
    foreach name $names {
        set key ${prefix}_$name
        if {![dict exists $printed $key]} {
            error "admittance: $log holds $got of $asked points, no $key"
        }
        set value [dict get $printed $key]
        if {![mimga::sizing::finite $value]} {
            error "admittance: $log gives $key as '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# One corner: {points {{level freq c_p c_n g_p g_n} ...} dc {{level i_p i_n} ...}}
# in F, S and A, with the currents out of the stage
proc mimga::sizing::admittance_run {folder corner netlist {levels ""} {freqs ""}} {
    variable admittance_levels
    variable admittance_freqs

    # an empty list given is refused, not taken for the default
    if {[llength [info level 0]] < 5} {
        set levels $admittance_levels
    }
    if {[llength [info level 0]] < 6} {
        set freqs $admittance_freqs
    }
    mimga::sizing::admittance_sweep levels $levels
    mimga::sizing::admittance_sweep frequencies $freqs
    set netlist [mimga::sizing::admittance_netlist $netlist]
    file mkdir $folder
    set log [file join $folder admittance.log]
    file delete $log
    mimga::sizing::spice_run $folder admittance $corner \
        [mimga::sizing::admittance_deck $netlist $levels $freqs]
    mimga::sizing::admittance_read $log $levels $freqs
}

# Every corner of a spec_corners dict at once, each in a tclsh of its own
# under folder/CORNER. Returns corner -> the dict of admittance_run. Every
# corner is waited for, and any that fails makes the whole an error.
proc mimga::sizing::admittance_all {folder corners netlist args} {
    variable admittance_here
    variable ngspice_minutes
    if {[llength $args] > 2} {
        error "admittance: admittance_all takes at most levels and frequencies after the netlist"
    }
    if {[dict size $corners] == 0} {
        error "admittance: no corner given"
    }
    set netlist [mimga::sizing::admittance_netlist $netlist]
    set folder [file normalize $folder]

    # start
    set jobs {}
    set failures {}
    dict for {name corner} $corners {
        set run [file join $folder $name]
        file mkdir $run
        set result [file join $run result.tcl]
        file delete $result
        set script [file join $run run.tcl]
        set handle [open $script w]
        puts $handle [string map [list \
            @KIT [list [file join $admittance_here kit.tcl]] \
            @ADMITTANCE [list [file join $admittance_here admittance.tcl]] \
            @MINUTES [list $ngspice_minutes] \
            @ARGUMENTS [list [concat [list $run $corner $netlist] $args]] \
            @RESULT [list $result]] {
source @KIT
source @ADMITTANCE
set mimga::sizing::ngspice_minutes @MINUTES
if {[catch {mimga::sizing::admittance_run {*}@ARGUMENTS} figures]} {
    puts stderr $figures
    exit 1
}
set handle [open @RESULT w]
puts $handle $figures
close $handle
}]
        close $handle
        if {[catch {open |[list [info nameofexecutable] $script 2>@1] r} channel]} {
            lappend failures "$name: $channel"
            continue
        }
        lappend jobs $name $channel $result
    }

    # collect
    set results [dict create]
    foreach {name channel result} $jobs {
        set output [string trim [read $channel]]
        if {[catch {close $channel} message]} {
            if {$output eq ""} {
                set output $message
            }
            lappend failures "$name: $output"
        } elseif {![file readable $result]} {
            lappend failures "$name: no result in $result"
        } else {
            set handle [open $result]
            dict set results $name [string trim [read $handle]]
            close $handle
        }
    }
    if {[llength $failures] > 0} {
        error "admittance: [llength $failures] of [dict size $corners] corners failed\
            ([join $failures {; }])"
    }
    return $results
}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

# The points of a run, each checked
proc mimga::sizing::admittance_points {run} {
    if {[catch {dict exists $run points} present] || !$present
            || [llength [dict get $run points]] == 0} {
        error "admittance: the run holds no points"
    }
    foreach point [dict get $run points] {
        if {[llength $point] != 6} {
            error "admittance: point '$point' is not {level freq c_p c_n g_p g_n}"
        }
        foreach value $point {
            if {![mimga::sizing::finite $value]} {
                error "admittance: point '$point' holds '$value', not a number"
            }
        }
        foreach value [lrange $point 2 end] {
            if {$value <= 0} {
                error "admittance: point '$point' holds [format %.4g $value], not a positive figure"
            }
        }
    }
    dict get $run points
}

# c_min c_max over both sides, every level and frequency (F); ro_min
# ro_max over both sides and every level at the lowest frequency (ohm)
proc mimga::sizing::admittance_summary {run} {
    set points [mimga::sizing::admittance_points $run]
    set lowest [tcl::mathfunc::min {*}[lsearch -all -inline -index 1 -subindices $points *]]
    set capacitances {}
    set resistances {}
    foreach point $points {
        lassign $point level freq c_p c_n g_p g_n
        lappend capacitances $c_p $c_n
        if {$freq == $lowest} {
            lappend resistances [expr {1.0 / $g_p}] [expr {1.0 / $g_n}]
        }
    }
    dict create \
        c_min  [tcl::mathfunc::min {*}$capacitances] \
        c_max  [tcl::mathfunc::max {*}$capacitances] \
        ro_min [tcl::mathfunc::min {*}$resistances] \
        ro_max [tcl::mathfunc::max {*}$resistances]
}

# c (the larger side, over the frequencies), ro (the smaller side, at the
# lowest frequency) and i_dc (the mean of the sides) at one level, linear
# between the swept levels
proc mimga::sizing::admittance_at {run level} {
    set points [mimga::sizing::admittance_points $run]
    if {![mimga::sizing::finite $level]} {
        error "admittance: level '$level' is not a number"
    }
    set lowest [tcl::mathfunc::min {*}[lsearch -all -inline -index 1 -subindices $points *]]
    set currents [dict create]
    if {[dict exists $run dc]} {
        foreach entry [dict get $run dc] {
            if {[llength $entry] != 3} {
                error "admittance: dc entry '$entry' is not {level i_p i_n}"
            }
            foreach value $entry {
                if {![mimga::sizing::finite $value]} {
                    error "admittance: dc entry '$entry' holds '$value', not a number"
                }
            }
            lassign $entry swept i_p i_n
            dict set currents [expr {double($swept)}] [expr {($i_p + $i_n) / 2.0}]
        }
    }

    # worst side at each swept level
    set worst [dict create]
    foreach point $points {
        lassign $point swept freq c_p c_n g_p g_n
        set swept [expr {double($swept)}]
        set c [expr {max($c_p, $c_n)}]
        if {![dict exists $worst $swept]} {
            dict set worst $swept {c 0.0}
        }
        if {$c > [dict get $worst $swept c]} {
            dict set worst $swept c $c
        }
        if {$freq == $lowest} {
            dict set worst $swept ro [expr {1.0 / max($g_p, $g_n)}]
        }
    }
    set levels [lsort -real [dict keys $worst]]
    set columns {c {} ro {} i_dc {}}
    foreach swept $levels {
        if {![dict exists $worst $swept ro]} {
            error "admittance: the run has no point at $lowest Hz for $swept V"
        }
        if {![dict exists $currents $swept]} {
            error "admittance: the run has no DC current at $swept V"
        }
        dict lappend columns c [dict get $worst $swept c]
        dict lappend columns ro [dict get $worst $swept ro]
        dict lappend columns i_dc [dict get $currents $swept]
    }

    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error "admittance: level $level V lies outside the swept range\
            [lindex $levels 0] to [lindex $levels end] V"
    }
    set index [lsearch -exact -real $levels $level]
    set result [dict create]
    foreach key {c ro i_dc} {
        if {$index >= 0} {
            dict set result $key [lindex [dict get $columns $key] $index]
        } else {
            dict set result $key [mimga::sizing::interpolate $levels [dict get $columns $key] $level]
        }
    }
    return $result
}
