# ---------------------------------------------------------------------------
# switch_quad.tcl      Four nfet_01v8 mixer switches in one deep n-well
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# Switches of a double-balanced current mixer: m1 ip-op and m3 in-on on
# lo_p, m2 ip-on and m4 in-op on lo_n. w is the finger width and fingers the
# count of each switch.
proc mimga::switch_quad_defaults {} {
    return {w 4.0 l 0.15 fingers 4 dummies 1 body body well VDD}
}

# Two dummies a side would bring the dummy gate pads closer than the poly
# spacing
proc mimga::switch_quad_spec {} {
    return {
        w        {real 1.5 50}
        l        {real 0.15 5}
        fingers  {int 2 64}
        dummies  {int 0 1}
        body     {name}
        well     {name}
    }
}

proc mimga::switch_quad_check {{overrides {}}} {
    set params [mimga::merge_params switch_quad [mimga::switch_quad_defaults] \
        [mimga::switch_quad_spec] $overrides]
    foreach key {l} {
        if {![mimga::on_grid [dict get $params $key]]} {
            error "switch_quad: $key [dict get $params $key] is off the 5 nm grid"
        }
    }

    # rows are centred on y, so half the finger width must be on grid
    if {![mimga::on_grid [expr {[dict get $params w] / 2.0}]]} {
        error "switch_quad: w [dict get $params w] is not a multiple of 0.01 um"
    }
    if {[dict get $params fingers] % 2 != 0} {
        error "switch_quad: fingers [dict get $params fingers] is odd; each switch must\
            start and end on its input stripe"
    }
    set nets [concat [mimga::switch_quad_signals] [list [dict get $params body] [dict get $params well]]]
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "switch_quad: port names clash: $nets"
    }
    return $params
}

proc mimga::switch_quad_signals {} {
    return {ip in op on lo_p lo_n}
}

