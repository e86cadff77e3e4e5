# ---------------------------------------------------------------------------
# stage.tcl      Gm stage netlist, sizing benches and deck comparison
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

    # start-up: su stays high until nb rises, and pulls vbp down meanwhile
    foreach {name nets model} {
        su_pull  {su VSS VDD VDD} pfet
        su_sense {su nb VSS VSS}  nfet
        su_kick  {vbp su VSS VSS} nfet
    } {
        set fingers [dict get $design ${name}_fingers]
        lappend lines [format "x%s %s sky130_fd_pr__%s_01v8 w=%.3f l=%.3f nf=%d" $name [join $nets] \
            $model [expr {[dict get $design ${name}_w] * $fingers}] [dict get $design ${name}_l] $fingers]
    }

    # tail gate filter to VDD
    lappend lines [format "xrf vbp vbt VSS sky130_fd_pr__res_xhigh_po_0p35 l=%.3f" [dict get $design filter_l]]
    lappend lines [format "xcf VDD vbt VDD VDD sky130_fd_pr__pfet_01v8 w=%.3f l=%.3f nf=%d" \
        [dict get $design filter_cap_w] [dict get $design filter_cap_l] [dict get $design filter_cap_fingers]]

    # tail, legs and input pair
    lappend lines [mimga::sizing::pfet xt tail vbt VDD VDD [expr {2 * $f_in}] $design [dict get $design l_tail]]
    lappend lines [mimga::sizing::chain rsa tail sa [dict get $design rs_units] [dict get $design rs_l] $res_w]
    lappend lines [mimga::sizing::chain rsb tail sb [dict get $design rs_units] [dict get $design rs_l] $res_w]
    lappend lines [mimga::sizing::pfet xma outp inp sa sa $f_in $design]
    lappend lines [mimga::sizing::pfet xmb outn inn sb sb $f_in $design]

    # neutralization, each top plate on the opposite output
    foreach {name top bottom} {xcn_p outn inp xcn_n outp inn} {
        lappend lines [format "%s %s %s sky130_fd_pr__cap_mim_m3_1 w=%.3f l=%.3f" $name $top $bottom \
            [dict get $design neutral_w] [dict get $design neutral_l]]
    }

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

