# ---------------------------------------------------------------------------
# guard_ring.tcl      P-tap, n-well and deep n-well guard rings
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# kind ptap is a p-tap ring on the substrate net, nwell an n-tap ring in its
# own n-well band, dnw a deep n-well under the box with an n-well ring over
# its edge and a p-tap ring on the isolated p-well inside. The box is
# inner_w by inner_h, centred on the origin; spacing is the gap from the box
# to the first ring.
proc mimga::guard_ring_defaults {} {
    return {kind ptap width 0.41 spacing 0.5 pitch 2.0 inner_w 6.0 inner_h 4.0
        net VSS well VDD body body}
}

proc mimga::guard_ring_spec {} {
    return {
        kind     {enum {ptap nwell dnw}}
        width    {real 0.41 5}
        spacing  {real 0.34 20}
        pitch    {real 0.8 20}
        inner_w  {real 1.0 500}
        inner_h  {real 1.0 500}
        net      {name}
        well     {name}
        body     {name}
    }
}

proc mimga::guard_ring_check {{overrides {}}} {
    set params [mimga::merge_params guard_ring [mimga::guard_ring_defaults] \
        [mimga::guard_ring_spec] $overrides]
    foreach key {width spacing pitch} {
        if {![mimga::on_grid [dict get $params $key]]} {
            error "guard_ring: $key [dict get $params $key] is off the 5 nm grid"
        }
    }

    # the box is centred, so its half sizes must be on grid too
    foreach key {inner_w inner_h} {
        if {![mimga::on_grid [expr {[dict get $params $key] / 2.0}]]} {
            error "guard_ring: $key [dict get $params $key] is not a multiple of 0.01 um"
        }
    }
    if {[dict get $params kind] eq "dnw" && [dict get $params well] eq [dict get $params body]} {
        error "guard_ring: the deep n-well ring and the p-well inside it need two nets"
    }
    return $params
}

proc mimga::guard_ring_ports {params} {
    switch -- [dict get $params kind] {
        ptap  { return [list [dict get $params net]] }
        nwell { return [list [dict get $params well]] }
        dnw   { return [list [dict get $params well] [dict get $params body]] }
    }
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::ring {
    variable tap_well 0.18
    variable dnw_inside 1.03
    variable dnw_outside 0.4
    variable pwell_gap 0.6
}

# Ring of the given kind around the box x1 y1 x2 y2. Returns a dict with
# outer (the box the ring occupies, wells included) and, for dnw, body (the
# outer box of the p-tap ring inside).
proc mimga::ring::draw {params x1 y1 x2 y2} {
    variable tap_well
    variable dnw_inside
    variable dnw_outside
    variable pwell_gap
    set width [dict get $params width]
    set pitch [dict get $params pitch]
    set spacing [dict get $params spacing]
    set ix1 [expr {$x1 - $spacing}]
    set iy1 [expr {$y1 - $spacing}]
    set ix2 [expr {$x2 + $spacing}]
    set iy2 [expr {$y2 + $spacing}]

    switch -- [dict get $params kind] {
        ptap {
            set outer [mimga::tap_ring p $ix1 $iy1 $ix2 $iy2 $width $pitch]
            return [dict create outer $outer]
        }
        nwell {
            set outer [mimga::tap_ring n $ix1 $iy1 $ix2 $iy2 $width $pitch]
            set extra [mimga::ring::well_extra $width]
            mimga::ring::band nwell $ix1 $iy1 $ix2 $iy2 -$extra [expr {$width + $extra}]
            return [dict create outer [mimga::ring::grow $outer $extra]]
        }
        dnw {
            # p-tap ring on the isolated p-well, then the n-well band over
            # the deep n-well edge with its n-tap ring in the middle
            set body [mimga::tap_ring p $ix1 $iy1 $ix2 $iy2 $width $pitch]
            set well_in [mimga::ring::grow $body $pwell_gap]
            set band [expr {max($dnw_inside + $dnw_outside + 0.2, $width + 2 * $tap_well)}]
            set edge [expr {($band - $width) / 2.0}]
            set tap_in [mimga::ring::grow $well_in $edge]
            mimga::tap_ring n {*}$tap_in $width $pitch
            mimga::ring::band nwell {*}$well_in 0 $band
            set dnw [mimga::ring::grow $well_in [expr {$band - $dnw_outside - 0.1}]]
            mimga::paint dnwell {*}$dnw
            return [dict create outer [mimga::ring::grow $well_in $band] body $body]
        }
    }
}

# N-well beyond each side of an n-tap ring: the tap enclosure, or more to
# reach the n-well's minimum width of 0.84 um
proc mimga::ring::well_extra {width} {
    variable tap_well
    set extra [expr {max($tap_well, (0.84 - $width) / 2.0)}]
    expr {ceil($extra / 0.005 - 1e-9) * 0.005}
}

proc mimga::ring::grow {box amount} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

# Closed band of a layer from inner box grown by from to inner box grown by to
proc mimga::ring::band {layer x1 y1 x2 y2 from to} {
    set ax1 [expr {$x1 - $to}]
    set ay1 [expr {$y1 - $to}]
    set ax2 [expr {$x2 + $to}]
    set ay2 [expr {$y2 + $to}]
    set bx1 [expr {$x1 - $from}]
    set by1 [expr {$y1 - $from}]
    set bx2 [expr {$x2 + $from}]
    set by2 [expr {$y2 + $from}]
    mimga::paint $layer $ax1 $ay1 $ax2 $by1
    mimga::paint $layer $ax1 $by2 $ax2 $ay2
    mimga::paint $layer $ax1 $by1 $bx1 $by2
    mimga::paint $layer $bx2 $by1 $ax2 $by2
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

# A lone ring around an empty box, each port on met1 at the lower left
# corner of its own ring
proc mimga::guard_ring_draw {params} {
    set w [expr {[dict get $params inner_w] / 2.0}]
    set h [expr {[dict get $params inner_h] / 2.0}]
    set rings [mimga::ring::draw $params -$w -$h $w $h]
    set outer [dict get $rings outer]
    switch -- [dict get $params kind] {
        ptap  { set ports [list [dict get $params net] $outer] }
        nwell {
            set extra [mimga::ring::well_extra [dict get $params width]]
            set ports [list [dict get $params well] [mimga::ring::grow $outer -$extra]]
        }
        dnw   {
            set ports [list [dict get $params well] [mimga::ring::well_tap $params $rings] \
                [dict get $params body] [dict get $rings body]]
        }
    }

    set half [expr {[dict get $params width] / 2.0}]
    mimga::reset_ports
    foreach {net box} $ports {
        lassign $box x1 y1
        set cx [expr {$x1 + $half}]
        set cy [expr {$y1 + $half}]
        mimga::port $net m1 [expr {$cx - 0.145}] [expr {$cy - 0.145}] \
            [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    }
}

# Outer box of the n-tap ring of a dnw ring, from the returned boxes
proc mimga::ring::well_tap {params rings} {
    variable dnw_inside
    variable dnw_outside
    variable tap_well
    set width [dict get $params width]
    set band [expr {max($dnw_inside + $dnw_outside + 0.2, $width + 2 * $tap_well)}]
    mimga::ring::grow [dict get $rings outer] [expr {-($band - $width) / 2.0}]
}

# ---------------------------------------------------------------------------
# Schematic values
# ---------------------------------------------------------------------------

proc mimga::guard_ring_schematic {params} {
    dict create kind [dict get $params kind]
}