proc mimga::switch_quad_ports {params} {
    concat [mimga::switch_quad_signals] [list [dict get $params body] [dict get $params well]]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::quad {
    variable stripe    0.29
    variable bar_gap   0.20
    variable bar_width 0.33
    variable row_gap   0.60
    variable bus_off   0.30
    variable track_w   0.40
    variable track_p   0.80
    variable pad       0.33
    variable ring      {width 0.41 spacing 0.40 pitch 2.0}
    variable flip      1
    variable centre    0.0
}

# Row 2 is row 1 turned by 180 degrees about (0, centre), with its nets
# renamed, so that the quad is point symmetric. Every shape of a row goes
# through here.
proc mimga::quad::paint {layer x1 y1 x2 y2} {
    variable flip
    variable centre
    mimga::paint $layer {*}[mimga::quad::place $x1 $y1] {*}[mimga::quad::place $x2 $y2]
}

proc mimga::quad::place {x y} {
    variable flip
    variable centre
    list [expr {$flip * $x}] [expr {$centre + $flip * ($y - $centre)}]
}

proc mimga::quad::length {params} {
    variable stripe
    set gates [expr {2 * [dict get $params dummies] + 2 * [dict get $params fingers]}]
    expr {$gates * ([dict get $params l] + $stripe) + $stripe}
}

# Stripe roles of a row, left to right: s (input), a or b (drain of the
# left or right switch). Dummy stripes and gates are all on the input, so
# every dummy is shorted and drops out of LVS.
proc mimga::quad::roles {params} {
    set dummies [dict get $params dummies]
    set fingers [dict get $params fingers]
    set roles [lrepeat [expr {$dummies + 1}] s]
    foreach group {a b} {
        for {set j 1} {$j <= $fingers} {incr j} {
            lappend roles [expr {$j % 2 ? $group : "s"}]
        }
    }
    concat $roles [lrepeat $dummies s]
}

# Draws one row in row coordinates, diffusion from y = 0 to w, gate bars
# above it and the dummy gate pads up to pad_top, tied by li to the input
# stripes on either side. Returns a dict with the
# x centres of the two bars and of the two drain buses.
proc mimga::quad::row {params pad_top} {
    variable stripe
    variable bar_gap
    variable bar_width
    variable bus_off
    variable pad
    set w [dict get $params w]
    set l [dict get $params l]
    set dummies [dict get $params dummies]
    set fingers [dict get $params fingers]
    set pitch [expr {$l + $stripe}]
    set length [mimga::quad::length $params]
    set x0 [expr {-$length / 2.0}]
    set y_s [expr {$w / 2.0 + $bus_off}]
    set y_d [expr {$w / 2.0 - $bus_off}]

    mimga::quad::paint ndiff $x0 0 [expr {-$x0}] $w

    # source and drain stripes with their via to the bus
    set roles [mimga::quad::roles $params]
    set xs {}
    for {set i 0} {$i < [llength $roles]} {incr i} {
        set left [expr {$x0 + $i * $pitch}]
        mimga::quad::paint ndc [expr {$left + 0.06}] 0.06 [expr {$left + 0.23}] [expr {$w - 0.06}]
        mimga::quad::paint mcon [expr {$left + 0.06}] 0.06 [expr {$left + 0.23}] [expr {$w - 0.06}]
        mimga::quad::paint li [expr {$left + 0.06}] -0.02 [expr {$left + 0.23}] [expr {$w + 0.02}]
        mimga::quad::paint m1 [expr {$left + 0.03}] 0 [expr {$left + 0.26}] $w
        set centre [expr {$left + $stripe / 2.0}]
        set role [lindex $roles $i]
        mimga::via1 {*}[mimga::quad::place $centre [expr {$role eq "s" ? $y_s : $y_d}]] y
        dict lappend xs $role $centre
    }

    # m2 buses: input across the row, one drain bus per switch
    foreach {role y} [list s $y_s a $y_d b $y_d] {
        set list [dict get $xs $role]
        mimga::quad::paint m2 [expr {[lindex $list 0] - 0.13}] [expr {$y - 0.16}] \
            [expr {[lindex $list end] + 0.13}] [expr {$y + 0.16}]
    }

    # gates; dummies run up to a pad that ties them to the body ring
    set ybar [expr {$w + $bar_gap}]
    set bars {}
    for {set k 0} {$k < 2 * ($dummies + $fingers)} {incr k} {
        set gx [expr {$x0 + $stripe + $k * $pitch}]
        if {$k < $dummies || $k >= $dummies + 2 * $fingers} {
            set px [expr {$gx + $l / 2.0}]
            mimga::quad::paint poly $gx -0.13 [expr {$gx + $l}] $pad_top
            mimga::quad::paint poly [expr {$px - $pad / 2.0}] [expr {$pad_top - $pad}] \
                [expr {$px + $pad / 2.0}] $pad_top
            mimga::quad::paint pc [expr {$px - 0.085}] [expr {$pad_top - $pad + 0.08}] \
                [expr {$px + 0.085}] [expr {$pad_top - 0.08}]
            mimga::quad::paint li [expr {$px - 0.085}] [expr {$w + 0.1}] \
                [expr {$px + 0.085}] $pad_top
            mimga::quad::paint li [expr {$gx - $stripe + 0.06}] [expr {$w - 0.3}] \
                [expr {$gx + $l + 0.23}] [expr {$w + 0.1}]
        } else {
            mimga::quad::paint poly $gx -0.13 [expr {$gx + $l}] [expr {$ybar + $bar_width}]
        }
    }
    foreach group {a b} offset [list $dummies [expr {$dummies + $fingers}]] {
        set gx0 [expr {$x0 + $stripe + $offset * $pitch}]
        set gx1 [expr {$gx0 + ($fingers - 1) * $pitch + $l}]
        set gxc [expr {($gx0 + $gx1) / 2.0}]
        mimga::quad::paint poly $gx0 $ybar $gx1 [expr {$ybar + $bar_width}]
        mimga::quad::paint pc [expr {$gx0 + 0.08}] [expr {$ybar + 0.08}] \
            [expr {$gx1 - 0.08}] [expr {$ybar + 0.25}]
        mimga::quad::paint li $gx0 [expr {$ybar + 0.08}] $gx1 [expr {$ybar + 0.25}]
        mimga::quad::paint mcon [expr {$gx0 + 0.08}] [expr {$ybar + 0.08}] \
            [expr {$gx1 - 0.08}] [expr {$ybar + 0.25}]
        mimga::quad::paint m1 [expr {$gx0 + 0.02}] [expr {$ybar + 0.05}] \
            [expr {$gx1 - 0.02}] [expr {$ybar + 0.28}]
        mimga::via1 {*}[mimga::quad::place $gxc [expr {$ybar + 0.165}]] x
        dict set bars $group $gxc
        set list [dict get $xs $group]
        dict set buses $group [expr {([lindex $list 0] + [lindex $list end]) / 2.0}]
    }
    dict create bars $bars buses $buses y_s $y_s y_d $y_d
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

proc mimga::switch_quad_draw {params} {
    variable quad::row_gap
    variable quad::bar_gap
    variable quad::bar_width
    variable quad::pad
    variable quad::track_w
    variable quad::track_p
    variable quad::ring
    variable quad::flip
    variable quad::centre
    set w [dict get $params w]
    set length [mimga::quad::length $params]
    set centre [expr {-$row_gap / 2.0}]
    set pad_top [expr {$w + $bar_gap + $bar_width + 0.25 + $pad}]

    # rows: row 1 as drawn, row 2 turned about the centre
    set flip 1
    set geometry [mimga::quad::row $params $pad_top]
    set flip -1
    mimga::quad::row $params $pad_top
    set flip 1

    # rings around both rows, bars and pads
    set half [expr {$length / 2.0}]
    set top [expr {$pad_top + 0.1}]
    set bottom [expr {2 * $centre - $top}]
    set rings [mimga::ring::draw [dict merge $ring {kind dnw}] -$half $bottom $half $top]

    # gate tracks: lo_p inner above and outer below, lo_n the other way
    set outer [dict get $rings outer]
    set span [expr {[lindex $outer 2] + $track_p}]
    set above [expr {[lindex $outer 3] + $track_p}]
    set below [expr {[lindex $outer 1] - $track_p}]
    set tracks [dict create \
        lo_p_top $above lo_n_top [expr {$above + $track_p}] \
        lo_n_bottom $below lo_p_bottom [expr {$below - $track_p}]]
    dict for {name y} $tracks {
        mimga::paint m3 -$span [expr {$y - $track_w / 2}] $span [expr {$y + $track_w / 2}]
    }

    # stubs from the bars: group a is lo_p in both rows, b is lo_n
    set ybar [expr {$w + $bar_gap + 0.165}]
    foreach row {1 -1} suffix {top bottom} {
        foreach group {a b} phase {lo_p lo_n} {
            lassign [mimga::quad::place_row $row [dict get $geometry bars $group] $ybar] x y
            set y_track [dict get $tracks ${phase}_$suffix]
            mimga::paint m2 [expr {$x - 0.16}] [expr {min($y, $y_track) - 0.185}] \
                [expr {$x + 0.16}] [expr {max($y, $y_track) + 0.185}]
            mimga::via2 $x $y_track
        }
    }

    # phase straps on met4 at the two ends, each one inner and one outer track
    set strap_x [expr {$span - 0.4}]
    foreach phase {lo_p lo_n} x [list -$strap_x $strap_x] {
        set y1 [dict get $tracks ${phase}_top]
        set y2 [dict get $tracks ${phase}_bottom]
        mimga::paint m4 [expr {$x - 0.2}] [expr {$y2 - 0.17}] [expr {$x + 0.2}] [expr {$y1 + 0.17}]
        mimga::via3 $x $y1
        mimga::via3 $x $y2
    }

    # output straps on met3 between the rows: op on the left, on on the right
    set y1 [dict get $geometry y_d]
    set y2 [expr {2 * $centre - $y1}]
    foreach net {op on} x [list [dict get $geometry buses a] [expr {-[dict get $geometry buses a]}]] {
        mimga::via2 $x $y1
        mimga::via2 $x $y2
        mimga::paint m3 [expr {$x - 0.2}] [expr {$y2 - 0.17}] [expr {$x + 0.2}] [expr {$y1 + 0.17}]
    }

    # ports
    mimga::reset_ports
    set y_s [dict get $geometry y_s]
    set x_s [expr {-$half + 0.2}]
    mimga::port ip m2 [expr {$x_s - 0.13}] [expr {$y_s - 0.13}] [expr {$x_s + 0.13}] [expr {$y_s + 0.13}]
    mimga::port in m2 [expr {-$x_s - 0.13}] [expr {2 * $centre - $y_s - 0.13}] \
        [expr {-$x_s + 0.13}] [expr {2 * $centre - $y_s + 0.13}]
    set x_a [dict get $geometry buses a]
    mimga::port op m3 [expr {$x_a - 0.2}] [expr {$centre - 0.1}] [expr {$x_a + 0.2}] [expr {$centre + 0.1}]
    mimga::port on m3 [expr {-$x_a - 0.2}] [expr {$centre - 0.1}] [expr {-$x_a + 0.2}] [expr {$centre + 0.1}]
    foreach phase {lo_p lo_n} {
        set y [dict get $tracks ${phase}_top]
        mimga::port $phase m3 [expr {-$span}] [expr {$y - $track_w / 2}] \
            [expr {-$span + $track_w}] [expr {$y + $track_w / 2}]
    }
    set corner [dict get $rings body]
    set tap [mimga::ring::well_tap [dict merge $ring {kind dnw}] $rings]
    foreach net [list [dict get $params body] [dict get $params well]] box [list $corner $tap] {
        lassign $box x1 y1
        set cx [expr {$x1 + [dict get $ring width] / 2.0}]
        set cy [expr {$y1 + [dict get $ring width] / 2.0}]
        mimga::port $net m1 [expr {$cx - 0.145}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    }
}

# A point of a row in global coordinates, row 1 or -1
proc mimga::quad::place_row {row x y} {
    variable flip
    set saved $flip
    set flip $row
    set point [mimga::quad::place $x $y]
    set flip $saved
    return $point
}

# ---------------------------------------------------------------------------
# Schematic values
# ---------------------------------------------------------------------------

# Each switch is one device of fingers parallel fingers
proc mimga::switch_quad_schematic {params} {
    set fingers [dict get $params fingers]
    dict create W [mimga::snap [expr {[dict get $params w] * $fingers}]] \
        L [dict get $params l] nf $fingers
}

# ---------------------------------------------------------------------------
# Images about a quad centre
# ---------------------------------------------------------------------------

# Wiring of a quad's first half drawn with its image turned by 180 degrees
# about (0, centre), as the second row is, so that each phase couples
# equally to both sides
namespace eval mimga::image {
    variable centre 0.0
}

proc mimga::image::turn {x y} {
    variable centre
    list [expr {-$x}] [expr {2 * $centre - $y}]
}

proc mimga::image::pair {layer x1 y1 x2 y2} {
    mimga::paint $layer $x1 $y1 $x2 $y2
    mimga::paint $layer {*}[mimga::image::turn $x1 $y1] {*}[mimga::image::turn $x2 $y2]
}

proc mimga::image::via_pair {via x y args} {
    mimga::$via $x $y {*}$args
    mimga::$via {*}[mimga::image::turn $x $y] {*}$args
}
