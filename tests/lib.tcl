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
