# ---------------------------------------------------------------------------
# sampler.tcl      Two-branch integrate-and-reset sampler on MIM arrays
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# phi_w and reset_w are finger widths, as in the switch quad. cap_w and
# cap_l are the capm sides of one unit, units the units of each plate,
# rows and dummies those of the MIM array. quad_dummies are the dummy gates
# at each end of a switch row.
proc mimga::sampler_defaults {} {
    return {phi_w 2.0 phi_l 0.15 phi_fingers 4 reset_w 5.0 reset_l 0.15 reset_fingers 46
        cap_w 16.0 cap_l 28.88 units 16 rows 4 dummies 0 quad_dummies 1}
}

proc mimga::sampler_spec {} {
    return {
        phi_w          {real 1.5 10}
        phi_l          {real 0.15 0.5}
        phi_fingers    {int 2 16}
        reset_w        {real 1.5 10}
        reset_l        {real 0.15 0.5}
        reset_fingers  {int 2 64}
        cap_w          {real 2 30}
        cap_l          {real 2 30}
        units          {int 2 16}
        rows           {int 4 32}
        dummies        {int 0 2}
        quad_dummies   {int 0 1}
    }
}

proc mimga::sampler_check {{overrides {}}} {
    set params [mimga::merge_params sampler [mimga::sampler_defaults] [mimga::sampler_spec] $overrides]
    foreach switch {phi reset} {
        if {![mimga::on_grid [dict get $params ${switch}_l]]} {
            error "sampler: ${switch}_l [dict get $params ${switch}_l] is off the 5 nm grid"
        }
        if {![mimga::on_grid [expr {[dict get $params ${switch}_w] / 2.0}]]} {
            error "sampler: ${switch}_w [dict get $params ${switch}_w] is not a multiple of 0.01 um"
        }
        if {[dict get $params ${switch}_fingers] % 2 != 0} {
            error "sampler: ${switch}_fingers [dict get $params ${switch}_fingers] is odd; each\
                switch must start and end on its shared stripe"
        }
    }
    foreach key {cap_w cap_l} {
        if {![mimga::on_grid [expr {[dict get $params $key] / 2.0}]]} {
            error "sampler: $key [dict get $params $key] is not a multiple of 0.01 um"
        }
    }
    if {[catch {mimga::mim_array_check [mimga::samp::array $params]} message]} {
        error [string map {mim_array: sampler:} $message]
    }
    mimga::switch_quad_check [mimga::samp::quad $params phi]
    mimga::switch_quad_check [mimga::samp::quad $params reset]
    return $params
}

