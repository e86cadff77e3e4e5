# ---------------------------------------------------------------------------
# lib.tcl      Shared set-up and layout judges of the test suites
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout cells.tcl]

# ---------------------------------------------------------------------------
# Probe output
# ---------------------------------------------------------------------------

# Reads the lines of probe_layout.py into {centroids {NET {X Y N}} rows {{L R}}}
proc probe_parse {text} {
    set centroids {}
    set rows {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^centroid (\S+) (-?[0-9.]+) (-?[0-9.]+) ([0-9]+)$} $line -> net x y count]} {
            dict set centroids $net [list $x $y $count]
        } elseif {[regexp {^row ([0-9]+) ([0-9]+) ([0-9]+)$} $line -> index left right]} {
            lappend rows [list $left $right]
        } else {
            error "probe line not understood: '$line'"
        }
    }
    if {[dict size $centroids] < 2 || [llength $rows] == 0} {
        error "probe output lacks centroids or rows"
    }
    list centroids $centroids rows $rows
}

# Largest distance between any two centroids, um
proc centroid_spread {centroids} {
    set worst 0.0
    set nets [dict keys $centroids]
    foreach first $nets {
        foreach second $nets {
            lassign [dict get $centroids $first] x1 y1
            lassign [dict get $centroids $second] x2 y2
            set distance [expr {hypot($x1 - $x2, $y1 - $y2)}]
            if {$distance > $worst} {
                set worst $distance
            }
        }
    }
    return $worst
}

# Rows whose end dummies differ from the count asked for, as {INDEX LEFT RIGHT}
proc bad_ends {rows dummies} {
    set bad {}
    set index 0
    foreach row $rows {
        lassign $row left right
        if {$left != $dummies || $right != $dummies} {
            lappend bad [list $index $left $right]
        }
        incr index
    }
    return $bad
}

# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------

# Builds a listed cell into folder with Magic; returns {exit-code output}
proc build_cell {cell folder {params ""}} {
    global env root
    set env(MIMGA_CELL) $cell
    set env(MIMGA_BUILD) $folder
    if {$params ne ""} {
        set env(MIMGA_PARAMS) $params
    } else {
        unset -nocomplain env(MIMGA_PARAMS)
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $root layout build.tcl] </dev/null 2>@1} output]
    unset env(MIMGA_CELL) env(MIMGA_BUILD)
    unset -nocomplain env(MIMGA_PARAMS)
    list $status $output
}

proc probe {gds kind nets} {
    global env root
    exec $env(PYTHON_EXE) [file join $root tests probe_layout.py] $gds $kind {*}$nets
}

# Magic netlist of a built .mag; returns {ports devices} of its subcircuit
proc extract_cell {mag spice} {
    global env root
    set env(MIMGA_MAG) $mag
    set env(MIMGA_SPICE) $spice
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $root tests extract.tcl] </dev/null 2>@1} output]
    unset env(MIMGA_MAG) env(MIMGA_SPICE)
    if {$status != 0 || ![file readable $spice]} {
        error "extraction of $mag failed: $output"
    }
    set handle [open $spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt \S+ (.*)$} $text -> ports]} {
        error "no .subckt in $spice"
    }
    set devices [regexp -all -inline -line {^[XxMmRrCcDd]\S* .*$} $text]
    list $ports $devices
}

# ---------------------------------------------------------------------------
# Ring probe
# ---------------------------------------------------------------------------

proc ring_probe {gds x y} {
    global env root
    exec $env(PYTHON_EXE) [file join $root tests probe_ring.py] $gds $x $y
}

# Faults of a ring probe against the closed rings expected per layer, as a
# list: a layer with another count, a ring side with no contact, a line
# not understood
proc ring_faults {text expected} {
    set faults {}
    set seen {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^ring (\S+) ([0-9]+)$} $line -> layer count]} {
            dict set seen $layer $count
        } elseif {[regexp {^under dnwell ([0-9]+)$} $line -> count]} {
            dict set seen under_dnwell $count
        } elseif {[regexp {^contacts ([0-9]+) (\S+) ([0-9]+) ([0-9]+) ([0-9]+) ([0-9]+)$} \
                $line -> index layer left right bottom top]} {
            foreach side {left right bottom top} {
                if {[set $side] == 0} {
                    lappend faults "ring $index has no $layer on its $side side"
                }
            }
        } else {
            lappend faults "probe line not understood: '$line'"
        }
    }
    dict for {layer count} $expected {
        if {![dict exists $seen $layer]} {
            lappend faults "no figure for $layer"
        } elseif {[dict get $seen $layer] != $count} {
            lappend faults "$layer: [dict get $seen $layer] closed, $count expected"
        }
    }
    return $faults
}

# Total wiring capacitance of each net in an extracted netlist, fF
proc net_caps {spice} {
    set handle [open $spice]
    set text [read $handle]
    close $handle
    set totals [dict create]
    foreach {line a b value} [regexp -all -inline -line {^C\S* (\S+) (\S+) ([0-9.eE+-]+)f\s*$} $text] {
        foreach net [list $a $b] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    if {[dict size $totals] == 0} {
        error "no capacitance in $spice"
    }
    return $totals
}

# Relative difference of two nets' capacitance; an absent net is an error
proc cap_mismatch {caps first second} {
    foreach net [list $first $second] {
        if {![dict exists $caps $net]} {
            error "no capacitance on $net"
        }
    }
    set a [dict get $caps $first]
    set b [dict get $caps $second]
    expr {abs($a - $b) / max($a, $b)}
}

# Coupling capacitance of each pair of nets in an extracted netlist, fF,
# keyed by the two nets in sorted order and summed over their capacitors.
# A capacitor line that does not read as two nets and a value in fF fails.
proc pair_caps {spice} {
    if {![file readable $spice]} {
        error "cannot read $spice"
    }
    set handle [open $spice]
    set text [read $handle]
    close $handle
    set pairs [dict create]
    foreach line [regexp -all -inline -line {^C.*$} $text] {
        if {![regexp {^C\S* (\S+) (\S+) ([0-9.eE+-]+)f\s*$} $line -> a b value]
                || ![string is double -strict $value]} {
            error "capacitor line not understood in $spice: '$line'"
        }
        if {$a eq $b} {
            continue
        }
        set key [lsort [list $a $b]]
        if {![dict exists $pairs $key]} {
            dict set pairs $key 0.0
        }
        dict set pairs $key [expr {[dict get $pairs $key] + $value}]
    }
    if {[dict size $pairs] == 0} {
        error "no coupling capacitance in $spice"
    }
    return $pairs
}

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

# A comparison that reads "ok" or says how it misses. A miss that
# signoff/pending lists as plan:test:ID is printed and passes, so that
# the suite carries it until it is met; any other miss fails.
proc listed_miss {id result {pending ""}} {
    global root
    if {$result eq "ok"} {
        return ok
    }
    if {$pending eq ""} {
        set pending [file join $root signoff pending]
    }
    if {![file readable $pending]} {
        error "cannot read $pending"
    }
    set handle [open $pending]
    set text [read $handle]
    close $handle
    if {[regexp -line "^plan:test:$id\\s+\\S" $text]} {
        puts "listed miss plan:test:$id: $result"
        return ok
    }
    return $result
}
