# ---------------------------------------------------------------------------
# gm_stage.tcl      Places and routes the Gm stage from primitives
# ---------------------------------------------------------------------------

namespace eval mimga {}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# The parameters are the design entry of build/sizing/params.tcl. Every key
# below must be present and a plain number.
proc mimga::gm_stage_spec {} {
    return {
        finger_w           {real 0.42 100}
        l_in               {real 0.15 20}
        l_tail             {real 0.15 20}
        l_core             {real 0.15 20}
        fingers_in         {int 4 400}
        fingers_bias       {int 2 400}
        fingers_replica    {int 2 400}
        k_bias             {int 1 16}
        res_w              {enum {0.35 0.69 1.41 2.85 5.73}}
        rs_units           {int 2 64}
        rs_l               {real 0.51 100}
        rb_units           {int 1 64}
        rb_l               {real 0.51 100}
        pull_units         {int 1 64}
        pull_l             {real 0.51 100}
        nfet_w             {real 0.42 100}
        nfet_l             {real 0.15 20}
        nfet_fingers       {int 2 64}
        filter_l           {real 0.51 100}
        filter_cap_w       {real 0.42 100}
        filter_cap_l       {real 0.15 20}
        filter_cap_fingers {int 2 64}
        neutral_w          {real 2 30}
        neutral_l          {real 2 30}
        gate_r_l           {real 0.51 100}
        weak_load_units    {int 2 64}
        weak_load_l        {real 0.51 100}
        su_pull_w          {real 0.42 100}
        su_pull_l          {real 0.15 20}
        su_pull_fingers    {int 2 64}
        su_sense_w         {real 0.42 100}
        su_sense_l         {real 0.15 20}
        su_sense_fingers   {int 2 64}
        su_kick_w          {real 0.42 100}
        su_kick_l          {real 0.15 20}
        su_kick_fingers    {int 2 64}
    }
}

# Keys of the sizing output that the layout does not use pass through
proc mimga::gm_stage_check {{params {}}} {
    if {[catch {dict size $params}]} {
        error "gm_stage: parameters are not a key-value list: $params"
    }
    set spec [mimga::gm_stage_spec]
    dict for {key rule} $spec {
        if {![dict exists $params $key]} {
            error "gm_stage: size '$key' is missing from the sizing output"
        }
        mimga::check_value gm_stage $key [dict get $params $key] $rule
    }
    foreach key {rs_l rb_l pull_l filter_l gate_r_l weak_load_l neutral_w neutral_l} {
        if {![mimga::on_grid [expr {[dict get $params $key] / 2.0}]]} {
            error "gm_stage: $key [dict get $params $key] is not a multiple of 0.01 um"
        }
    }
    foreach key {finger_w l_in l_tail l_core nfet_l filter_cap_l su_pull_l su_sense_l su_kick_l} {
        if {![mimga::on_grid [dict get $params $key]]} {
            error "gm_stage: $key [dict get $params $key] is off the 5 nm grid"
        }
    }
    foreach key {fingers_in fingers_bias fingers_replica nfet_fingers filter_cap_fingers
            su_pull_fingers su_sense_fingers su_kick_fingers} {
        if {[dict get $params $key] % 2 != 0} {
            error "gm_stage: $key [dict get $params $key] is odd; every device starts\
                and ends on its source"
        }
    }
    if {[dict get $params fingers_in] % [dict get $params fingers_replica] != 0} {
        error "gm_stage: the replica's [dict get $params fingers_replica] fingers do not\
            divide the input's [dict get $params fingers_in]"
    }
    return $params
}