proc mimga::sampler_ports {params} {
    return {VDD VSS vcm in_p in_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

namespace eval mimga::samp {}

# MIM array of the four plates: c1 and c2 are outa_p and outa_n, c3 and c4
# outb_p and outb_n
proc mimga::samp::array {params} {
    list w [dict get $params cap_w] l [dict get $params cap_l] caps 4 \
        units [dict get $params units] dummies [dict get $params dummies] bottom VSS \
        rows [dict get $params rows]
}

proc mimga::samp::plates {} {
    return {c1 outa_p c2 outa_n c3 outb_p c4 outb_n}
}

# Quad parameters of the phi or reset switches
proc mimga::samp::quad {params switch} {
    list w [dict get $params ${switch}_w] l [dict get $params ${switch}_l] \
        fingers [dict get $params ${switch}_fingers] dummies [dict get $params quad_dummies] \
        body vcm well VDD
}

# Every device as {name kind values nets}: nfet switches with values
# {W L nf}, W the total width, and nets {d g s b}; the plates as
# cap_mim_m3_1 with values {W L units} and nets {top bottom}
proc mimga::sampler_devices {params} {
    set devices {}
    foreach switch {phi reset} prefix {xphi xrst} {
        set fingers [dict get $params ${switch}_fingers]
        set values [list [expr {[dict get $params ${switch}_w] * $fingers}] \
            [dict get $params ${switch}_l] $fingers]
        foreach branch {a b} {
            foreach side {p n} {
                set plate out${branch}_$side
                if {$switch eq "phi"} {
                    set nets [list $plate phi_$branch in_$side vcm]
                } else {
                    set nets [list $plate rst_$branch vcm vcm]
                }
                lappend devices [list ${prefix}_$branch$side nfet $values $nets]
            }
        }
    }
    set unit [list [dict get $params cap_w] [dict get $params cap_l] [dict get $params units]]
    foreach branch {a b} {
        foreach side {p n} {
            lappend devices [list xcs_$branch$side cap_mim_m3_1 $unit [list out${branch}_$side VSS]]
        }
    }
    return $devices
}

# Schematic values by device
proc mimga::sampler_schematic {params} {
    mimga::device_values [mimga::sampler_devices $params]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::samp {
    variable track_w    0.40
    variable track_p    0.80
    variable stub_w     0.32
    variable line_w     0.30
    variable joiner_w   0.40
    variable strap_gap  1.60
    variable landing_w  4.40
    variable descent_w  4.00
    variable split      3.00
    variable jumper_h   6.00
    variable flare      1.00
    variable fringe     1.35
}

# Cut area of via3 or via4 with both metals around it
proc mimga::samp::contact {via x1 y1 x2 y2} {
    set layers [dict get {3 {via3 m3 m4 0.06 0.01} 4 {via4 m4 m5 0.16 0.21}} $via]
    lassign $layers cut lower upper below above
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] \
        x1 y1 x2 y2
    mimga::paint $cut $x1 $y1 $x2 $y2
    mimga::paint $lower [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    mimga::paint $upper [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
}

proc mimga::samp::contact_pair {via x1 y1 x2 y2} {
    mimga::samp::contact $via $x1 $y1 $x2 $y2
    mimga::samp::contact $via {*}[mimga::image::turn $x1 $y1] {*}[mimga::image::turn $x2 $y2]
}

# Centre x of stripe index of a quad row
proc mimga::samp::stripe_x {quad index} {
    set pitch [expr {[dict get $quad l] + $mimga::quad::stripe}]
    expr {-[mimga::quad::length $quad] / 2.0 + $index * $pitch + $mimga::quad::stripe / 2.0}
}

# Stripe indices of one role of a quad row: s, or a or b for the drains
# of the left or right switch
proc mimga::samp::stripes {quad group} {
    set indices {}
    set index 0
    foreach role [mimga::quad::roles $quad] {
        if {$role eq $group} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Height of a quad row above its diffusion: bars and dummy pads
proc mimga::samp::pad_top {quad} {
    variable ::mimga::quad::bar_gap
    variable ::mimga::quad::bar_width
    variable ::mimga::quad::pad
    expr {[dict get $quad w] + $bar_gap + $bar_width + 0.25 + $pad}
}

# Band below the array that holds the quad, its rings and tracks and the
# plate straps: yc the quad centre, inner the offset of the reset rows
# from it, box_h the half height of the rows and reach that of the band.
# The phi rows lie about the centre and the reset rows further out, so
# that each phi drain meets the reset drain of its plate.
proc mimga::samp::band {params} {
    set pq [mimga::samp::quad $params phi]
    set rq [mimga::samp::quad $params reset]
    set inner [mimga::snap [expr {$::mimga::quad::row_gap / 2.0 + [mimga::samp::pad_top $pq] + 0.6}]]
    set box_h [expr {$inner + [mimga::samp::pad_top $rq] + 0.1}]
    set reach [mimga::snap [expr {$box_h + 5.78}]]
    set plane [mimga::mim::plane [mimga::mim_array_check [mimga::samp::array $params]]]
    set yc [expr {[lindex $plane 1] - $reach - 0.25}]
    dict create yc $yc inner $inner box_h $box_h reach $reach
}

# Low-resistance drain and source wiring over one reset row, in row
# coordinates: via1 along each stripe's half, a met2 region over the
# drain half of each switch and over the source half of the row, and a
# met3 band over each. The via2 columns stand over the stripes of the
# other role, between the via1 bars, so that no via is stacked on
# another. Returns the met3 bands as a, b and s.
proc mimga::samp::reset_wiring {quad} {
    set w [dict get $quad w]
    set half [expr {$w / 2.0}]
    set bus_off $::mimga::quad::bus_off
    set bands {}
    foreach group {a b s} {
        set indices [mimga::samp::stripes $quad $group]
        if {$group eq "s"} {
            set y1 [expr {$half + $bus_off - 0.16}]
            set y2 [expr {$w - 0.32}]
            set others [concat [mimga::samp::stripes $quad a] [mimga::samp::stripes $quad b]]
        } else {
            set y1 0.32
            set y2 [expr {$half - $bus_off + 0.16}]
            set others {}
            foreach index [mimga::samp::stripes $quad s] {
                if {$index > [lindex $indices 0] && $index < [lindex $indices end]} {
                    lappend others $index
                }
            }
        }
        foreach index $indices {
            set x [mimga::samp::stripe_x $quad $index]
            mimga::quad::paint via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
            mimga::quad::paint m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        set x1 [expr {[mimga::samp::stripe_x $quad [lindex $indices 0]] - 0.13}]
        set x2 [expr {[mimga::samp::stripe_x $quad [lindex $indices end]] + 0.13}]
        mimga::quad::paint m2 $x1 $y1 $x2 $y2
        foreach index $others {
            set x [mimga::samp::stripe_x $quad $index]
            mimga::quad::paint via2 [expr {$x - 0.14}] [expr {$y1 + 0.045}] [expr {$x + 0.14}] [expr {$y2 - 0.045}]
        }
        set band [list [expr {$x1 + 0.015}] [expr {$y1 + 0.015}] [expr {$x2 - 0.015}] [expr {$y2 - 0.015}]]
        mimga::quad::paint m3 {*}$band
        dict set bands $group $band
    }
    return $bands
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

proc mimga::sampler_draw {params} {
    variable quad::row_gap
    variable quad::ring
    variable quad::flip
    variable quad::centre
    variable samp::track_w
    variable samp::track_p
    variable samp::stub_w
    variable samp::line_w
    variable samp::joiner_w
    variable samp::strap_gap
    variable samp::landing_w
    variable samp::descent_w
    variable samp::split
    variable samp::jumper_h
    variable samp::flare
    variable samp::fringe
    set pq [mimga::samp::quad $params phi]
    set rq [mimga::samp::quad $params reset]
    set mp [mimga::mim_array_check [mimga::samp::array $params]]
    set wp [dict get $pq w]
    set wr [dict get $rq w]
    set half_t [expr {$track_w / 2.0}]

    # MIM array about the origin
    set array [mimga::mim::draw $mp]
    lassign [dict get $array plane] px1 py1 px2 py2
    set trunks [dict get $array trunks]
    set tracks [dict get $array tracks]
    set array_reach [dict get $array reach]

    # quad centre below the array
    set band [mimga::samp::band $params]
    dict with band {}
    # the band is drawn for the p plates and turned about the quad centre
    # for the n plates, as the quad rows are
    set image::centre $yc
    set pad_p [mimga::samp::pad_top $pq]
    set pad_r [mimga::samp::pad_top $rq]
    set half_p [expr {[mimga::quad::length $pq] / 2.0}]
    set half_r [expr {max([mimga::quad::length $rq], [mimga::quad::length $pq] + 4.0) / 2.0}]

    # phi rows, the second turned about the centre
    set centre [expr {-$row_gap / 2.0}]
    mimga::shifted 0 [expr {$yc + $row_gap / 2.0}] {
        set flip 1
        set phi [mimga::quad::row $pq $pad_p]
        set flip -1
        mimga::quad::row $pq $pad_p
    }

    # reset rows with their drain and source wiring
    set centre [expr {-$inner}]
    mimga::shifted 0 [expr {$yc + $inner}] {
        set flip 1
        set reset [mimga::quad::row $rq $pad_r]
        set spans [mimga::samp::reset_wiring $rq]
        set flip -1
        mimga::quad::row $rq $pad_r
        mimga::samp::reset_wiring $rq
    }
    set flip 1
    set centre [expr {-$row_gap / 2.0}]

    # p-well tap ring on vcm and the deep n-well ring on VDD
    set dnw [dict merge $ring {kind dnw pitch ""}]
    set rings [mimga::ring::draw $dnw -$half_r [expr {$yc - $box_h}] $half_r [expr {$yc + $box_h}]]
    lassign [dict get $rings outer] ox1 oy1 ox2 oy2
    set ring_top [expr {$yc + $box_h}]

    # phase tracks over the ring band, above for row 1 and turned below,
    # joined at both ends on met2: rst_a, rst_b, phi_a, phi_b outwards
    set phases {rst_a rst_b phi_a phi_b}
    set rise {}
    set joiner {}
    foreach phase $phases index {1 2 3 4} {
        set y [expr {$ring_top + 0.5 + ($index - 1) * $track_p}]
        set x [expr {$ox2 + $index * $track_p}]
        dict set rise $phase $y
        dict set joiner $phase $x
        mimga::image::pair m3 [expr {-$x - $half_t}] [expr {$y - $half_t}] [expr {$x + $half_t}] [expr {$y + $half_t}]
        mimga::image::pair m2 [expr {-$x - $joiner_w / 2.0}] [expr {2 * $yc - $y - $half_t}] \
            [expr {-$x + $joiner_w / 2.0}] [expr {$y + $half_t}]
        mimga::image::via_pair via2 -$x $y
        mimga::image::via_pair via2 -$x [expr {2 * $yc - $y}]
    }
    set outer_joiner [expr {[dict get $joiner phi_b] + $joiner_w / 2.0}]

    # reset gate bars of row 1 to their tracks: a is rst_a, b is rst_b
    set y_bar [expr {$yc + $inner + $wr + $mimga::quad::bar_gap + 0.165}]
    foreach group {a b} phase {rst_a rst_b} {
        set x [dict get $reset bars $group]
        set y [dict get $rise $phase]
        mimga::image::pair m2 [expr {$x - $stub_w / 2.0}] [expr {$y_bar - 0.185}] \
            [expr {$x + $stub_w / 2.0}] [expr {$y + 0.185}]
        mimga::image::via_pair via2 $x $y
    }

    # phi gate feeds from the left joiners: phi_a to row 1's a bar, phi_b
    # to row 2's b bar, on met3 to beside the rows and on met2 to the bar
    set y_feed [expr {$yc + $row_gap / 2.0 + $wp + $mimga::quad::bar_gap + 0.165}]
    set x_turn [expr {-$half_p - 0.6}]
    foreach phase {phi_a phi_b} group {a b} sign {1 -1} {
        set y [expr {$yc + $sign * ($y_feed - $yc)}]
        set x_bar [expr {$sign * [dict get $phi bars $group]}]
        set x_join [expr {-[dict get $joiner $phase]}]
        mimga::image::pair m3 [expr {$x_join - 0.17}] [expr {$y - $half_t}] [expr {$x_turn + 0.17}] [expr {$y + $half_t}]
        mimga::image::via_pair via2 $x_join $y
        mimga::image::via_pair via2 $x_turn $y
        mimga::image::pair m2 [expr {$x_turn - 0.185}] [expr {$y - 0.16}] [expr {$x_bar + 0.16}] [expr {$y + 0.16}]
    }

    # phi drains up to the reset drain bands of the same plate
    set y_drain [expr {$yc + $row_gap / 2.0 + $wp / 2.0 - $mimga::quad::bus_off}]
    set y_band [expr {$yc + $inner + [lindex [dict get $spans a] 1] + 0.1}]
    foreach group {a b} index [list [lindex [mimga::samp::stripes $pq a] end] [lindex [mimga::samp::stripes $pq b] 0]] {
        set x [mimga::samp::stripe_x $pq $index]
        mimga::image::via_pair via2 $x $y_drain
        mimga::image::pair m3 [expr {$x - 0.17}] $y_drain [expr {$x + 0.17}] $y_band
    }

    # inputs from the left edge to the phi source buses
    set y_source [expr {$row_gap / 2.0 + $wp / 2.0 + $mimga::quad::bus_off}]
    set x_source [mimga::samp::stripe_x $pq 0]
    set edge_x [expr {$array_reach + 2.4 + 0.8}]
    set x_edge [expr {-$edge_x - 0.41}]
    foreach sign {1 -1} {
        set y [expr {$yc + $sign * $y_source}]
        mimga::paint m3 $x_edge [expr {$y - $line_w / 2.0}] $x_source [expr {$y + $line_w / 2.0}]
        mimga::via2 $x_source $y
    }

    # drain exits of row 1 at its ends, flared past the row, to the
    # landings beyond the joiners; their images serve row 2
    set xl2 [expr {-$outer_joiner - 0.5}]
    set xl1 [expr {$xl2 - $landing_w}]
    lassign [dict get $spans a] ax1 ay1 ax2 ay2
    lassign [dict get $spans b] bx1 by1 bx2 by2
    set yl1 [expr {$yc + $inner + $ay1 - $flare}]
    set yl2 [expr {$yc + $inner + $ay2 + $flare}]
    set x_free [expr {$half_r + 0.4}]
    mimga::image::pair m3 -$x_free [expr {$yc + $inner + $ay1}] $ax1 [expr {$yc + $inner + $ay2}]
    mimga::image::pair m3 $bx2 [expr {$yc + $inner + $by1}] $x_free [expr {$yc + $inner + $by2}]
    foreach {x1 x2} [list $xl1 -$x_free $x_free [expr {-$xl1}]] {
        mimga::image::pair m3 $x1 $yl1 $x2 $yl2
    }
    foreach {x1 x2} [list $xl1 $xl2 [expr {-$xl2}] [expr {-$xl1}]] {
        mimga::samp::contact_pair 3 [expr {$x1 + 0.06}] [expr {$yl1 + 0.06}] [expr {$x2 - 0.06}] [expr {$yl2 - 0.06}]
        mimga::samp::contact_pair 4 [expr {$x1 + 0.21}] [expr {$yl1 + 0.21}] [expr {$x2 - 0.21}] [expr {$yl2 - 0.21}]
    }

    # vcm plane on met4 over the quad, the joiners and the phase tracks,
    # which also keeps the plate straps above off the clocks
    set vx [expr {$outer_joiner + 0.1}]
    set vy2 [expr {$py1 - 0.3}]
    set vy1 [expr {2 * $yc - $vy2}]
    mimga::paint m4 -$vx $vy1 $vx $vy2
    lassign [dict get $spans s] sx1 sy1 sx2 sy2
    mimga::samp::contact_pair 3 [expr {$sx1 + 0.06}] [expr {$yc + $inner + $sy1 + 0.06}] \
        [expr {$sx2 - 0.06}] [expr {$yc + $inner + $sy2 - 0.06}]
    lassign [dict get $rings body] bx1 by1 bx2 by2
    foreach x [list [expr {$bx1 + 0.205}] [expr {$bx2 - 0.205}]] {
        mimga::gm::stack m1 $x $yc
    }

    # plate straps on met5: A on the side strap and riser into its
    # landing, B over the quad into the landing at the far end
    set xr2 [expr {$xl1 - $strap_gap}]
    set xr1 [expr {$xr2 - $landing_w}]
    set x_side [expr {$xr1 - $strap_gap}]
    set x_quad [expr {$xl2 + $strap_gap}]
    set top [expr {$yc + $reach}]
    set bottom [expr {$yc - $reach}]
    set a_x [expr {-[dict get $trunks c2] - 0.8}]
    mimga::image::pair m5 $a_x $bottom $xr2 [expr {$yc - $split}]
    mimga::image::pair m5 $xr1 [expr {$yc - $split}] $xr2 $yl2
    mimga::image::pair m5 $xr1 $yl1 $xl2 $yl2
    set b_x [expr {[dict get $trunks c1] + $descent_w - 0.8 + $strap_gap}]
    mimga::image::pair m5 $b_x [expr {$yc + $split}] $x_side $top
    mimga::paint m5 [expr {-$b_x}] $bottom [expr {$edge_x - 0.8}] [expr {$yc - $split}]
    mimga::image::pair m5 $x_side [expr {$yl2 + $strap_gap}] $x_quad $top
    mimga::image::pair m5 $x_quad $yl1 [expr {-$xl1}] $top

    # trunks down to the straps, widened below the array. B of the p
    # side crosses A there: the c3 trunk reaches its strap on a met4
    # jumper under the c1 trunk. A dead-end met4 of A under the c4 trunk
    # gives the n side the same coupling between the branches.
    set low [dict get $array low]
    set yj1 [expr {$yc + ($split + $reach - $jumper_h) / 2.0}]
    set yj2 [expr {$yj1 + $jumper_h}]
    foreach name {c1 c2 c3 c4} end [list [expr {$yc - $split}] $top $yj1 [expr {$yc - $split}]] {
        set x [dict get $trunks $name]
        set sign [expr {$x < 0 ? -1 : 1}]
        if {$name in {c1 c2}} {
            set x1 [expr {$x + $sign * 0.8}]
            set x2 [expr {$x - $sign * ($descent_w - 0.8)}]
        } else {
            set x1 [expr {$x - $sign * 0.8}]
            set x2 [expr {$sign * ($edge_x - 0.8)}]
        }
        mimga::paint m5 $x1 $end $x2 $low
        dict set descent $name [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    }
    lassign [dict get $descent c3] c3x1 c3x2
    set via_w [expr {$c3x2 - $c3x1}]
    foreach {x1 x2} [list $c3x1 $c3x2 $b_x [expr {$b_x + $via_w}]] {
        mimga::samp::contact 4 [expr {$x1 + 0.21}] [expr {$yj1 + 0.21}] [expr {$x2 - 0.21}] [expr {$yj2 - 0.21}]
    }
    mimga::paint m4 [expr {$c3x1 + 0.05}] [expr {$yj1 + 0.05}] [expr {$b_x + $via_w - 0.05}] [expr {$yj2 - 0.05}]
    mimga::samp::contact 4 [expr {-$b_x - $via_w + 0.21}] [expr {$yj1 + 0.21}] [expr {-$b_x - 0.21}] [expr {$yj2 - 0.21}]
    mimga::paint m4 [expr {-$b_x - $via_w + 0.05}] [expr {$yj1 + 0.05}] [expr {-$c3x1 - 0.05}] [expr {$yj2 - 0.05}]

    # outputs on met4 from the tracks that face the centre line
    set edge_y2 [expr {$py2 + 0.8}]
    set edge_y1 [expr {$bottom - 0.8}]
    lassign [mimga::tap_ring p -$edge_x $edge_y1 $edge_x $edge_y2 0.41] ex1 ey1 ex2 ey2
    set outputs {}
    foreach {name plate pick} {c1 outa_p end c2 outa_n 0 c3 outb_p end c4 outb_n 0} {
        lassign [lindex [dict get $tracks $name] $pick] ty1 ty2
        mimga::paint m4 $array_reach $ty1 $ex2 $ty2
        dict set outputs $plate [list $ty1 $ty2]
    }

    # The B straps cross the quad over the vcm plane. A VSS plate under
    # each A side strap gives A the same capacitance; the one under Ap is
    # tied to the outer ring, its image to the bottom plate. The plate has
    # the strap's edges and the vcm plane reaches past them, so the plate
    # takes the fringe factor times the area over the vcm plane (915 um2
    # against 677 matched the extracted plates within 0.5 fF).
    set x_patch [expr {$xr1 - 2 * $strap_gap}]
    set over [expr {($vx - $x_quad) * (min($top, $vy2) - $yl1)}]
    set patch_l [expr {$fringe * $over / ($reach - $split)}]
    mimga::image::pair m4 [expr {$x_patch - $patch_l}] $bottom $x_patch [expr {$yc - $split}]
    set x_tie [expr {$x_patch - $patch_l + 1.0}]
    set y_low [expr {$ey1 + 0.205}]
    mimga::paint m4 [expr {$x_tie - 1.0}] [expr {$y_low - 0.2}] [expr {$x_tie + 1.0}] $bottom
    mimga::samp::contact 3 [expr {$x_tie - 0.8}] [expr {$y_low - 0.16}] [expr {$x_tie + 0.8}] [expr {$y_low + 0.16}]
    mimga::via2 [expr {$x_tie - 0.4}] $y_low
    mimga::via2 [expr {$x_tie + 0.4}] $y_low
    mimga::via1 [expr {$x_tie - 0.4}] $y_low x
    mimga::via1 [expr {$x_tie + 0.4}] $y_low x
    mimga::paint m4 [expr {-$x_tie - 1.0}] $top [expr {-$x_tie + 1.0}] [expr {$py1 + 0.4}]
    mimga::samp::contact 3 [expr {-$x_tie - 0.8}] [expr {$py1 + 0.05}] [expr {-$x_tie + 0.8}] [expr {$py1 + 0.37}]

    # VSS rim on met3 below the band, the image of the bottom plate's
    # edge above it, so that the straps at both edges of the band see the
    # same neighbour
    set rim [expr {2 * $yc - $py1}]
    mimga::paint m3 $px1 [expr {$y_low - 0.2}] $px2 $rim
    set ties [lmap f {-0.94 -0.65 -0.36 -0.14 0.14 0.36 0.65 0.94} {expr {round($f * $px2)}}]
    foreach x $ties {
        mimga::via2 $x $y_low
        mimga::via1 $x $y_low x
    }

    # VSS: the bottom plate to the outer ring along the top
    set y_ring [expr {$ey2 - 0.205}]
    foreach x $ties {
        mimga::paint m3 [expr {$x - 0.5}] $py2 [expr {$x + 0.5}] [expr {$y_ring + 0.17}]
        mimga::via2 $x $y_ring
        mimga::via1 $x $y_ring x
    }

    # clocks from the top edge on met2 under the bottom plate to their tracks
    set clock_x {rst_a -1.2 rst_b -0.4 phi_a 0.4 phi_b 1.2}
    set y_top_via [expr {$py2 + 0.6}]
    dict for {phase x} $clock_x {
        set y [dict get $rise $phase]
        mimga::via2 $x $y_top_via
        mimga::paint m2 [expr {$x - $line_w / 2.0}] [expr {$y - 0.185}] [expr {$x + $line_w / 2.0}] $y_top_via
        mimga::via2 $x $y
        mimga::paint m3 [expr {$x - 0.17}] $y_top_via [expr {$x + 0.17}] $ey2
    }

    # vcm and VDD down to the bottom edge
    set vcm_w 4.0
    mimga::paint m4 [expr {-$vcm_w / 2.0}] $ey1 [expr {$vcm_w / 2.0}] $vy1
    set tap [mimga::ring::well_tap $dnw $rings]
    set y_tap [expr {[lindex $tap 1] + 0.205}]
    set x_vdd 8.0
    mimga::via1 $x_vdd $y_tap x
    mimga::paint m2 [expr {$x_vdd - 0.2}] $ey1 [expr {$x_vdd + 0.2}] $y_tap

    # ports at the cell edge
    mimga::reset_ports
    mimga::port VDD m2 [expr {$x_vdd - 0.2}] $ey1 [expr {$x_vdd + 0.2}] [expr {$ey1 + 0.3}]
    mimga::port VSS m1 -8.145 [expr {$ey1 + 0.06}] -7.855 [expr {$ey1 + 0.35}]
    mimga::port vcm m4 [expr {-$vcm_w / 2.0}] $ey1 [expr {$vcm_w / 2.0}] [expr {$ey1 + 0.3}]
    foreach name {in_p in_n} sign {1 -1} {
        set y [expr {$yc + $sign * $y_source}]
        mimga::port $name m3 $ex1 [expr {$y - $line_w / 2.0}] [expr {$ex1 + 0.3}] [expr {$y + $line_w / 2.0}]
    }
    foreach phase {phi_a phi_b rst_a rst_b} {
        set x [dict get $clock_x $phase]
        mimga::port $phase m3 [expr {$x - 0.17}] [expr {$ey2 - 0.3}] [expr {$x + 0.17}] $ey2
    }
    foreach plate {outa_p outa_n outb_p outb_n} {
        lassign [dict get $outputs $plate] ty1 ty2
        mimga::port $plate m4 [expr {$ex2 - 0.3}] $ty1 $ex2 $ty2
    }
}
