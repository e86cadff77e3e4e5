# ---------------------------------------------------------------------------
# mixer.tcl      Double-balanced passive mixer on the switch quad
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# w is the finger width and fingers the count of each switch, as in the
# switch quad. The sized values are the mixer entry of build/sizing/path.tcl.
proc mimga::mixer_defaults {} {
    return {w 2.0 l 0.15 fingers 4 dummies 1}
}

proc mimga::mixer_spec {} {
    return {
        w        {real 1.5 10}
        l        {real 0.15 0.5}
        fingers  {int 2 16}
        dummies  {int 0 1}
    }
}

proc mimga::mixer_check {{overrides {}}} {
    set params [mimga::merge_params mixer [mimga::mixer_defaults] [mimga::mixer_spec] $overrides]
    if {![mimga::on_grid [dict get $params l]]} {
        error "mixer: l [dict get $params l] is off the 5 nm grid"
    }
    if {![mimga::on_grid [expr {[dict get $params w] / 2.0}]]} {
        error "mixer: w [dict get $params w] is not a multiple of 0.01 um"
    }
    if {[dict get $params fingers] % 2 != 0} {
        error "mixer: fingers [dict get $params fingers] is odd; each switch must start\
            and end on its input stripe"
    }
    mimga::switch_quad_check [mimga::mix::quad $params]
    return $params
}

