# ---------------------------------------------------------------------------
# stage.tcl      Gm stage netlist and sizing benches
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# A pfet of the given fingers at length l_in, or of fingers scaled by
# length / l_in at that length, which keeps its W/L
proc mimga::sizing::pfet {name d g s b fingers design {length ""}} {
    set w [dict get $design finger_w]
    if {$length eq ""} {
        set length [dict get $design l_in]
    }
    set fingers [expr {int(round($fingers * $length / [dict get $design l_in]))}]
    format "%s %s %s %s %s sky130_fd_pr__pfet_01v8 w=%.3f l=%.3f nf=%d" \
        $name $d $g $s $b [expr {$w * $fingers}] $length $fingers
}

# Series chain of equal res_high_po units between a and b, one instance a
# unit, so that every unit keeps its own two heads as in the layout
proc mimga::sizing::chain {name a b units l w} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set lines {}
    set from $a
    for {set i 1} {$i <= $units} {incr i} {
        set to [expr {$i == $units ? $b : "${name}_$i"}]
        lappend lines [format "x%s_%d %s %s VSS %s l=%.3f" $name $i $from $to $model $l]
        set from $to
    }
    join $lines \n
}

# The Gm stage with its constant-gm bias, replica gate bias and outputs of
# form L (loads carry the DC current) or C (weak loads only)
proc mimga::sizing::stage_netlist {design form} {
    set f_in [dict get $design fingers_in]
    set f_b [dict get $design fingers_bias]
    set k [dict get $design k_bias]
    set f_r [dict get $design fingers_replica]
    set res_w [dict get $design res_w]
    set lines [list ".subckt gm_core VDD VSS inp inn outp outn"]

    # constant-gm core, bodies on sources
    lappend lines [mimga::sizing::pfet xb1 vbp vbp VDD VDD $f_b $design [dict get $design l_core]]
    lappend lines [mimga::sizing::pfet xb2 nb vbp xs xs [expr {$k * $f_b}] $design [dict get $design l_core]]
    lappend lines [mimga::sizing::chain rb VDD xs [dict get $design rb_units] [dict get $design rb_l] $res_w]
    lappend lines [format "xn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=%.3f l=%.3f nf=%d" \
        [dict get $design nfet_w] [dict get $design nfet_l] [dict get $design nfet_fingers]]
    lappend lines [format "xn2 vbp nb VSS VSS sky130_fd_pr__nfet_01v8 w=%.3f l=%.3f nf=%d" \
        [dict get $design nfet_w] [dict get $design nfet_l] [dict get $design nfet_fingers]]

    # tail gate filter to VDD
    lappend lines [format "xrf vbp vbt VSS sky130_fd_pr__res_xhigh_po_0p35 l=%.3f" [dict get $design filter_l]]
    lappend lines [format "xcf VDD vbt VDD VDD sky130_fd_pr__pfet_01v8 w=%.3f l=%.3f nf=1" \
        [dict get $design filter_cap_w] [dict get $design filter_cap_l]]

    # tail, legs and input pair
    lappend lines [mimga::sizing::pfet xt tail vbt VDD VDD [expr {2 * $f_in}] $design [dict get $design l_tail]]
    lappend lines [mimga::sizing::chain rsa tail sa [dict get $design rs_units] [dict get $design rs_l] $res_w]
    lappend lines [mimga::sizing::chain rsb tail sb [dict get $design rs_units] [dict get $design rs_l] $res_w]
    lappend lines [mimga::sizing::pfet xma outp inp sa sa $f_in $design]
    lappend lines [mimga::sizing::pfet xmb outn inn sb sb $f_in $design]

    # replica of one half, diode connected and pulled down to VSS
    set ratio [expr {$f_in / $f_r}]
    lappend lines [mimga::sizing::pfet xrt rtail vbt VDD VDD $f_r $design [dict get $design l_tail]]
    lappend lines [mimga::sizing::chain rr rtail rs [expr {$ratio * [dict get $design rs_units]}] \
        [dict get $design rs_l] $res_w]
    lappend lines [mimga::sizing::pfet xrm vg vg rs rs $f_r $design]
    lappend lines [mimga::sizing::chain rp vg VSS [dict get $design pull_units] [dict get $design pull_l] $res_w]

    # gate bias resistors
    foreach gate {inp inn} {
        lappend lines [format "xrg_%s vg %s VSS sky130_fd_pr__res_xhigh_po_0p35 l=%.3f" \
            $gate $gate [dict get $design gate_r_l]]
    }

    # output loads
    foreach out {outp outn} {
        if {$form eq "L"} {
            lappend lines [mimga::sizing::chain rl_$out $out VSS [dict get $design load_units] \
                [dict get $design load_l] $res_w]
        } else {
            lappend lines [mimga::sizing::chain rw_$out $out VSS [dict get $design weak_load_units] \
                [dict get $design weak_load_l] 0.35]
        }
    }
    lappend lines ".ends gm_core"
    join $lines \n
}