# Control lines that print figure name, the band edge in MHz of a real
# vector of the last ac sweep: the first frequency above 10 MHz where the
# vector has moved 3 dB from its 10 MHz value, up or down, interpolated on
# log frequency, or the end of the sweep where it never does. A rise is an
# edge too, because feedthrough into the virtual-ground outputs makes |Gm|
# rise. The frequency vector is complex after an ac run, and ngspice never
# takes a comparison of it as true, so only its real part is compared.
proc mimga::sizing::band_lines {vector name} {
    set reference ${name}_ref
    set deviation ${name}_dev
    set log ${name}_log
    set end ${name}_end
    set below_log ${name}_below_log
    set below_dev ${name}_below_dev
    list \
        "meas ac $reference find $vector at=10e6" \
        "let $deviation = abs(20 * log10($vector / $reference))" \
        "let $log = log10(real(frequency))" \
        "let $end = length($deviation) - 1" \
        "let $name = real(frequency\[$end\]) / 1e6" \
        "let $below_log = 7" "let $below_dev = 0" "let k = 0" \
        "while k <= $end" \
        "if $log\[k\] > 7" \
        "if $deviation\[k\] >= 3" \
        "let ${name}_at = $below_log + (3 - $below_dev) / ($deviation\[k\] - $below_dev)\
            * ($log\[k\] - $below_log)" \
        "let $name = 10 ^ (${name}_at - 6)" \
        "break" \
        "end" \
        "let $below_log = $log\[k\]" "let $below_dev = $deviation\[k\]" \
        "end" \
        "let k = k + 1" \
        "end" \
        "print $name"
}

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
    set kick "@m.xdut.xsu_kick.msky130_fd_pr__nfet_01v8\[id\]"
    set core "@m.xdut.xb1.msky130_fd_pr__pfet_01v8\[id\]"
    lappend saves "$input\[id\]" "$input\[gm\]" "$input\[gds\]" $kick $core
    lappend lines ".control" "save all [join $saves]" "op"
    lappend lines "let id_in = abs($input\[id\])" "let gm_in = $input\[gm\]" \
        "let gds_in = $input\[gds\]" "print id_in gm_in gds_in"
    lappend lines "let v_su = v(xdut.su)" "let id_kick = abs($kick)" "let id_core = abs($core)" \
        "print v_su id_kick id_core"
    lappend lines {*}$margins
    lappend lines "let v_gate = v(xdut.vg)" "let v_tail = v(xdut.tail)" \
        "let v_source = v(xdut.sa)" "let v_out = v(outp)" "let idd_ma = -1000 * i(vdd)" \
        "print v_gate v_tail v_source v_out idd_ma"

    # Gm and band edge
    lappend lines "ac dec 40 1e6 20e9" \
        "let gm = abs(i(vpp) - i(vpn))" \
        "meas ac gm10 find gm at=10e6" \
        "let gm_ms = gm10 * 1000" "print gm_ms" \
    lappend lines {*}[mimga::sizing::band_lines gm bw_mhz]

    # tail ripple per volt on VDD at 20 MHz, no input signal, and its split
    # between the halves, 2 (i_p - i_n) / (i_p + i_n). A differential drive
    # cannot show that split: the tail holds iop + ion near zero, so the two
    # halves carry nearly equal currents whatever their mismatch.
    lappend lines "alter vsp ac = 0" "alter vdd ac = 1" \
        "ac lin 1 20e6 20e6" \
        "let tail_ripple = abs(i(vpp) + i(vpn))" "print tail_ripple" \
        "let ripple_split = 2 * real((i(vpp) - i(vpn)) / (i(vpp) + i(vpn)))" "print ripple_split" \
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
    set keys {gm_ms ripple_split bw_mhz idd_ma in_pa tail_ripple v_gate v_tail v_source v_out id_in gm_in gds_in
        v_su id_kick id_core}
    foreach device [mimga::sizing::stage_devices] {
        lappend keys margin_$device
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "stage: the $form bench printed no $key at $folder"
        }
    }
    mimga::sizing::startup_idle $figures $folder
    return $figures
}

