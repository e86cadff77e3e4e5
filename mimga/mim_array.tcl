# ---------------------------------------------------------------------------
# mim_array.tcl      Common-centroid cap_mim_m3_1 unit array
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# w and l are the capm sides of one unit along x and y, as Magic extracts
# them. Units come in pairs about the array centre, so units must be even.
# rows 0 takes the squarest grid.
proc mimga::mim_array_defaults {} {
    return {w 10 l 10 caps 4 units 4 dummies 1 bottom VSS rows 0}
}

proc mimga::mim_array_spec {} {
    return {
        w        {real 2 30}
        l        {real 2 30}
        caps     {enum {2 4}}
        units    {int 2 16}
        dummies  {int 0 2}
        bottom   {name}
        rows     {int 0 32}
    }
}

proc mimga::mim_array_check {{overrides {}}} {
    set params [mimga::merge_params mim_array [mimga::mim_array_defaults] \
        [mimga::mim_array_spec] $overrides]
    # units are centred on both axes, so half of each side must be on grid too
    foreach key {w l} {
        if {![mimga::on_grid [expr {[dict get $params $key] / 2.0}]]} {
            error "mim_array: $key [dict get $params $key] is not a multiple of 0.01 um"
        }
    }
    set units [dict get $params units]
    if {$units % 2 != 0} {
        error "mim_array: units $units is odd; a common centroid needs every\
            capacitor's units in pairs about the centre"
    }
    set rows [dict get $params rows]
    if {$rows > 0} {
        set caps [dict get $params caps]
        set step [expr {$caps == 4 ? 4 : 2}]
        set total [expr {$caps * $units}]
        if {$rows % $step != 0 || $total % $rows != 0 || ($total / $rows) % 2 != 0} {
            error "mim_array: rows $rows does not suit $caps capacitors of $units units;\
                rows must be a multiple of $step that leaves an even count of columns"
        }
    }
    set ports [mimga::mim_array_ports $params]
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "mim_array: port names clash: $ports"
    }
    return $params
}

proc mimga::mim_array_caps {params} {
    set names {}
    for {set index 1} {$index <= [dict get $params caps]} {incr index} {
        lappend names c$index
    }
    return $names
}

proc mimga::mim_array_ports {params} {
    concat [mimga::mim_array_caps $params] [list [dict get $params bottom]]
}

# Up-going capacitors (c1, c3) reach the channel above their row, the others
# the channel below
proc mimga::mim_array_rises {params name} {
    expr {[lsearch [mimga::mim_array_caps $params] $name] % 2 == 0}
}

# Rows and columns of active units. Both are even, and four capacitors take
# rows in fours. Of those shapes the squarest is taken, the wider on a tie,
# unless rows is given.
proc mimga::mim_array_grid {params} {
    set caps [dict get $params caps]
    set total [expr {$caps * [dict get $params units]}]
    set rows [dict get $params rows]
    if {$rows > 0} {
        return [list $rows [expr {$total / $rows}]]
    }
    set step [expr {$caps == 4 ? 4 : 2}]
    set best {}
    for {set rows $step} {$rows <= $total / 2} {incr rows $step} {
        set cols [expr {$total / $rows}]
        if {$total % $rows != 0 || $cols % 2 != 0} {
            continue
        }
        set score [expr {abs($rows - $cols)}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $rows $cols]
        }
    }
    lrange $best 1 2
}