# Devices whose Vsd - Vdsat the benches report
proc mimga::sizing::stage_devices {} {
    return {xb1 xb2 xn1 xn2 xt xma xmb xrt xrm}
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Operating point, Gm at 10 MHz, band edge, noise of iop - ion at 100 MHz,
# supply current and the tail ripple at 20 MHz, in one run per corner.
# Outputs sit on ideal sources at vout_cm behind 0 V probes; form L reaches
# them through ideal coupling capacitors.
proc mimga::sizing::stage_bench {design form vout_cm} {
    set lines [list [mimga::sizing::stage_netlist $design $form]]
    lappend lines "vdd VDD 0 {vdd} ac 0"
    lappend lines "vss VSS 0 0"
    lappend lines "xdut VDD VSS inp inn outp outn gm_core"
    lappend lines "cinp inp sp 1"
    lappend lines "cinn inn sn 1"
    lappend lines "vsp sp 0 0 ac 0.5"
    lappend lines "esn sn 0 sp 0 -1"
    if {$form eq "L"} {
        lappend lines "ccp outp cp 1" "ccn outn cn 1"
        lappend lines "vpp cp cm 0" "vpn cn cm 0"
    } else {
        lappend lines "vpp outp cm 0" "vpn outn cm 0"
    }
    lappend lines "vcm cm 0 $vout_cm"
    lappend lines "bdiff nd 0 v = i(vpp) - i(vpn)"
    lappend lines ".nodeset v(xdut.vbp)=[dict get $design vbp_guess] v(xdut.vbt)=[dict get $design vbp_guess]"

    set saves {}
    set margins {}
    foreach device [mimga::sizing::stage_devices] {
        set model [expr {[string match xn* $device] ? "nfet" : "pfet"}]
        set at "@m.xdut.$device.msky130_fd_pr__${model}_01v8"
        lappend saves "$at\[vds\]" "$at\[vdsat\]"
        lappend margins "let margin_$device = abs($at\[vds\]) - abs($at\[vdsat\])" \
            "print margin_$device"
    }
    set input "@m.xdut.xma.msky130_fd_pr__pfet_01v8"
    lappend saves "$input\[id\]" "$input\[gm\]" "$input\[gds\]"
    lappend lines ".control" "save all [join $saves]" "op"
    lappend lines "let id_in = abs($input\[id\])" "let gm_in = $input\[gm\]" \
        "let gds_in = $input\[gds\]" "print id_in gm_in gds_in"
    lappend lines {*}$margins
    lappend lines "let v_gate = v(xdut.vg)" "let v_tail = v(xdut.tail)" \
        "let v_source = v(xdut.sa)" "let v_out = v(outp)" "let idd_ma = -1000 * i(vdd)" \
        "print v_gate v_tail v_source v_out idd_ma"

    # Gm and band edge
    lappend lines "ac dec 40 1e6 20e9" \
        "let gm = abs(i(vpp) - i(vpn))" \
        "meas ac gm10 find gm at=10e6" \
        "let gm_ms = gm10 * 1000" "print gm_ms" \
        "let gmp = abs(i(vpp))" "let gmn = abs(i(vpn))" \
        "meas ac gmp10 find gmp at=10e6" "meas ac gmn10 find gmn at=10e6" \
        "let gm_split = (gmp10 - gmn10) / (gmp10 + gmn10) * 2" "print gm_split" \
        "let band = abs(20 * log10(gm / gm10)) - 3" \
        "let edge = 20000" "let k = 0" \
        "while k < length(band)" \
        "if band\[k\] > 0 and frequency\[k\] > 10e6" \
        "let edge = real(frequency\[k\]) / 1e6" "break" "end" \
        "let k = k + 1" "end" \
        "let bw_mhz = edge" "print bw_mhz"

    # tail ripple per volt on VDD at 20 MHz, no input signal
    lappend lines "alter vsp ac = 0" "alter vdd ac = 1" \
        "ac lin 1 20e6 20e6" \
        "let tail_ripple = abs(i(vpp) + i(vpn))" "print tail_ripple" \
        "alter vdd ac = 0" "alter vsp ac = 0.5"

    # noise of iop - ion
    lappend lines "noise v(nd) vsp lin 1 100e6 100e6" \
        "let in_pa = onoise_spectrum * 1e12" "print in_pa"
    lappend lines ".endc"
    join $lines \n
}

# Runs the bench at one corner and returns its figures
proc mimga::sizing::stage_run {folder corner design form vout_cm} {
    set figures [mimga::sizing::spice_run $folder stage_$form $corner \
        [mimga::sizing::stage_bench $design $form $vout_cm]]
    set keys {gm_ms gm_split bw_mhz idd_ma in_pa tail_ripple v_gate v_tail v_source v_out id_in gm_in gds_in}
    foreach device [mimga::sizing::stage_devices] {
        lappend keys margin_$device
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "stage: the $form bench printed no $key at $folder"
        }
    }
    return $figures
}

