# ---------------------------------------------------------------------------
# fe_path.tcl      Path block of gm_stage, mixer and sampler
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# Each key names one of the three cells and holds the values it is built
# at. A key left out takes the values of that cell's entry in the cell
# table, so the listed block holds exactly the signed-off cells; a key
# given is merged over them.
proc mimga::fe_path_parts {} {
    return {gm_stage mixer sampler}
}

proc mimga::fe_path_check {{overrides {}}} {
    if {[catch {dict size $overrides}]} {
        error "fe_path: parameters are not a key-value list: $overrides"
    }
    dict for {key value} $overrides {
        if {$key ni [mimga::fe_path_parts]} {
            error "fe_path: unknown parameter '$key'"
        }
    }
    set params {}
    foreach part [mimga::fe_path_parts] {
        set values [mimga::cell_params $part]
        if {[dict exists $overrides $part]} {
            set given [dict get $overrides $part]
            if {[catch {dict size $given}]} {
                error "fe_path: $part values are not a key-value list: $given"
            }
            set values [mimga::${part}_check [dict merge $values $given]]
        }
        dict set params $part $values
    }
    return $params
}

proc mimga::fe_path_ports {params} {
    return {VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n}
}

# Nets between the cells, labelled in the top cell for the testbenches
proc mimga::fe_path_inner {} {
    return {gm_p gm_n mix_p mix_n}
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

namespace eval mimga::path {
    variable gm_w       0.30
    variable pin_w      0.14
    variable in_w       0.30
    variable mix_w      1.00
    variable side_w     0.40
    variable lo_w       0.40
    variable lo_pitch   0.80
    variable trunk_w    1.20
    variable tie_w      0.40
    variable bus_w      1.60
    variable bus_pitch  3.20
    variable bus_clear  3.50
    variable stack_gap  0.50
    variable cell_gap   2.00
    variable ring       {kind ptap width 0.41 spacing 1.0 pitch ""}
    variable reach      0.60
    variable parts      {}
    variable wires      {}
}

# A point of a placed cell in block um. orient is 0, r90 (turned a
# quarter anticlockwise) or mx (mirrored top to bottom).
proc mimga::path::point {place x y} {
    lassign $place orient dx dy
    switch -- $orient {
        0   { list [expr {$dx + $x}] [expr {$dy + $y}] }
        r90 { list [expr {$dx - $y}] [expr {$dy + $x}] }
        mx  { list [expr {$dx + $x}] [expr {$dy - $y}] }
        default { error "fe_path: no orientation '$orient'" }
    }
}

proc mimga::path::frame {place x1 y1 x2 y2} {
    lassign [mimga::path::point $place $x1 $y1] ax ay
    lassign [mimga::path::point $place $x2 $y2] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Box of a placed cell, or of one of its ports, in block um
proc mimga::path::outline {part} {
    variable parts
    mimga::path::frame [dict get $parts $part place] {*}[dict get $parts $part bbox]
}

proc mimga::path::pin {part name} {
    variable parts
    if {![dict exists $parts $part ports $name]} {
        error "fe_path: $part has no port $name"
    }
    lassign [dict get $parts $part ports $name] layer x1 y1 x2 y2
    mimga::path::frame [dict get $parts $part place] $x1 $y1 $x2 $y2
}

proc mimga::path::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Draws a cell with its generator as a Magic cell of its own, which
# records the values it was built at, and keeps its box, ports and place
proc mimga::path::place {part cell generator params orient dx dy} {
    variable parts
    if {$cell in [cellname list allcells]} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    tech unlock *
    mimga::${generator}_draw [mimga::${generator}_check $params]
    set ports {}
    foreach entry $mimga::port_log {
        dict set ports [lindex $entry 0] [lrange $entry 1 end]
    }
    select top cell
    property generator "mimga $generator [list $params]"
    set scale [cif scale out]
    set bbox [lmap value [box values] {expr {$value * $scale}}]
    select clear
    save $cell
    dict set parts $part [dict create cell $cell bbox $bbox ports $ports place [list $orient $dx $dy]]
}

# Puts a drawn cell into the block at its place
proc mimga::path::instance {part} {
    variable parts
    lassign [dict get $parts $part place] orient dx dy
    set turn [dict get {0 {} r90 270 mx v} $orient]
    mimga::set_box $dx $dy $dx $dy
    getcell [dict get $parts $part cell] {*}$turn child 0 0
}

# Axis-parallel wire from (x1, y1) to (x2, y2), drawn half its width past
# either end so that corners close, and kept for the route figures
proc mimga::path::wire {net layer width x1 y1 x2 y2} {
    variable wires
    set h [expr {$width / 2.0}]
    set box [list [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]]
    mimga::paint $layer {*}$box
    lappend wires [list $net $layer [expr {abs($x2 - $x1) + abs($y2 - $y1)}] $box]
}

# Rectangle of one net, kept like a wire but of no length
proc mimga::path::patch {net layer x1 y1 x2 y2} {
    variable wires
    mimga::paint $layer $x1 $y1 $x2 $y2
    lappend wires [list $net $layer 0.0 [list $x1 $y1 $x2 $y2]]
}

# Vias from metal from up to metal to at (x, y), each level a cut area of
# at least w by h um with its metals around it. Magic fills each area
# with as many cuts as it holds.
proc mimga::path::vias {net from to x y w h} {
    set levels {
        1 {via1 0.26 m1 m2 0.03 0.03}
        2 {via2 0.28 m2 m3 0.045 0.03}
        3 {via3 0.32 m3 m4 0.03 0.01}
        4 {via4 1.18 m4 m5 0.10 0.12}
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $levels $level] cut least lower upper below above
        set hx [expr {max($w, $least) / 2.0}]
        set hy [expr {max($h, $least) / 2.0}]
        mimga::paint $cut [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        foreach metal [list $lower $upper] grow [list $below $above] {
            # met3 and met4 pads reach their minimum area of 0.24 um2
            set px [expr {$hx + $grow}]
            set py [expr {$hy + $grow}]
            if {$metal in {m3 m4} && 4 * $px * $py < 0.25} {
                set px [expr {max($px, 0.25)}]
                set py [expr {max($py, 0.25)}]
            }
            mimga::path::patch $net $metal [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
    }
}

# Net label without a port
proc mimga::path::name {net layer x1 y1 x2 y2} {
    mimga::set_box $x1 $y1 $x2 $y2
    magic::label $net FreeSans 0.1um 0 0 0 c $layer
}

# Length of each net's wiring by layer, um
proc mimga::path::lengths {net} {
    variable wires
    set found {}
    foreach wire $wires {
        lassign $wire name layer length
        if {$name eq $net && $length > 0} {
            if {![dict exists $found $layer]} {
                dict set found $layer 0.0
            }
            dict set found $layer [expr {[dict get $found $layer] + $length}]
        }
    }
    return $found
}

# Areas where a wire of one net crosses a wire of another on another
# layer, as {net layer net layer um2}, summed by pair
proc mimga::path::crossings {} {
    variable wires
    set found {}
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net_a layer_a - box_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] net_b layer_b - box_b
            if {$net_a eq $net_b || $layer_a eq $layer_b} {
                continue
            }
            lassign $box_a ax1 ay1 ax2 ay2
            lassign $box_b bx1 by1 bx2 by2
            set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$w <= 0 || $h <= 0} {
                continue
            }
            set key [lsort [list "$net_a $layer_a" "$net_b $layer_b"]]
            if {![dict exists $found $key]} {
                dict set found $key 0.0
            }
            dict set found $key [expr {[dict get $found $key] + $w * $h}]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

proc mimga::fe_path_draw {params} {
    variable path::gm_w
    variable path::pin_w
    variable path::in_w
    variable path::mix_w
    variable path::side_w
    variable path::lo_w
    variable path::lo_pitch
    variable path::trunk_w
    variable path::tie_w
    variable path::bus_w
    variable path::bus_pitch
    variable path::bus_clear
    variable path::stack_gap
    variable path::cell_gap
    variable path::ring
    variable path::reach
    set top [cellname list self]
    set path::parts {}
    set path::wires {}

    # the three cells, drawn first for their sizes
    path::place gm ${top}_gm_stage gm_stage [dict get $params gm_stage] 0 0.0 0.0
    path::place mix ${top}_mixer mixer [dict get $params mixer] r90 0.0 0.0
    path::place samp ${top}_sampler sampler [dict get $params sampler] mx 0.0 0.0
    load $top
    tech unlock *
    foreach part {gm mix samp} {
        lassign [dict get $path::parts $part bbox] x1 y1 x2 y2
        puts [format "fe_path: %s %.2f x %.2f um" [dict get $path::parts $part cell] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }

    # gm_stage at the origin, its ports up; the centre line between outp
    # and outn is the axis of the Gm routes
    lassign [dict get $path::parts gm bbox] gx1 gy1 gx2 gy2
    lassign [path::centre [path::pin gm outp]] x_outp
    lassign [path::centre [path::pin gm outn]] x_outn
    set axis [expr {($x_outp + $x_outn) / 2.0}]
    set y_port [lindex [path::pin gm outp] 3]
    lassign [path::centre [path::pin gm outp]] - y_mid

    # crossers go down to met2 above the stage, under the Gm routes
    set y_cross [mimga::snap [expr {$gy2 + $stack_gap}]]
    set y_gm [mimga::snap [expr {$y_cross + 0.65}]]

    # mixer turned so that its inputs face down, their pair on the axis
    lassign [dict get $path::parts mix bbox] mx1 my1 mx2 my2
    set y_ip [expr {([lindex [dict get $path::parts mix ports in_p] 2] + \
        [lindex [dict get $path::parts mix ports in_p] 4]) / 2.0}]
    set y_in [expr {([lindex [dict get $path::parts mix ports in_n] 2] + \
        [lindex [dict get $path::parts mix ports in_n] 4]) / 2.0}]
    set mix_x [mimga::snap [expr {$axis + ($y_ip + $y_in) / 2.0}]]
    set mix_bottom [mimga::snap [expr {$y_gm + 0.6}]]
    dict set path::parts mix place [list r90 $mix_x [mimga::snap [expr {$mix_bottom - $mx1}]]]
    lassign [path::outline mix] - - mix_right mix_top
    set mix_left [lindex [path::outline mix] 0]

    # mixer outputs: each rises on met3 and turns right on met4, mix_n
    # above mix_p after crossing it. The lift of mix_n and the gap of
    # their descents give both the same met3 and met4 lengths.
    lassign [path::centre [path::pin mix out_p]] x_op
    lassign [path::centre [path::pin mix out_n]] x_on
    set half_out [expr {($x_on - $x_op) / 2.0}]
    set y_out1 [mimga::snap [expr {$mix_top + 1.0}]]

    # sampler mirrored so that its inputs lie near its top, its top just
    # under the supply bus. The bus keeps its distance from mix_n, which at
    # 1 um from the vcm line carried 1.8 fF more than mix_p.
    lassign [dict get $path::parts samp bbox] sx1 sy1 sx2 sy2
    set y_sip [lindex [path::centre [lrange [dict get $path::parts samp ports in_p] 1 4]] 1]
    set y_sin [lindex [path::centre [lrange [dict get $path::parts samp ports in_n] 1 4]] 1]
    set half_in [expr {abs($y_sin - $y_sip) / 2.0}]
    set y_out2 [mimga::snap [expr {$y_out1 + $half_in + $half_out}]]
    set y_bus [mimga::snap [expr {$y_out2 + $mix_w / 2.0 + $bus_clear + $bus_w / 2.0}]]
    set samp_top [mimga::snap [expr {$y_bus - $bus_w / 2.0 - 1.0}]]
    set samp_x [mimga::snap [expr {$gx2 + $cell_gap - $sx1}]]
    dict set path::parts samp place [list mx $samp_x [expr {$samp_top + $sy1}]]
    lassign [path::outline samp] s_left s_bottom s_right -

    foreach part {gm mix samp} {
        path::instance $part
    }

    # Gm routes: up from outp and outn, inwards on met4, then through a
    # via stack and the mixer's own met2 width into its input
    foreach net {gm_p gm_n} out {outp outn} in {in_p in_n} {
        lassign [path::centre [path::pin gm $out]] x_from
        set pin [path::pin mix $in]
        lassign [path::centre $pin] x_to
        path::wire $net m4 $gm_w $x_from $y_port $x_from $y_gm
        path::wire $net m4 $gm_w $x_from $y_gm $x_to $y_gm
        path::vias $net 2 4 $x_to $y_gm 1.16 0.0
        path::wire $net m2 $pin_w $x_to $y_gm $x_to [expr {[lindex $pin 3] - $pin_w / 2.0}]
        path::name $net m4 [expr {($x_from + $x_to) / 2.0 - 0.1}] [expr {$y_gm - 0.1}] \
            [expr {($x_from + $x_to) / 2.0 + 0.1}] [expr {$y_gm + 0.1}]
    }

    # mixer outputs to the sampler inputs
    set s_pin_p [path::pin samp in_p]
    set s_pin_n [path::pin samp in_n]
    set x_down_n [mimga::snap [expr {$s_left - 0.8}]]
    set x_down_p [expr {$x_down_n - 2 * $half_out}]
    foreach net {mix_p mix_n} out {out_p out_n} y_run [list $y_out1 $y_out2] \
            x_down [list $x_down_p $x_down_n] s_pin [list $s_pin_p $s_pin_n] {
        set pin [path::pin mix $out]
        lassign [path::centre $s_pin] x_to y_to
        lassign [path::centre $pin] x_from y_from
        path::wire $net m3 $side_w $x_from $y_from $x_from $y_run
        path::vias $net 3 4 $x_from $y_run 0.0 [expr {$mix_w - 0.08}]
        path::wire $net m4 $mix_w $x_from $y_run $x_down $y_run
        path::vias $net 3 4 $x_down $y_run 0.0 [expr {$mix_w - 0.08}]
        path::wire $net m3 $side_w $x_down $y_run $x_down $y_to
        path::wire $net m3 $side_w $x_down $y_to $x_to $y_to
        path::name $net m4 [expr {$x_down - 2.0}] [expr {$y_run - 0.1}] \
            [expr {$x_down - 1.8}] [expr {$y_run + 0.1}]
    }

    # supply bus on met5 above the sampler: vcm, VDD, VSS upwards
    set bus {}
    foreach net {vcm VDD VSS} {
        dict set bus $net $y_bus
        set y_bus [expr {$y_bus + $bus_pitch}]
    }
    set bus_top [expr {[dict get $bus VSS] + $bus_w / 2.0}]

    # outer ring on VSS around everything drawn so far
    set inner [list [expr {$gx1 - 0.5}] [expr {min($gy1, $s_bottom) - 0.5}] \
        [expr {$s_right + 0.5}] [expr {$bus_top + 0.5}]]
    set rings [mimga::ring::draw $ring {*}$inner]
    lassign [dict get $rings outer] ox1 oy1 ox2 oy2
    set edge_top [expr {$oy2 + $reach}]
    set edge_bottom [expr {$oy1 - $reach}]
    set edge_right [expr {$ox2 + $reach}]
    set y_ring [expr {$oy2 - [dict get $ring width] / 2.0}]

    # gm_stage supplies and inputs. VDD leaves its pin to the left at once
    # and rises to the top edge on met4. VSS steps down to met2 at its pin,
    # inp and inn above the stage, so that all three pass under the Gm
    # routes at right angles and two layers apart. VDD and VSS run beside
    # the route from outp only as far as they must, because outn has no
    # such neighbours.
    lassign [path::centre [path::pin gm VDD]] x_vdd
    set y_jog [mimga::snap [expr {$y_port + $tie_w / 2.0 + 0.1}]]
    set x_vdd_up [mimga::snap [expr {$x_vdd - 2 * $trunk_w}]]
    path::patch VDD m4 [expr {$x_vdd - $trunk_w / 2.0}] $y_mid \
        [expr {$x_vdd + $trunk_w / 2.0}] [expr {$y_jog + $tie_w / 2.0}]
    path::wire VDD m4 $tie_w $x_vdd $y_jog $x_vdd_up $y_jog
    path::wire VDD m4 $trunk_w $x_vdd_up $y_jog $x_vdd_up [expr {$edge_top - $trunk_w / 2.0}]
    path::vias VDD 4 5 $x_vdd_up [dict get $bus VDD] 0.0 0.0
    set y_vss [mimga::snap [expr {$y_port + 0.2}]]
    foreach net {VSS inp inn} width [list $tie_w $in_w $in_w] y [list $y_vss $y_cross $y_cross] {
        lassign [path::centre [path::pin gm $net]] x
        path::patch $net m4 [expr {$x - $trunk_w / 2.0}] $y_mid \
            [expr {$x + $trunk_w / 2.0}] [expr {$y + 0.17}]
        path::vias $net 2 4 $x $y 1.16 0.0
        path::wire $net m2 $width $x $y $x [expr {$edge_top - $width / 2.0}]
    }
    lassign [path::centre [path::pin gm VSS]] x_vss
    path::vias VSS 2 5 $x_vss [dict get $bus VSS] 0.0 1.16

    # LO from the top edge to the mixer's left side
    set x_lo [mimga::snap [expr {$mix_left - 0.8}]]
    foreach net {lo_p lo_n} {
        lassign [path::centre [path::pin mix $net]] x_pin y
        path::wire $net m3 $lo_w $x_pin $y $x_lo $y
        path::wire $net m3 $lo_w $x_lo $y $x_lo [expr {$edge_top - $lo_w / 2.0}]
        set x_lo [expr {$x_lo - $lo_pitch}]
    }

    # mixer ties from its right side up to the bus on met2
    set x_tie [mimga::snap [expr {$mix_right + 1.2}]]
    foreach net {VDD VSS vcm} {
        set pin [path::pin mix $net]
        lassign [path::centre $pin] x_pin y
        if {$net eq "VSS"} {
            path::vias VSS 1 2 $x_pin $y 0.0 0.0
        }
        path::wire $net m2 0.26 $x_pin $y [expr {$mix_right + 0.6}] $y
        path::wire $net m2 $tie_w [expr {$mix_right + 0.6}] $y $x_tie $y
        path::wire $net m2 $tie_w $x_tie $y $x_tie [dict get $bus $net]
        path::vias $net 2 5 $x_tie [dict get $bus $net] 0.0 1.16
        set x_tie [expr {$x_tie + 1.2}]
    }
    set bus_left [dict create vcm [expr {$x_tie - 1.2 - 0.8}] VDD [expr {$x_vdd_up - 0.8}] \
        VSS [expr {$x_vss - 0.8}]]

    # sampler supplies up from its top edge
    set bus_right 0.0
    foreach net {VDD VSS vcm} {
        set pin [path::pin samp $net]
        lassign $pin x1 y1 x2 y2
        lassign [path::centre $pin] x y
        set bus_right [expr {max($bus_right, $x2 + 0.8)}]
        switch -- $net {
            VDD {
                path::wire VDD m2 [expr {$x2 - $x1}] $x $y $x [dict get $bus VDD]
                path::vias VDD 2 5 $x [dict get $bus VDD] 0.0 1.16
            }
            VSS {
                path::vias VSS 1 2 $x $y 1.2 0.0
                path::wire VSS m2 $tie_w $x $y $x [dict get $bus VSS]
                path::vias VSS 2 5 $x [dict get $bus VSS] 0.0 1.16
            }
            vcm {
                path::patch vcm m4 $x1 [expr {$y2 - 0.3}] $x2 $edge_top
                path::vias vcm 4 5 $x [dict get $bus vcm] [expr {$x2 - $x1 - 0.2}] 0.0
            }
        }
    }
    foreach net {vcm VDD VSS} {
        set y [dict get $bus $net]
        path::wire $net m5 $bus_w [expr {[dict get $bus_left $net] + $bus_w / 2.0}] $y \
            [expr {$bus_right - $bus_w / 2.0}] $y
    }

    # ring ties from the VSS line up to the ring's met1, between the
    # wires that cross the bus
    set x_inp [lindex [path::centre [path::pin gm inp]] 0]
    set x_inn [lindex [path::centre [path::pin gm inn]] 0]
    foreach x [list [expr {($x_inp + $x_lo) / 2.0}] [expr {($x_tie + $x_inn) / 2.0}] [expr {$bus_right - 3.0}]] {
        set x [mimga::snap $x]
        path::vias VSS 1 2 $x $y_ring 1.2 0.0
        path::wire VSS m2 $tie_w $x $y_ring $x [dict get $bus VSS]
        path::vias VSS 2 5 $x [dict get $bus VSS] 0.0 1.16
    }

    # sampler clocks to the bottom edge, plates to the right edge
    foreach net {phi_a phi_b rst_a rst_b} {
        lassign [path::pin samp $net] x1 y1 x2 y2
        path::patch $net m3 $x1 $edge_bottom $x2 [expr {$y1 + 0.3}]
    }
    foreach net {outa_p outa_n outb_p outb_n} {
        lassign [path::pin samp $net] x1 y1 x2 y2
        path::patch $net m4 [expr {$x2 - 0.3}] $y1 $edge_right $y2
    }

    # ports at the block's edge
    mimga::reset_ports
    foreach net [mimga::fe_path_ports $params] {
        switch -- $net {
            VDD - inp - inn - VSS - vcm - lo_p - lo_n {
                set box [path::edge_top $net $edge_top]
            }
            phi_a - phi_b - rst_a - rst_b {
                lassign [path::pin samp $net] x1 y1 x2 y2
                set box [list m3 $x1 $edge_bottom $x2 [expr {$edge_bottom + 0.3}]]
            }
            default {
                lassign [path::pin samp $net] x1 y1 x2 y2
                set box [list m4 [expr {$edge_right - 0.3}] $y1 $edge_right $y2]
            }
        }
        mimga::port $net {*}$box
    }

    # route figures for the build log
    puts [format "fe_path: block %.2f x %.2f um" [expr {$edge_right - $ox1}] [expr {$edge_top - $edge_bottom}]]
    foreach net {gm_p gm_n mix_p mix_n inp inn} {
        set text {}
        dict for {layer length} [path::lengths $net] {
            lappend text [format "%s %.3f" $layer [mimga::snap $length]]
        }
        puts "fe_path: route $net [join $text {, }] um"
    }
    dict for {key area} [path::crossings] {
        lassign $key a b
        if {[lindex $a 0] in {gm_p gm_n mix_p mix_n} || [lindex $b 0] in {gm_p gm_n mix_p mix_n}} {
            puts [format "fe_path: crossing %s and %s %.3f um2" $a $b $area]
        }
    }
}

# Port box at the top edge over the met2, met3 or met4 wire of a net
# that reaches it
proc mimga::path::edge_top {net edge} {
    variable wires
    foreach wire $wires {
        lassign $wire name layer - box
        lassign $box x1 y1 x2 y2
        if {$name eq $net && abs($y2 - $edge) < 1e-6 && $layer in {m2 m3 m4}} {
            return [list $layer $x1 [expr {$edge - 0.3}] $x2 $edge]
        }
    }
    error "fe_path: no wire of $net reaches the top edge"
}