# The start-up must let go once the core runs: su below 0.1 V and the kick
# device under 0.1 % of the current of xb1
proc mimga::sizing::startup_idle {figures where} {
    foreach key {v_su id_kick id_core} {
        if {![dict exists $figures $key] || ![mimga::sizing::finite [dict get $figures $key]]} {
            error "stage: no figure $key for the start-up at $where"
        }
    }
    set v_su [dict get $figures v_su]
    set core [dict get $figures id_core]
    if {$v_su >= 0.1} {
        error "stage: su sits at [format %.4f $v_su] V in operation, not below 0.1 V, at $where"
    }
    if {$core <= 0} {
        error "stage: the bias core carries no current at $where"
    }
    set share [expr {[dict get $figures id_kick] / $core}]
    if {$share >= 1e-3} {
        error "stage: xsu_kick carries [format %.2g $share] of the current of xb1 in operation,\
            not below 1e-3, at $where"
    }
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

# ---------------------------------------------------------------------------
# Deck comparison
# ---------------------------------------------------------------------------

# Reads a netlist file into the form of deck_devices
proc mimga::sizing::deck_read {path} {
    if {![file readable $path]} {
        error "deck: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    mimga::sizing::deck_devices $text $path
}

# Devices of the one subcircuit of a kit-device netlist, as
# {ports {..} devices {NAME {kind fet|cap|res model M nets {..} m M w W l L nf NF}}}.
# Names are lower case. xschem writes its X ahead of a schematic name that
# already starts with x, so a leading xx is read as x. Any line that is not
# a comment, .subckt, .ends or a kit pfet, nfet, MIM capacitor or resistor
# fails.
proc mimga::sizing::deck_devices {text where} {
    set lines {}
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set ports {}
    set devices [dict create]
    set subckts 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {[*;]*} $first] || $first eq ".ends"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {[incr subckts] > 1} {
                error "deck: $where line $number: a second .subckt"
            }
            set ports [lrange $words 2 end]
            continue
        }
        if {![regexp {^x\S+$} $first]} {
            error "deck: $where line $number: not a kit device: $line"
        }
        set name [regsub {^xx} $first x]
        set split [lsearch -glob $words *=*]
        if {$split < 0} {
            error "deck: $where line $number: no sizes: $line"
        }
        set model [string tolower [lindex $words $split-1]]
        set nets [lrange $words 1 $split-2]
        if {[regexp {^sky130_fd_pr__[pn]fet_01v8$} $model]} {
            set kind fet
            set needed {w l nf}
            set pins 4
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            set kind cap
            set needed {w l}
            set pins 2
        } elseif {[regexp {^sky130_fd_pr__res_\S+$} $model]} {
            set kind res
            set needed {l}
            set pins 3
        } else {
            error "deck: $where line $number: model '$model' is not a kit pfet, nfet, MIM capacitor\
                or resistor"
        }
        if {[llength $nets] != $pins} {
            error "deck: $where line $number: $pins nets expected, [llength $nets] found: $line"
        }
        set device [dict create kind $kind model $model nets $nets m 1]
        foreach word [lrange $words $split end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "deck: $where line $number: '$word' is not a size"
            }
            set key [string tolower $key]
            if {$key ni {w l nf m mult mf}} {
                continue
            }
            if {![string is double -strict $value]} {
                error "deck: $where line $number: $key '$value' is not a number"
            }
            if {$key in {m mult mf} && $value != 1} {
                dict set device m $value
            } elseif {$key ni {m mult mf}} {
                dict set device $key $value
            }
        }
        foreach key $needed {
            if {![dict exists $device $key]} {
                error "deck: $where line $number: no $key= on $name"
            }
        }
        if {[dict exists $devices $name]} {
            error "deck: $where line $number: $name appears twice"
        }
        dict set devices $name $device
    }
    if {$subckts == 0} {
        error "deck: $where holds no .subckt"
    }
    if {[dict size $devices] == 0} {
        error "deck: $where holds no device"
    }
    dict create ports $ports devices $devices
}

# Resistor chains of a deck as {ENDS {{name N path {..} units {{model l m body} ..}} ..}},
# ENDS the sorted end nets, units walked from the first of them, chains of
# the same ends in the order of their names. A net is inside a chain when
# it is no port and joins exactly two resistor ends and nothing else.
proc mimga::sizing::deck_chains {deck} {
    set uses [dict create]
    set ends [dict create]
    dict for {name device} [dict get $deck devices] {
        set nets [dict get $device nets]
        if {[dict get $device kind] eq "res"} {
            foreach net [lrange $nets 0 1] {
                dict lappend ends $net $name
                dict incr uses $net
            }
            dict incr uses [lindex $nets 2]
        } else {
            foreach net $nets {
                dict incr uses $net
            }
        }
    }
    set inner {}
    dict for {net names} $ends {
        if {[llength $names] == 2 && [dict get $uses $net] == 2 && $net ni [dict get $deck ports]} {
            lappend inner $net
        }
    }

    set chains [dict create]
    set seen {}
    dict for {name device} [dict get $deck devices] {
        if {[dict get $device kind] ne "res" || $name in $seen} {
            continue
        }
        set start ""
        foreach net [lrange [dict get $device nets] 0 1] {
            if {$net ni $inner} {
                set start $net
            }
        }
        if {$start eq ""} {
            continue
        }

        # walk from one end net to the other
        set path {}
        set at $name
        set from $start
        while 1 {
            lappend seen $at
            lappend path $at
            lassign [dict get $deck devices $at nets] a b
            set to [expr {$a eq $from ? $b : $a}]
            if {$to ni $inner} {
                break
            }
            set at [lindex [lsearch -all -inline -not -exact [dict get $ends $to] $at] 0]
            set from $to
        }
        set pair [lsort [list $start $to]]
        if {[lindex $pair 0] ne $start} {
            set path [lreverse $path]
        }
        set units {}
        foreach unit $path {
            set device [dict get $deck devices $unit]
            lappend units [list [dict get $device model] [dict get $device l] [dict get $device m] \
                [lindex [dict get $device nets] 2]]
        }
        set stem [regsub {(\[[0-9]+\]|_[0-9]+)$} [lindex $path 0] ""]
        dict lappend chains $pair [dict create name $stem path $path units $units]
    }
    dict for {pair list} $chains {
        dict set chains $pair [lsort -index 1 $list]
    }
    dict for {name device} [dict get $deck devices] {
        if {[dict get $device kind] eq "res" && $name ni $seen} {
            error "deck: resistor $name lies in a closed loop of resistors"
        }
    }
    return $chains
}