proc mimga::mixer_ports {params} {
    return {VDD VSS vcm in_p in_n lo_p lo_n out_p out_n}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

namespace eval mimga::mix {}

# Quad parameters of the mixer: ip, in, op and on of the quad are in_p,
# in_n, out_p and out_n, its body is vcm
proc mimga::mix::quad {params} {
    list w [dict get $params w] l [dict get $params l] fingers [dict get $params fingers] \
        dummies [dict get $params dummies] body vcm well VDD
}

# The switches as {name kind values nets}, values {W L nf} with W the total
# width of one switch and nets {d g s b}, numbered as in the quad
proc mimga::mixer_devices {params} {
    set fingers [dict get $params fingers]
    set values [list [expr {[dict get $params w] * $fingers}] [dict get $params l] $fingers]
    list \
        [list xm1 nfet $values {out_p lo_p in_p vcm}] \
        [list xm2 nfet $values {out_n lo_n in_p vcm}] \
        [list xm3 nfet $values {out_n lo_p in_n vcm}] \
        [list xm4 nfet $values {out_p lo_n in_n vcm}]
}

# Schematic values by device
proc mimga::mixer_schematic {params} {
    mimga::device_values [mimga::mixer_devices $params]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::mix {
    variable track_w   0.40
    variable track_p   0.80
    variable strap_w   0.40
    variable split     0.15
    variable jog_w     0.40
    variable out_w     0.30
    variable out_off   0.35
    variable in_w      0.14
    variable ring_gap  0.80
}

# Middle of the top tracks, where lo_n steps from the inner track to the
# outer one on met3 and lo_p crosses over it on met4. Its image serves the
# bottom tracks. The bridge adds to its net, and lo_p takes it because
# lo_p is otherwise the lighter phase: with lo_n on it, the two phases'
# totals differed by up to 0.93 % at 1.5 um fingers, against 0.54 % at
# worst this way.
proc mimga::mix::crossing {tracks} {
    variable split
    variable jog_w
    dict with tracks {}
    set y_mid [expr {($y_in + $y_outer) / 2.0}]
    set jog [expr {$split + $jog_w}]
    set outer_end [expr {$jog + 0.3}]
    set x_inner [expr {-$split - 0.25}]
    set x_outer [expr {$outer_end + 0.25}]
    mimga::image::pair m3 $split [expr {$y_in - $t}] $jog [expr {$y_outer + $t}]
    mimga::image::pair m3 -$end [expr {$y_outer - $t}] $jog [expr {$y_outer + $t}]
    mimga::image::pair m3 $outer_end [expr {$y_outer - $t}] $end [expr {$y_outer + $t}]
    mimga::image::via_pair via3 $x_inner $y_in
    mimga::image::via_pair via3 $x_outer $y_outer
    mimga::image::pair m4 [expr {$x_inner - 0.17}] [expr {$y_in - 0.17}] \
        [expr {$x_inner + 0.17}] [expr {$y_mid + 0.15}]
    mimga::image::pair m4 [expr {$x_inner - 0.17}] [expr {$y_mid - 0.15}] \
        [expr {$x_outer + 0.17}] [expr {$y_mid + 0.15}]
    mimga::image::pair m4 [expr {$x_outer - 0.17}] [expr {$y_mid - 0.15}] \
        [expr {$x_outer + 0.17}] [expr {$y_outer + 0.17}]
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

proc mimga::mixer_draw {params} {
    variable quad::row_gap
    variable quad::bar_gap
    variable quad::bar_width
    variable quad::pad
    variable quad::ring
    variable quad::flip
    variable quad::centre
    variable mix::track_w
    variable mix::track_p
    variable mix::strap_w
    variable mix::split
    variable mix::out_w
    variable mix::out_off
    variable mix::in_w
    variable mix::ring_gap
    set quad [mimga::mix::quad $params]
    set w [dict get $params w]
    set length [mimga::quad::length $quad]
    set half [expr {$length / 2.0}]
    set centre [expr {-$row_gap / 2.0}]
    set image::centre $centre
    set pad_top [expr {$w + $bar_gap + $bar_width + 0.25 + $pad}]

    # switch rows of the quad, the second turned about the centre
    set flip 1
    set geometry [mimga::quad::row $quad $pad_top]
    set flip -1
    mimga::quad::row $quad $pad_top
    set flip 1

    # p-well tap ring on vcm and the deep n-well ring on VDD
    set top [expr {$pad_top + 0.1}]
    set rings [mimga::ring::draw [dict merge $ring {kind dnw}] -$half [expr {2 * $centre - $top}] $half $top]
    lassign [dict get $rings outer] - - ox2 oy2

    # drain buses of each output joined between the rows on met2
    set x_out [dict get $geometry buses a]
    set y_d [dict get $geometry y_d]
    mimga::image::pair m2 [expr {$x_out - 0.2}] [expr {2 * $centre - $y_d - 0.16}] \
        [expr {$x_out + 0.2}] [expr {$y_d + 0.16}]

    # phase tracks on met3: each phase takes the inner track on the half
    # where its bar lies and the outer track on the other half, so that
    # both phases have equal lengths of each
    set y_in [expr {$oy2 + $track_p}]
    set y_outer [expr {$y_in + $track_p}]
    set s1 [expr {$ox2 + $track_p}]
    set s2 [expr {$s1 + $track_p}]
    set end [expr {$s2 + $strap_w / 2.0}]
    set t [expr {$track_w / 2.0}]
    mimga::image::pair m3 -$end [expr {$y_in - $t}] -$split [expr {$y_in + $t}]
    mimga::image::pair m3 $split [expr {$y_in - $t}] $end [expr {$y_in + $t}]
    mimga::mix::crossing [dict create y_in $y_in y_outer $y_outer end $end t $t]

    # stubs from the gate bars to the inner tracks
    set y_bar [expr {$w + $bar_gap + 0.165}]
    foreach group {a b} {
        set x [dict get $geometry bars $group]
        mimga::image::pair m2 [expr {$x - 0.16}] [expr {$y_bar - 0.185}] [expr {$x + 0.16}] [expr {$y_in + 0.185}]
        mimga::image::via_pair via2 $x $y_in
    }

    # met4 straps at both ends join the top and bottom tracks of a phase
    foreach {x y1 y2} [list -$s1 $y_in [expr {2 * $centre - $y_outer}] \
            -$s2 $y_outer [expr {2 * $centre - $y_in}]] {
        mimga::image::pair m4 [expr {$x - $strap_w / 2.0}] [expr {$y2 - 0.17}] \
            [expr {$x + $strap_w / 2.0}] [expr {$y1 + 0.17}]
        mimga::image::via_pair via3 $x $y1
        mimga::image::via_pair via3 $x $y2
    }

    # outer p-tap ring on VSS around everything
    set inner_x [expr {$s2 + $track_p + $strap_w / 2.0 + $ring_gap}]
    set inner_y [expr {$y_outer + $t + $ring_gap}]
    set edge [mimga::tap_ring p -$inner_x [expr {2 * $centre - $inner_y}] $inner_x $inner_y 0.41 2.0]
    lassign $edge ex1 ey1 ex2 ey2

    # VSS shields beside the straps, so that both phases' straps have the
    # same neighbours. Without them the outer strap's phase carried 0.8 to
    # 1.0 % more capacitance.
    foreach x [list [expr {$s1 - $track_p}] [expr {$s2 + $track_p}]] {
        foreach sx [list -$x $x] {
            mimga::paint m4 [expr {$sx - $strap_w / 2.0}] [expr {$ey1 + 0.205 - 0.17}] \
                [expr {$sx + $strap_w / 2.0}] [expr {$ey2 - 0.205 + 0.17}]
            mimga::gm::stack m1 $sx [expr {$ey1 + 0.205}]
            mimga::gm::stack m1 $sx [expr {$ey2 - 0.205}]
        }
    }

    # outputs on met3 beside the centre line. Both start beyond the left
    # straps, so that they are images of each other across all the phase
    # wiring and cross the straps of both ends alike.
    set y_p [expr {$centre + $out_off}]
    set y_n [expr {$centre - $out_off}]
    set stub [expr {-$end - 0.3}]
    mimga::via2 $x_out $y_p
    mimga::via2 [expr {-$x_out}] $y_n
    foreach y [list $y_p $y_n] {
        mimga::paint m3 $stub [expr {$y - $out_w / 2.0}] $ex2 [expr {$y + $out_w / 2.0}]
    }

    # inputs on met2 from the left ends of the source buses
    set y_s [dict get $geometry y_s]
    set x_s [expr {-$half + 0.2}]
    foreach y [list $y_s [expr {2 * $centre - $y_s}]] {
        mimga::paint m2 $ex1 [expr {$y - $in_w / 2.0}] $x_s [expr {$y + $in_w / 2.0}]
    }

    # phase risers to the top edge
    set y_riser [expr {$y_outer - $t}]
    foreach x [list $s1 -$s1] {
        mimga::paint m3 [expr {$x - $t}] $y_riser [expr {$x + $t}] $ey2
    }

    # vcm and VDD from their rings down to the bottom edge on met2
    set body [dict get $rings body]
    set tap [mimga::ring::well_tap [dict merge $ring {kind dnw}] $rings]
    set x_tie [expr {$half + 0.3}]
    foreach box [list $body $tap] x [list -$x_tie $x_tie] {
        set y [expr {[lindex $box 1] + [dict get $ring width] / 2.0}]
        mimga::via1 $x $y x
        mimga::paint m2 [expr {$x - 0.13}] $ey1 [expr {$x + 0.13}] $y
    }

    # ports at the cell edge: inputs on the left facing the Gm stage,
    # outputs on the right facing the sampler, phases at the top and the
    # supplies at the bottom
    mimga::reset_ports
    mimga::port VDD m2 [expr {$x_tie - 0.13}] $ey1 [expr {$x_tie + 0.13}] [expr {$ey1 + 0.3}]
    mimga::port VSS m1 -0.145 [expr {$ey1 + 0.06}] 0.145 [expr {$ey1 + 0.35}]
    mimga::port vcm m2 [expr {-$x_tie - 0.13}] $ey1 [expr {-$x_tie + 0.13}] [expr {$ey1 + 0.3}]
    foreach name {in_p in_n} y [list $y_s [expr {2 * $centre - $y_s}]] {
        mimga::port $name m2 $ex1 [expr {$y - $in_w / 2.0}] [expr {$ex1 + 0.3}] [expr {$y + $in_w / 2.0}]
    }
    foreach name {lo_p lo_n} x [list $s1 -$s1] {
        mimga::port $name m3 [expr {$x - $t}] [expr {$ey2 - 0.3}] [expr {$x + $t}] $ey2
    }
    foreach name {out_p out_n} y [list $y_p $y_n] {
        mimga::port $name m3 [expr {$ex2 - 0.3}] [expr {$y - $out_w / 2.0}] $ex2 [expr {$y + $out_w / 2.0}]
    }
}