# One half alone: its leg from the tail node, which a differential signal
# leaves at AC ground, body on its own source, drain on an ideal source at
# vout_cm. Tail and gate sit at their levels in the whole stage. Gives Gm
# at 10 MHz and the noise of its drain current at 100 MHz, from which
# c = S / (4kT Gm).
proc mimga::sizing::half_bench {design v_tail v_gate vout_cm} {
    set lines {}
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0"
    lappend lines "vtail tail 0 $v_tail"
    lappend lines [mimga::sizing::chain rs tail s [dict get $design rs_units] \
        [dict get $design rs_l] [dict get $design res_w]]
    lappend lines [mimga::sizing::pfet xm out g s s [dict get $design fingers_in] $design]
    lappend lines "vg g 0 $v_gate ac 1" "vp out cm 0" "vcm cm 0 $vout_cm"
    lappend lines "bout nd 0 v = i(vp)"
    set input "@m.xm.msky130_fd_pr__pfet_01v8"
    lappend lines ".control" "save all $input\[id\]" "op" \
        "let id_half = abs($input\[id\])" "print id_half" \
        "ac lin 1 10e6 10e6" "let gm_half = abs(i(vp))" "print gm_half" \
        "noise v(nd) vg lin 1 100e6 100e6" "let in_half = onoise_spectrum" "print in_half" \
        ".endc"
    join $lines \n
}

proc mimga::sizing::half_run {folder corner design v_tail v_gate vout_cm} {
    set figures [mimga::sizing::spice_run $folder half $corner \
        [mimga::sizing::half_bench $design $v_tail $v_gate $vout_cm]]
    foreach key {id_half gm_half in_half} {
        if {![dict exists $figures $key]} {
            error "stage: the half bench printed no $key at $folder"
        }
    }
    return $figures
}