# Differences between two decks, one line each, naming the device and the
# field; an empty list when both describe one circuit
proc mimga::sizing::deck_compare {first second} {
    set faults {}
    if {[dict get $first ports] ne [dict get $second ports]} {
        lappend faults "ports: [dict get $first ports] against [dict get $second ports]"
    }

    # transistors and capacitors by name
    set names {}
    foreach deck [list $first $second] {
        dict for {name device} [dict get $deck devices] {
            if {[dict get $device kind] ne "res" && $name ni $names} {
                lappend names $name
            }
        }
    }
    foreach name [lsort $names] {
        set found {}
        foreach deck [list $first $second] side {first second} {
            if {[dict exists $deck devices $name] && [dict get $deck devices $name kind] ne "res"} {
                lappend found [dict get $deck devices $name]
            } else {
                lappend faults "$name: missing from the $side deck"
            }
        }
        if {[llength $found] < 2} {
            continue
        }
        lassign $found a b
        foreach field {model nets} {
            if {[dict get $a $field] ne [dict get $b $field]} {
                lappend faults "$name $field: [dict get $a $field] against [dict get $b $field]"
            }
        }
        set fields {w l m}
        if {[dict get $a kind] eq "fet" && [dict get $b kind] eq "fet"} {
            set fields {w l nf m}
        }
        foreach field $fields {
            if {abs([dict get $a $field] - [dict get $b $field]) > 1e-4} {
                lappend faults "$name $field: [dict get $a $field] against [dict get $b $field]"
            }
        }
    }

    # resistor chains by their end nets
    set chains [list [mimga::sizing::deck_chains $first] [mimga::sizing::deck_chains $second]]
    set pairs [lsort -unique [concat {*}[lmap set $chains {dict keys $set}]]]
    foreach pair $pairs {
        set found {}
        foreach set $chains {
            lappend found [expr {[dict exists $set $pair] ? [dict get $set $pair] : {}}]
        }
        lassign $found list_a list_b
        if {[llength $list_a] != [llength $list_b]} {
            set names [lmap list $found {
                expr {[llength $list] ? [join [lmap chain $list {dict get $chain name}] {, }] : "none"}
            }]
            lappend faults "chains from [join $pair { to }]: [lindex $names 0] against [lindex $names 1]"
            continue
        }
        foreach a $list_a b $list_b {
            lappend faults {*}[mimga::sizing::chain_compare $pair $a $b]
        }
    }
    return $faults
}

# Differences of two chains between the same nets, unit by unit
proc mimga::sizing::chain_compare {pair a b} {
    set faults {}
    set label "chain [dict get $a name] ([join $pair { to }])"
    set units_a [dict get $a units]
    set units_b [dict get $b units]
    if {[llength $units_a] != [llength $units_b]} {
        return [list "$label units: [llength $units_a] against [llength $units_b]"]
    }
    set index 0
    foreach unit_a $units_a unit_b $units_b {
        incr index
        foreach field {model l m body} value_a $unit_a value_b $unit_b {
            if {$field in {l m} ? abs($value_a - $value_b) > 1e-4 : $value_a ne $value_b} {
                lappend faults "$label unit $index $field: $value_a against $value_b"
            }
        }
    }
    return $faults
}