proc mimga::gm_stage_ports {params} {
    return {VDD VSS inp inn outp outn}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

namespace eval mimga::gm {}

# Fingers of a pfet at length, scaled from fingers at l_in so that W/L holds
proc mimga::gm::scaled {params fingers length} {
    expr {int(round($fingers * $length / [dict get $params l_in]))}
}

# Every device of the stage as {name kind values nets}. kind is pfet, nfet
# (values w l nf, w the total width), cap_mim_m3_1 (values w l, nets top
# plate then bottom plate) or a resistor model (values l units, a chain of
# equal units between the two nets). Net names are those of the sizing
# deck of sizing/stage.tcl.
proc mimga::gm_stage_devices {params} {
    set fw [dict get $params finger_w]
    set l_in [dict get $params l_in]
    set l_core [dict get $params l_core]
    set l_tail [dict get $params l_tail]
    set f_in [dict get $params fingers_in]
    set f_b [mimga::gm::scaled $params [dict get $params fingers_bias] $l_core]
    set f_k [mimga::gm::scaled $params [expr {[dict get $params k_bias] * [dict get $params fingers_bias]}] $l_core]
    set f_t [mimga::gm::scaled $params [expr {2 * $f_in}] $l_tail]
    set f_r [dict get $params fingers_replica]
    set f_rt [mimga::gm::scaled $params $f_r $l_tail]
    set ratio [expr {$f_in / $f_r}]
    set res res_high_po_[string map {. p} [format %.2f [dict get $params res_w]]]
    set nfet [list [dict get $params nfet_w] [dict get $params nfet_l] [dict get $params nfet_fingers]]
    set devices {}

    # constant-gm core and its start-up
    lappend devices [list xb1 pfet [list [expr {$fw * $f_b}] $l_core $f_b] {vbp vbp VDD VDD}]
    lappend devices [list xb2 pfet [list [expr {$fw * $f_k}] $l_core $f_k] {nb vbp xs xs}]
    lappend devices [list rb $res [list [dict get $params rb_l] [dict get $params rb_units]] {VDD xs}]
    lappend devices [list xn1 nfet $nfet {nb nb VSS VSS}]
    lappend devices [list xn2 nfet $nfet {vbp nb VSS VSS}]
    foreach {name nets} {su_pull {su VSS VDD VDD} su_sense {su nb VSS VSS} su_kick {vbp su VSS VSS}} {
        set kind [expr {$name eq "su_pull" ? "pfet" : "nfet"}]
        set fingers [dict get $params ${name}_fingers]
        lappend devices [list x$name $kind [list [expr {[dict get $params ${name}_w] * $fingers}] \
            [dict get $params ${name}_l] $fingers] $nets]
    }

    # tail gate filter to VDD
    lappend devices [list xrf res_xhigh_po_0p35 [list [dict get $params filter_l] 1] {vbp vbt}]
    lappend devices [list xcf pfet [list [dict get $params filter_cap_w] [dict get $params filter_cap_l] \
        [dict get $params filter_cap_fingers]] {VDD vbt VDD VDD}]

    # tail, legs and input pair
    lappend devices [list xt pfet [list [expr {$fw * $f_t}] $l_tail $f_t] {tail vbt VDD VDD}]
    foreach side {a b} source {sa sb} {
        lappend devices [list rs$side $res [list [dict get $params rs_l] [dict get $params rs_units]] \
            [list tail $source]]
    }
    lappend devices [list xma pfet [list [expr {$fw * $f_in}] $l_in $f_in] {outp inp sa sa}]
    lappend devices [list xmb pfet [list [expr {$fw * $f_in}] $l_in $f_in] {outn inn sb sb}]

    # neutralization, bottom plates on the driven inputs
    set neutral [list [dict get $params neutral_w] [dict get $params neutral_l]]
    lappend devices [list xcn_p cap_mim_m3_1 $neutral {outn inp}]
    lappend devices [list xcn_n cap_mim_m3_1 $neutral {outp inn}]

    # replica of one half, diode connected and pulled down to VSS
    lappend devices [list xrt pfet [list [expr {$fw * $f_rt}] $l_tail $f_rt] {rtail vbt VDD VDD}]
    lappend devices [list rr $res [list [dict get $params rs_l] [expr {$ratio * [dict get $params rs_units]}]] \
        {rtail rs}]
    lappend devices [list xrm pfet [list [expr {$fw * $f_r}] $l_in $f_r] {vg vg rs rs}]
    lappend devices [list rp $res [list [dict get $params pull_l] [dict get $params pull_units]] {vg VSS}]

    # gate bias resistors and weak loads
    foreach gate {inp inn} {
        lappend devices [list xrg_$gate res_xhigh_po_0p35 [list [dict get $params gate_r_l] 1] [list vg $gate]]
    }
    foreach out {outp outn} {
        lappend devices [list rw_$out res_high_po_0p35 \
            [list [dict get $params weak_load_l] [dict get $params weak_load_units]] [list $out VSS]]
    }
    return $devices
}

# Schematic values by device
proc mimga::gm_stage_schematic {params} {
    mimga::device_values [mimga::gm_stage_devices $params]
}

# Instance names and bus labels of the resistor chains, written into the
# schematic copy by netlist.tcl: @NAME_INST@, @NAME_TOP@ and @NAME_BOTTOM@.
# Inner nets are NAME_1 .. NAME_(units-1), as in the sizing deck.
proc mimga::gm_stage_schematic_map {params} {
    set map {}
    foreach device [mimga::gm_stage_devices $params] {
        lassign $device name kind sizes nets
        if {$kind in {pfet nfet cap_mim_m3_1}} {
            continue
        }
        set units [lindex $sizes 1]
        set upper [string toupper $name]
        lassign $nets top bottom
        if {$units == 1} {
            lappend map @${upper}_INST@ $name @${upper}_TOP@ $top @${upper}_BOTTOM@ $bottom
            continue
        }
        set inner {}
        for {set i 1} {$i < $units} {incr i} {
            lappend inner ${name}_$i
        }
        lappend map @${upper}_INST@ "$name\[[expr {$units - 1}]:0\]" \
            @${upper}_TOP@ [join [concat [list $top] $inner] ,] \
            @${upper}_BOTTOM@ [join [concat $inner [list $bottom]] ,]
    }
    return $map
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

namespace eval mimga::gm {
    variable row_gap     2.5
    variable channel_gap 2.5
    variable trunk_p     1.8
    variable trunk_w     1.2
    variable bridge_p    0.8
    variable ring_gap    1.5
}

# Cells of the three columns, each top to bottom. The input pair and its
# legs sit in the centre column with the gate resistors, the tail and the
# weak loads; the core and start-up sit on the left, the tail filter and
# replica on the right. A cell is {name generator params ports}, ports
# mapping each port to {net sides}. A centre cell leads a track to the
# inner channel on its left (L), its right (R) or both (LR); a side cell
# leads every track to the outer channel on its own side.
proc mimga::gm::columns {params} {
    set fw [dict get $params finger_w]
    set res_w [dict get $params res_w]
    set f_in [dict get $params fingers_in]
    set f_b [mimga::gm::scaled $params [dict get $params fingers_bias] [dict get $params l_core]]
    set f_k [mimga::gm::scaled $params [expr {[dict get $params k_bias] * [dict get $params fingers_bias]}] \
        [dict get $params l_core]]
    set f_t [mimga::gm::scaled $params [expr {2 * $f_in}] [dict get $params l_tail]]
    set f_r [dict get $params fingers_replica]
    set f_rt [mimga::gm::scaled $params $f_r [dict get $params l_tail]]
    set ratio [expr {$f_in / $f_r}]
    set res [list legs 1 pattern mirror connect series dummies 1 body VSS tie VSS kind high w $res_w]
    set xhigh [list kind xhigh w 0.35 units 1 connect series dummies 1 body VSS tie VSS]
    set pfet [list type pfet w $fw dummies 1]
    set nfet [list type nfet w [mimga::snap [expr {[dict get $params nfet_w] / [dict get $params nfet_fingers]}]] \
        l [dict get $params nfet_l] fingers [dict get $params nfet_fingers] dummies 1]
    foreach name {su_pull su_sense su_kick} {
        set $name [list type [expr {$name eq "su_pull" ? "pfet" : "nfet"}] \
            w [dict get $params ${name}_w] l [dict get $params ${name}_l] \
            fingers [dict get $params ${name}_fingers] dummies 1]
    }
    if {$f_k % 4 != 0} {
        error "gm_stage: the core source's $f_k fingers do not split into two even rows"
    }

    # centre: tail, legs, pair, weak loads, gate resistors and the
    # cross-coupled neutralization capacitors
    set centre {}
    lappend centre [list tail mos_row [dict merge $pfet [list l [dict get $params l_tail] fingers $f_t]] \
        {g {vbt R} s {VDD LR}}]
    lappend centre [list legs res_array \
        [dict merge $res [list l [dict get $params rs_l] units [dict get $params rs_units] legs 2]] \
        {VSS {VSS LR}}]
    lappend centre [list pair pfet_pair \
        [list w $fw l [dict get $params l_in] fingers $f_in dummies 1 mode split] \
        {ga {inp L} gb {inn R} da {outp L} db {outn R}}]
    lappend centre [list loads res_array [list w 0.35 l [dict get $params weak_load_l] \
        units [dict get $params weak_load_units] legs 2 pattern mirror connect series dummies 1 \
        body VSS tie VSS kind high] \
        {a2 {VSS L} b2 {VSS R} VSS {VSS LR}}]
    lappend centre [list gate_r res_array [dict merge $xhigh \
        [list l [dict get $params gate_r_l] legs 2 pattern alternate]] \
        {a1 {vg L} b1 {vg R} a2 {inp L} b2 {inn R} VSS {VSS LR}}]
    lappend centre [list neutral mim_pair \
        [list w [dict get $params neutral_w] l [dict get $params neutral_l]] \
        {t1 {outn R} b1 {inp L} t2 {outp L} b2 {inn R}}]

    # left: constant-gm core, its resistor and start-up. The diode sits
    # between the two halves of the source device, on their centroid.
    set core [dict merge $pfet [list l [dict get $params l_core]]]
    set left {}
    set source [list mos_row [dict merge $core [list fingers [expr {$f_k / 2}]]] {g {vbp L} d {nb L}}]
    lappend left [list core_source_a {*}$source]
    lappend left [list core_diode mos_row [dict merge $core [list fingers $f_b]] \
        {g {vbp L} d {vbp L} s {VDD L}}]
    lappend left [list core_source_b {*}$source]
    lappend left [list core_r res_array [dict merge $res [list l [dict get $params rb_l] \
        units [dict get $params rb_units]]] {a1 {VDD L} VSS {VSS L}}]
    lappend left [list mirror_diode mos_row $nfet {g {nb L} d {nb L} s {VSS L}}]
    lappend left [list mirror_out mos_row $nfet {g {nb L} d {vbp L} s {VSS L}}]
    lappend left [list su_pull mos_row $su_pull {g {VSS L} d {su L} s {VDD L}}]
    lappend left [list su_sense mos_row $su_sense {g {nb L} d {su L} s {VSS L}}]
    lappend left [list su_kick mos_row $su_kick {g {su L} d {vbp L} s {VSS L}}]

    # right: tail filter, replica and its pull-down
    set right {}
    lappend right [list filter_r res_array [dict merge $xhigh [list l [dict get $params filter_l] legs 1]] \
        {a1 {vbp R} a2 {vbt R} VSS {VSS R}}]
    lappend right [list filter_c mos_row [list type pfet \
        w [mimga::snap [expr {[dict get $params filter_cap_w] / [dict get $params filter_cap_fingers]}]] \
        l [dict get $params filter_cap_l] fingers [dict get $params filter_cap_fingers] dummies 0] \
        {g {vbt R} d {VDD R} s {VDD R}}]
    lappend right [list replica_tail mos_row [dict merge $pfet [list l [dict get $params l_tail] fingers $f_rt]] \
        {g {vbt R} s {VDD R}}]
    lappend right [list replica_leg res_array [dict merge $res [list l [dict get $params rs_l] \
        units [expr {$ratio * [dict get $params rs_units]}]]] {VSS {VSS R}}]
    lappend right [list replica mos_row [dict merge $pfet [list l [dict get $params l_in] fingers $f_r]] \
        {g {vg R} d {vg R}}]
    lappend right [list pull res_array [dict merge $res [list l [dict get $params pull_l] \
        units [dict get $params pull_units]]] {a1 {vg R} a2 {VSS R} VSS {VSS R}}]

    # met4 straps between neighbours, at fractions of the narrowest one's
    # half width: {net fractions {cell port} ...}
    set straps {
        {tail   {-0.9 -0.1 0.1 0.9} {tail d} {legs a1} {legs b1}}
        {sa     {-0.55 0.35}        {legs a2} {pair sa}}
        {sb     {0.55 -0.35}        {legs b2} {pair sb}}
        {outp   {-0.5}              {pair da} {loads a1}}
        {outn   {0.5}               {pair db} {loads b1}}
        {xs     {-0.5 0.5}          {core_source_a s} {core_source_b s} {core_r a2}}
        {rtail  {-0.7 0.7}          {replica_tail d} {replica_leg a1}}
        {rs     {0.0}               {replica_leg a2} {replica s}}
    }
    dict create L $left C $centre R $right straps $straps
}

# Trunk order of each channel, nearest the centre first. The inner
# channels carry mirrored nets at mirrored places.
proc mimga::gm::channels {} {
    return {
        IL {inp VSS outp VDD vg}
        IR {inn VSS outn VDD vg vbt}
        OL {vbp nb su VDD VSS}
        OR {vbt vbp vg VDD VSS}
    }
}

# ---------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------

# Draws one placed cell as its own Magic cell and returns
# {bbox {x1 y1 x2 y2} ports {name {layer x1 y1 x2 y2} ...}} in its own um
proc mimga::gm::make_cell {name generator params} {
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    cellname create $name
    load $name
    tech unlock *
    mimga::${generator}_draw [mimga::${generator}_check $params]
    set ports {}
    foreach entry $mimga::port_log {
        dict set ports [lindex $entry 0] [lrange $entry 1 end]
    }
    select top cell
    set scale [cif scale out]
    set bbox [lmap value [box values] {expr {$value * $scale}}]
    select clear
    save $name
    dict create bbox $bbox ports $ports
}

# Stack of vias from layer up to met4 at (x, y), each via a row of cuts
# span um long in x
proc mimga::gm::stack {layer x y {span 0.0}} {
    set from [lsearch {m1 m2 m3} $layer]
    if {$from < 0} {
        error "gm_stage: no via stack from $layer"
    }
    set h [expr {$span / 2.0}]
    if {$from == 0} {
        mimga::paint via1 [expr {$x - $h - 0.13}] [expr {$y - 0.13}] [expr {$x + $h + 0.13}] [expr {$y + 0.13}]
        foreach metal {m1 m2} {
            mimga::paint $metal [expr {$x - $h - 0.16}] [expr {$y - 0.13}] [expr {$x + $h + 0.16}] [expr {$y + 0.13}]
        }
    }
    if {$from <= 1} {
        mimga::paint via2 [expr {$x - $h - 0.14}] [expr {$y - 0.14}] [expr {$x + $h + 0.14}] [expr {$y + 0.14}]
        mimga::paint m2 [expr {$x - $h - 0.185}] [expr {$y - 0.185}] [expr {$x + $h + 0.185}] [expr {$y + 0.185}]

        # met3 pad to reach the minimum area of 0.24 um2
        mimga::paint m3 [expr {$x - $h - 0.25}] [expr {$y - 0.25}] [expr {$x + $h + 0.25}] [expr {$y + 0.25}]
    }
    mimga::paint via3 [expr {$x - $h - 0.16}] [expr {$y - 0.16}] [expr {$x + $h + 0.16}] [expr {$y + 0.16}]
    mimga::paint m3 [expr {$x - $h - 0.19}] [expr {$y - 0.16}] [expr {$x + $h + 0.19}] [expr {$y + 0.16}]
    mimga::paint m4 [expr {$x - $h - 0.17}] [expr {$y - 0.17}] [expr {$x + $h + 0.17}] [expr {$y + 0.17}]
}

# Places a column of cells with its top at y = 0, each cell centred on
# x = edge (align C), or with its right (R) or left (L) edge at x = edge
proc mimga::gm::place_column {top cells made align edge} {
    variable row_gap
    set y 0.0
    set placed {}
    foreach cell $cells {
        set name [lindex $cell 0]
        lassign [dict get $made $name bbox] x1 y1 x2 y2
        switch -- $align {
            C { set dx [expr {$edge - ($x1 + $x2) / 2.0}] }
            R { set dx [expr {$edge - $x2}] }
            L { set dx [expr {$edge - $x1}] }
        }
        set dx [mimga::snap $dx]
        set dy [mimga::snap [expr {$y - $y2}]]
        mimga::set_box $dx $dy $dx $dy
        getcell ${top}_$name child 0 0
        dict set placed $name [list $dx $dy [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
        set y [expr {$y - ($y2 - $y1) - $row_gap}]
    }
    dict set placed bottom [expr {$y + $row_gap}]
    return $placed
}

# Fails where a strap box comes nearer another net's strap than 0.6 um, or
# nearer one of its own net than the 0.3 um metal4 spacing without touching
proc mimga::gm::strap_clash {net box drawn} {
    lassign $box x1 y1 x2 y2
    foreach {other other_box} $drawn {
        lassign $other_box ox1 oy1 ox2 oy2
        set gap [expr {max($ox1 - $x2, $x1 - $ox2, $oy1 - $y2, $y1 - $oy2)}]
        if {($other ne $net && $gap < 0.6) || ($other eq $net && $gap > 0 && $gap < 0.3)} {
            error "gm_stage: the straps of $net and $other come too close"
        }
    }
}

proc mimga::gm_stage_draw {params} {
    variable gm::row_gap
    variable gm::channel_gap
    variable gm::trunk_p
    variable gm::trunk_w
    variable gm::bridge_p
    variable gm::ring_gap
    set top [cellname list self]
    set columns [mimga::gm::columns $params]
    set channels [mimga::gm::channels]
    set above {vbt}

    # every cell drawn once as its own Magic cell
    set made {}
    foreach column {L C R} {
        foreach cell [dict get $columns $column] {
            lassign $cell name generator values
            dict set made $name [mimga::gm::make_cell ${top}_$name $generator $values]
        }
    }
    load $top
    tech unlock *

    # centre column on x = 0, inner channels, side columns, outer channels
    set placed [mimga::gm::place_column $top [dict get $columns C] $made C 0]
    set half 0.0
    foreach cell [dict get $columns C] {
        lassign [dict get $placed [lindex $cell 0]] dx dy x1 x2
        set half [expr {max($half, -$x1, $x2)}]
    }
    set trunk_x {}
    set inner [expr {$half + $channel_gap}]
    foreach {channel sign} {IL -1 IR 1} {
        set index 0
        foreach net [dict get $channels $channel] {
            dict set trunk_x $channel $net [mimga::snap [expr {$sign * ($inner + $index * $trunk_p)}]]
            incr index
        }
    }
    set wide [expr {max([llength [dict get $channels IL]], [llength [dict get $channels IR]])}]
    set side_edge [expr {$inner + ($wide - 1) * $trunk_p + $channel_gap}]
    set sides {}
    foreach {column channel sign} {L OL -1 R OR 1} {
        set outer_edge 0.0

        # cells centred in their column, so that the core's rows share one
        # centre line
        set width 0.0
        foreach cell [dict get $columns $column] {
            lassign [dict get $made [lindex $cell 0] bbox] x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1)}]
        }
        set column_placed [mimga::gm::place_column $top [dict get $columns $column] $made \
            C [expr {$sign * ($side_edge + $width / 2.0)}]]
        foreach cell [dict get $columns $column] {
            lassign [dict get $column_placed [lindex $cell 0]] dx dy x1 x2
            set outer_edge [expr {max($outer_edge, $sign < 0 ? -$x1 : $x2)}]
        }
        set placed [dict merge $placed [dict remove $column_placed bottom]]
        dict set sides $column bottom [dict get $column_placed bottom]
        set index 0
        foreach net [dict get $channels $channel] {
            dict set trunk_x $channel $net \
                [mimga::snap [expr {$sign * ($outer_edge + $channel_gap + $index * $trunk_p)}]]
            incr index
        }
        dict set sides $column reach [expr {$outer_edge + $channel_gap + [llength [dict get $channels $channel]] * $trunk_p}]
    }
    set bottom [expr {min([dict get $placed bottom], [dict get $sides L bottom], [dict get $sides R bottom])}]

    # leads from each track to its channel, and the via stacks there
    set points {}
    set joined {}
    set span [expr {$trunk_w - 0.4}]
    foreach column {L C R} {
        foreach cell [dict get $columns $column] {
            lassign $cell name generator values connections
            lassign [dict get $placed $name] dx dy
            dict for {port use} $connections {
                lassign $use net sides_used
                if {![dict exists $made $name ports $port]} {
                    error "gm_stage: $name has no port $port"
                }
                lassign [dict get $made $name ports $port] layer x1 y1 x2 y2
                set yc [expr {($y1 + $y2) / 2.0 + $dy}]
                set width [expr {($y2 - $y1) / 2.0}]
                set from [expr {$x1 + $dx}]
                foreach side [split $sides_used ""] {
                    set channel [expr {$column eq "C" ? "I$side" : "O$side"}]
                    if {![dict exists $trunk_x $channel $net]} {
                        error "gm_stage: net $net has no trunk in channel $channel"
                    }
                    set tx [dict get $trunk_x $channel $net]
                    if {$side eq "L"} {
                        mimga::paint $layer [expr {$tx - $trunk_w / 2}] [expr {$yc - $width}] \
                            [expr {$from + 0.4}] [expr {$yc + $width}]
                    } else {
                        mimga::paint $layer $from [expr {$yc - $width}] \
                            [expr {$tx + $trunk_w / 2}] [expr {$yc + $width}]
                    }
                    mimga::gm::stack $layer $tx $yc $span
                    dict lappend points $channel/$net $yc
                }
                if {$sides_used eq "LR"} {
                    dict set joined $net 1
                }
            }
        }
    }

    # straps between neighbouring cells; two nets' straps must keep the
    # met4 spacing, which a change of fractions could break
    set drawn {}
    foreach strap [dict get $columns straps] {
        set net [lindex $strap 0]
        set ends [lrange $strap 2 end]
        set narrow ""
        foreach end $ends {
            lassign $end name port
            lassign [dict get $placed $name] dx dy x1 x2
            if {$narrow eq "" || $x2 - $x1 < [lindex $narrow 1] - [lindex $narrow 0]} {
                set narrow [list $x1 $x2]
            }
        }
        set centre [expr {([lindex $narrow 0] + [lindex $narrow 1]) / 2.0}]
        set half_width [expr {([lindex $narrow 1] - [lindex $narrow 0]) / 2.0}]
        foreach fraction [lindex $strap 1] {
            set x [mimga::snap [expr {$centre + $fraction * $half_width}]]
            set ys {}
            foreach end $ends {
                lassign $end name port
                if {![dict exists $made $name ports $port]} {
                    error "gm_stage: $name has no port $port"
                }
                lassign [dict get $placed $name] dx dy
                lassign [dict get $made $name ports $port] layer px1 py1 px2 py2
                set yc [expr {($py1 + $py2) / 2.0 + $dy}]
                mimga::gm::stack $layer $x $yc $span
                lappend ys $yc
            }
            set box [list [expr {$x - $trunk_w / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$x + $trunk_w / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
            mimga::gm::strap_clash $net $box $drawn
            lappend drawn $net $box
            mimga::paint m4 {*}$box
        }
    }

    # bridges below the columns join the trunks of a net in several
    # channels. The tail gate's bridge runs above them, between the top
    # cells that it serves, because every femtofarad from vbt to a net
    # other than VDD turns supply ripple into tail current. It crosses no
    # trunk only while vbt is the outermost trunk of IR and the innermost
    # of OR.
    set y [expr {$bottom - $row_gap}]
    set nets [lsort -unique [concat {*}[dict values $channels]]]
    foreach net $nets {
        set used {}
        foreach channel {OL IL IR OR} {
            if {[dict exists $points $channel/$net]} {
                lappend used $channel
            }
        }
        if {[dict exists $joined $net] && [llength [dict get $points IR/$net]] > 1} {
            set used [lsearch -all -inline -not -exact $used IR]
        }
        if {[llength $used] < 2} {
            continue
        }
        set bridge_y [expr {$net in $above ? $row_gap / 2.0 - 0.5 : $y}]
        set xs {}
        foreach channel $used {
            set tx [dict get $trunk_x $channel $net]
            mimga::gm::stack m3 $tx $bridge_y $span
            dict lappend points $channel/$net $bridge_y
            lappend xs $tx
        }
        mimga::paint m3 [expr {[tcl::mathfunc::min {*}$xs] - $trunk_w / 2}] [expr {$bridge_y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $trunk_w / 2}] [expr {$bridge_y + 0.2}]
        if {$net ni $above} {
            set y [expr {$y - $bridge_p}]
        }
    }
    set lowest [expr {$y + $bridge_p - 0.2}]

    # outer p-tap ring on VSS, tied to every VSS trunk
    set reach [expr {max([dict get $sides L reach], [dict get $sides R reach]) + $ring_gap}]
    set outer [mimga::tap_ring p -$reach [expr {$lowest - $ring_gap}] $reach $ring_gap 0.41]
    set ring_y [expr {[lindex $outer 1] + 0.205}]
    foreach channel {OL IL IR OR} {
        if {[dict exists $points $channel/VSS]} {
            mimga::gm::stack m1 [dict get $trunk_x $channel VSS] $ring_y $span
            dict lappend points $channel/VSS $ring_y
        }
    }

    # port trunks run up to the top edge, where they are labelled
    set ports {VDD IL VSS IL inp IL inn IR outp IL outn IR}
    foreach {port channel} $ports {
        dict lappend points $channel/$port 0.0
    }

    # met4 trunks, at least 0.6 um long for the minimum area
    dict for {key ys} $points {
        lassign [split $key /] channel net
        set tx [dict get $trunk_x $channel $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $low + 0.6)}]
        mimga::paint m4 [expr {$tx - $trunk_w / 2}] $low [expr {$tx + $trunk_w / 2}] $high
        if {[llength $ys] < 2} {
            error "gm_stage: the trunk of $net in channel $channel leads nowhere"
        }
    }

    mimga::reset_ports
    foreach {port channel} $ports {
        set tx [dict get $trunk_x $channel $port]
        set yt [tcl::mathfunc::max {*}[dict get $points $channel/$port]]
        mimga::port $port m4 [expr {$tx - $trunk_w / 2}] [expr {$yt - 0.2}] \
            [expr {$tx + $trunk_w / 2}] [expr {$yt + 0.2}]
    }
}