# Owner of every unit, top row first, dummies included. Every row holds one
# up-going and one down-going capacitor in turn (c1 c2, or c3 c4 on the
# rows between), so that a channel never carries more than two tracks. The
# lower half of the rows is the point mirror of the upper half, so each
# capacitor's units pair off about the centre.
proc mimga::mim_array_order {params} {
    lassign [mimga::mim_array_grid $params] rows cols
    set caps [dict get $params caps]
    set core {}
    for {set row 0} {$row < $rows / 2} {incr row} {
        if {$caps == 2} {
            set pair {c1 c2}
            set phase [expr {$row % 2}]
        } else {
            set pair [lindex {{c1 c2} {c3 c4}} [expr {$row % 2}]]
            set phase [expr {($row / 2) % 2}]
        }
        set line {}
        for {set col 0} {$col < $cols} {incr col} {
            lappend line [lindex $pair [expr {($col + $phase) % 2}]]
        }
        lappend core $line
    }
    foreach line [lreverse $core] {
        lappend core [lreverse $line]
    }

    # dummy rings
    set dummies [dict get $params dummies]
    set ends [lrepeat $dummies dummy]
    set ring [lrepeat [expr {$cols + 2 * $dummies}] dummy]
    set order [lrepeat $dummies $ring]
    foreach line $core {
        lappend order [concat $ends $line $ends]
    }
    concat $order [lrepeat $dummies $ring]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::mim {
    variable col_gap      1.2
    variable cc_inset     0.5
    variable pad_inset    0.4
    variable tab          1.0
    variable track        1.5
    variable track_gap    0.5
    variable edge_gap     0.5
    variable shield       0.4
    variable via3         0.32
    variable via4         1.18
    variable trunk        1.6
    variable trunk_gap    2.0
    variable trunk_pitch  3.2
    variable plane_margin 1.0
}

# Height of the routing channel between two rows: a track near each row
# and a bottom-plate shield between them
proc mimga::mim::channel {} {
    variable track
    variable track_gap
    variable edge_gap
    variable shield
    expr {2 * ($edge_gap + $track + $track_gap) + $shield}
}

# One unit: capm, its contact and met4 strips above and below the contact.
# met4 has to pass mimcc in one direction only, and two strips in place of a
# full pad keep the view small.
proc mimga::mim::unit {x y w l} {
    variable cc_inset
    variable pad_inset
    set x1 [expr {$x - $w / 2.0 + $cc_inset}]
    set y1 [expr {$y - $l / 2.0 + $cc_inset}]
    set x2 [expr {$x + $w / 2.0 - $cc_inset}]
    set y2 [expr {$y + $l / 2.0 - $cc_inset}]
    mimga::paint mimcap [expr {$x1 - $cc_inset}] [expr {$y1 - $cc_inset}] \
        [expr {$x2 + $cc_inset}] [expr {$y2 + $cc_inset}]
    mimga::paint mimcc $x1 $y1 $x2 $y2
    set strip [expr {$cc_inset - $pad_inset}]
    mimga::paint m4 $x1 [expr {$y1 - $strip}] $x2 $y1
    mimga::paint m4 $x1 $y2 $x2 [expr {$y2 + $strip}]
}

# Active top plate: a met4 tab from the strip past the capm edge into the
# near track of the channel. Every unit carries the same tab.
proc mimga::mim::tab {x edge sign} {
    variable tab
    variable pad_inset
    variable edge_gap
    mimga::paint m4 [expr {$x - $tab / 2.0}] [expr {$edge - $sign * ($pad_inset + 0.05)}] \
        [expr {$x + $tab / 2.0}] [expr {$edge + $sign * $edge_gap}]
}

# Dummy top plates: the lower strips of a run of dummies in one row widened
# into one bar, down to the bottom-plate metal3 through a via3 in the gap
# past each end of the run that lies on the array edge. One bar a run
# rather than a tie a unit keeps the largest view under 50 KB.
proc mimga::mim::tie {xs y w l ends} {
    variable col_gap
    variable cc_inset
    variable via3
    set top [expr {$y - $l / 2.0 + $cc_inset}]
    set bottom [expr {$top - $via3 - 0.01}]
    set x1 [expr {[lindex $xs 0] - $w / 2.0 + $cc_inset}]
    set x2 [expr {[lindex $xs end] + $w / 2.0 - $cc_inset}]
    set vias {}
    if {"left" in $ends} {
        set centre [expr {[lindex $xs 0] - ($w + $col_gap) / 2.0}]
        set x1 [expr {$centre - $via3 / 2.0 - 0.005}]
        lappend vias $centre
    }
    if {"right" in $ends} {
        set centre [expr {[lindex $xs end] + ($w + $col_gap) / 2.0}]
        set x2 [expr {$centre + $via3 / 2.0 + 0.005}]
        lappend vias $centre
    }
    mimga::paint m4 $x1 $bottom $x2 $top
    foreach centre $vias {
        mimga::paint via3 [expr {$centre - $via3 / 2.0}] [expr {$bottom + 0.005}] \
            [expr {$centre + $via3 / 2.0}] [expr {$top - 0.005}]
    }
}

# Box of the bottom plate about the origin. It runs under the outer
# channels too where no dummy row covers them, so that their tracks see
# the same plate as the inner ones.
proc mimga::mim::plane {params} {
    variable col_gap
    variable plane_margin
    set order [mimga::mim_array_order $params]
    set channel [mimga::mim::channel]
    set half_x [expr {([llength [lindex $order 0]] * ([dict get $params w] + $col_gap) - $col_gap) / 2.0}]
    set half_y [expr {([llength $order] * ([dict get $params l] + $channel) - $channel) / 2.0}]
    set reach_y [expr {$half_y + $plane_margin}]
    if {[dict get $params dummies] == 0} {
        set reach_y [expr {$reach_y + $channel}]
    }
    list [expr {-$half_x - $plane_margin}] -$reach_y [expr {$half_x + $plane_margin}] $reach_y
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

proc mimga::mim_array_draw {params} {
    variable mim::trunk
    variable mim::plane_margin
    set geometry [mimga::mim::draw $params]
    set trunks [dict get $geometry trunks]
    set high [dict get $geometry high]

    # ports: top plates at the top of their trunks, bottom plate on metal3
    mimga::reset_ports
    foreach name [mimga::mim_array_caps $params] {
        set x [dict get $trunks $name]
        mimga::port $name m5 [expr {$x - $trunk / 2.0}] [expr {$high - $trunk}] \
            [expr {$x + $trunk / 2.0}] $high
    }
    lassign [dict get $geometry plane] x1 y1
    mimga::port [dict get $params bottom] m3 $x1 $y1 \
        [expr {$x1 + $plane_margin}] [expr {$y1 + $plane_margin}]
}

# Units, tracks, shields and trunks of the array, centred on the origin.
# Returns the geometry that a cell around the array connects to: trunks
# (x of each capacitor's trunk), low and high (the trunks' ends), tracks
# (each capacitor's track spans in y), shields (y of each shield), plane
# (the bottom plate), reach (x of the tracks' ends) and half_x, half_y.
proc mimga::mim::draw {params} {
    variable col_gap
    variable track
    variable edge_gap
    variable shield
    variable via3
    variable via4
    variable trunk
    variable trunk_gap
    variable trunk_pitch
    variable plane_margin
    set w [dict get $params w]
    set l [dict get $params l]
    set names [mimga::mim_array_caps $params]
    set order [mimga::mim_array_order $params]
    set rows [llength $order]
    set cols [llength [lindex $order 0]]
    set channel [mimga::mim::channel]
    set pitch_x [expr {$w + $col_gap}]
    set pitch_y [expr {$l + $channel}]
    set half_x [expr {($cols * $pitch_x - $col_gap) / 2.0}]
    set half_y [expr {($rows * $pitch_y - $channel) / 2.0}]

    # bottom plate first, because capm painted later takes its place
    set plane [mimga::mim::plane $params]
    mimga::paint m3 {*}$plane

    # trunks: up-going capacitors on the left, their partners mirrored
    set first [expr {$half_x + $trunk_gap + $trunk / 2.0}]
    set trunks {}
    set index 0
    foreach name $names {
        set side [expr {[mimga::mim_array_rises $params $name] ? -1 : 1}]
        dict set trunks $name [expr {$side * ($first + ($index / 2) * $trunk_pitch)}]
        incr index
    }
    set reach [expr {$first + ([llength $names] / 2 - 1) * $trunk_pitch + $trunk / 2.0}]

    # units, tabs, and one track a capacitor in each channel a row reaches
    set spans {}
    set shields {}
    set row 0
    foreach line $order {
        set y [expr {(($rows - 1) / 2.0 - $row) * $pitch_y}]
        set col 0
        set reached {}
        set run {}
        foreach owner $line {
            set x [expr {($col - ($cols - 1) / 2.0) * $pitch_x}]
            mimga::mim::unit $x $y $w $l
            if {$owner eq "dummy"} {
                lappend run $x
                if {$col == $cols - 1 || [lindex $line $col+1] ne "dummy"} {
                    set ends {}
                    if {$col + 1 == [llength $run]} {
                        lappend ends left
                    }
                    if {$col == $cols - 1} {
                        lappend ends right
                    }
                    mimga::mim::tie $run $y $w $l $ends
                    set run {}
                }
            } else {
                set sign [expr {[mimga::mim_array_rises $params $owner] ? 1 : -1}]
                set edge [expr {$y + $sign * $l / 2.0}]
                mimga::mim::tab $x $edge $sign
                dict set reached $owner [expr {$edge + $sign * $edge_gap}]
            }
            incr col
        }
        dict for {name near} $reached {
            set sign [expr {[mimga::mim_array_rises $params $name] ? 1 : -1}]
            set far [expr {$near + $sign * $track}]
            mimga::paint m4 -$reach $near $reach $far
            dict lappend spans $name [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
            set middle [mimga::snap [expr {$near + $sign * ($channel / 2.0 - $edge_gap)}]]
            dict set shields [expr {$middle + 0.0}] 1
        }
        incr row
    }

    # shields keep the two tracks of a channel from coupling, and give a
    # track alone in the outer channels the same neighbour as the others
    set half [expr {$via3 / 2.0}]
    foreach middle [dict keys $shields] {
        mimga::paint m4 -$reach [expr {$middle - $shield / 2.0}] $reach [expr {$middle + $shield / 2.0}]
        foreach x [list [expr {-$half_x - $plane_margin / 2.0}] [expr {$half_x + $plane_margin / 2.0}]] {
            mimga::paint via3 [expr {$x - $half}] [expr {$middle - $half}] \
                [expr {$x + $half}] [expr {$middle + $half}]
        }
    }

    # met5 trunks over the full height of the tracks, one via4 a track
    set low [expr {-$half_y}]
    set high $half_y
    dict for {name list} $spans {
        foreach span $list {
            set low [expr {min($low, [lindex $span 0])}]
            set high [expr {max($high, [lindex $span 1])}]
        }
    }
    set half [expr {$via4 / 2.0}]
    dict for {name x} $trunks {
        mimga::paint m5 [expr {$x - $trunk / 2.0}] $low [expr {$x + $trunk / 2.0}] $high
        foreach span [dict get $spans $name] {
            set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
            mimga::paint via4 [expr {$x - $half}] [expr {$middle - $half}] \
                [expr {$x + $half}] [expr {$middle + $half}]
        }
    }

    dict create trunks $trunks low $low high $high tracks $spans shields [dict keys $shields] \
        plane $plane reach $reach half_x $half_x half_y $half_y
}

# ---------------------------------------------------------------------------
# Schematic values
# ---------------------------------------------------------------------------

# Every unit is its own instance on its capacitor's net, as drawn. W and L
# are read through tcleval().
proc mimga::mim_array_schematic {params} {
    dict create W [dict get $params w] L [dict get $params l]
}

# Instance names, top-plate nets and the pin list that netlist.tcl writes
# into the schematic copy, because xschem evaluates no tcleval() in
# instance names or labels. One instance carries all units, for example
# C1[3:0],C2[3:0] on c1*4,c2*4, so that two capacitors leave no c3 or c4.
proc mimga::mim_array_schematic_map {params} {
    set units [dict get $params units]
    set names {}
    set tops {}
    foreach name [mimga::mim_array_caps $params] {
        lappend names "[string toupper $name]\[[expr {$units - 1}]:0\]"
        lappend tops $name*$units
    }
    list @NAMES@ [join $names ,] @TOPS@ [join $tops ,] \
        @PINS@ [join [mimga::mim_array_caps $params] ,] @BOTTOM@ [dict get $params bottom]
}
