# ---------------------------------------------------------------------------
# path.tcl      Sizes the path's switches and budgets its window
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {sizing admittance} {
    source [file join $here $part.tcl]
}

namespace eval mimga::sizing {

    # Path choices; every circuit figure comes from the runs below
    variable path_choices {
        switch_l          0.15
        switch_finger_w   2.0
        ron_fraction      0.01
        reset_l           0.15
        reset_finger_w    5.0
        r_rst_max         6.0
        r_rst_wiring      1.0
        full_scale        0.1
        bits              10
        dump_lsb_max      0.25
        window_db_max     -30.0
        sndr_cost_db      1.0
        lo_list           {50e6 100e6 250e6 500e6}
        levels            {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
        freqs             {10e6 20e6 50e6 100e6}
        collapse_step     0.05
        current_fall      0.02
        stripe            0.29
        cap_w             16.0
        cap_units         16
    }
}

# ---------------------------------------------------------------------------
# Kit runs of the switches
# ---------------------------------------------------------------------------

# Drawn source and drain geometry of a switch of fingers of width w, in the
# kit's um: every finger owns half of each stripe beside it
proc mimga::sizing::switch_geometry {w fingers} {
    variable path_choices
    set half [expr {[dict get $path_choices stripe] / 2.0}]
    set area [expr {$fingers * $half * $w}]
    set perimeter [expr {$fingers * ($w + 2.0 * $half)}]
    format "w=%.3f l=%s nf=%d ad=%.4f as=%.4f pd=%.4f ps=%.4f" [expr {$w * $fingers}] \
        @L $fingers $area $area $perimeter $perimeter
}

proc mimga::sizing::switch_line {name d g s b size} {
    lassign $size w l fingers
    string map [list @L $l] "x$name $d $g $s $b sky130_fd_pr__nfet_01v8 [switch_geometry $w $fingers]"
}

# On-resistance of one switch with both ends at level, gate on VDD and
# body on vcm
proc mimga::sizing::switch_ron {folder corner size level vcm} {
    set body [format {
%s
vg g 0 {vdd}
vbody body 0 %.4f
va a 0 %.6f
vb b 0 %.6f
.control
op
let ron = 1e-3 / abs(i(va))
print ron
.endc
} [switch_line sw a g b body $size] $vcm [expr {$level + 0.5e-3}] [expr {$level - 0.5e-3}]]
    set name ron_[string map {. p} [format %.3f $level]]_[lindex $size 2]
    set figures [spice_run $folder $name $corner $body]
    if {![dict exists $figures ron] || [dict get $figures ron] <= 0} {
        error "path: the switch run at $level V printed no on-resistance"
    }
    dict get $figures ron
}

# Capacitance that the switches of one mixer input add to it: one switch
# on towards its plate, one off, both plates held at level
proc mimga::sizing::switch_cap {folder corner size level vcm freq} {
    variable pi
    set body [format {
%s
%s
vg g 0 {vdd}
vbody body 0 %.4f
vpa plate_a 0 %.6f
vpb plate_b 0 %.6f
vn node 0 dc %.6f ac 1
.control
ac lin 1 %g %g
let c_sw = imag(-i(vn)) / (2 * %.15g * %g)
print c_sw
.endc
} [switch_line on node g plate_a body $size] [switch_line off node 0 plate_b body $size] \
        $vcm $level $level $level $freq $freq $pi $freq]
    set figures [spice_run $folder cap_[lindex $size 2] $corner $body]
    if {![dict exists $figures c_sw] || [dict get $figures c_sw] <= 0} {
        error "path: the switch capacitance run printed no positive c_sw"
    }
    dict get $figures c_sw
}

# Held level at which the current that the extracted stage delivers
# through a mixer and a phi switch in series falls by fall
proc mimga::sizing::path_collapse {folder corner netlist size vcm fall step} {
    set body [format {
.include %s
vdd VDD 0 {vdd}
vss VSS 0 0
xdut VDD VSS inp inn outp outn gm_stage
%s
%s
%s
%s
vlo lo 0 {vdd}
vbody body 0 %.4f
vheld held 0 %.4f
.option klu
.control
dc vheld %.4f 1.5 %g
let delivered = abs(i(vheld))
let start = delivered[0]
let floor = (1 - %g) * start
let level = 1.5
let k = 1
while k < length(delivered)
  if delivered[k] < floor
    let level = v(held)[k-1] + (v(held)[k] - v(held)[k-1]) * (delivered[k-1] - floor) / (delivered[k-1] - delivered[k])
    break
  end
  let k = k + 1
end
let collapse_v = level
let delivered_ma = start * 1000
print collapse_v delivered_ma
.endc
} $netlist [switch_line mp outp lo mp body $size] [switch_line pp mp lo held body $size] \
        [switch_line mn outn lo mn body $size] [switch_line pn mn lo held body $size] \
        $vcm $vcm $vcm $step $fall]
    set figures [spice_run $folder collapse $corner $body]
    foreach key {collapse_v delivered_ma} {
        if {![dict exists $figures $key]} {
            error "path: the collapse run printed no $key"
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Switch sizes
# ---------------------------------------------------------------------------

# Fewest even fingers of width finger_w whose on-resistance, times series,
# meets the bound at every corner of the corners dict; returns {fingers
# ron}, ron the greatest over the corners. Ron falls about as 1/fingers,
# so the search starts from the count that two fingers predict.
proc mimga::sizing::fingers_for {folder corners finger_w l level vcm bound {series 1}} {
    set two [worst_ron $folder $corners [list $finger_w $l 2] $level $vcm]
    set fingers [expr {max(2, 2 * int(ceil($series * $two / $bound)))}]
    if {$fingers > 64} {
        error "path: 64 fingers of $finger_w um leave the switch above [format %.4g $bound] ohm"
    }
    set ron [worst_ron $folder $corners [list $finger_w $l $fingers] $level $vcm]

    # step up while it misses, then down while the next count still meets
    while {$series * $ron > $bound} {
        incr fingers 2
        if {$fingers > 64} {
            error "path: 64 fingers of $finger_w um leave the switch above [format %.4g $bound] ohm"
        }
        set ron [worst_ron $folder $corners [list $finger_w $l $fingers] $level $vcm]
    }
    while {$fingers > 2} {
        set fewer [worst_ron $folder $corners [list $finger_w $l [expr {$fingers - 2}]] $level $vcm]
        if {$series * $fewer > $bound} {
            break
        }
        incr fingers -2
        set ron $fewer
    }
    list $fingers $ron
}

proc mimga::sizing::worst_ron {folder corners size level vcm} {
    set worst 0.0
    dict for {name corner} $corners {
        set worst [expr {max($worst, [switch_ron [file join $folder $name] $corner $size $level $vcm])}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc mimga::sizing::read_sized {path} {
    if {![file readable $path]} {
        error "path: cannot read $path; run make sizing"
    }
    namespace eval ::mimga {}
    unset -nocomplain ::mimga::sized
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "path: $path does not load: $message"
    }
    if {![info exists ::mimga::sized] || [catch {dict get $::mimga::sized design} design]} {
        error "path: $path holds no design entry"
    }
    foreach key {cs ti vcm signal_peak} {
        if {![dict exists $design $key] || ![finite [dict get $design $key]]} {
            error "path: the design of $path has no number $key"
        }
    }
    if {![dict exists $::mimga::sized vout_cm] || ![finite [dict get $::mimga::sized vout_cm]]} {
        error "path: $path has no number vout_cm"
    }
    dict set design vout_cm [dict get $::mimga::sized vout_cm]
    return $design
}

# A row of a sizing report by corner; words after the figures are the
# row's label
proc mimga::sizing::report_row {path row} {
    if {![file readable $path]} {
        error "path: cannot read $path; run make sizing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header [lsearch -inline -regexp $lines {^figure\s}]
    set line [lsearch -inline -regexp $lines "^$row\\s"]
    if {$header eq "" || $line eq ""} {
        error "path: $path has no table row $row"
    }
    set names [lrange [regexp -all -inline {\S+} $header] 1 end]
    set values [lrange [regexp -all -inline {\S+} $line] 1 [llength $names]]
    if {[llength $names] != [llength $values]} {
        error "path: row $row of $path is short"
    }
    set result {}
    foreach name $names value $values {
        if {![finite $value]} {
            error "path: row $row of $path holds '$value' at $name"
        }
        dict set result $name $value
    }
    return $result
}

# Timing of the clock table
proc mimga::sizing::path_timing {} {
    set timing {}
    dict for {option value} $mimga::clocks::defaults {
        dict set timing [string range $option 1 end] $value
    }
    foreach key {ti tr tg t_d t_skew t_edge} {
        if {![dict exists $timing $key]} {
            error "path: the clock table gives no $key"
        }
    }
    dict set timing t [integration_time [dict get $timing ti] [dict get $timing tg] [dict get $timing t_d]]
    return $timing
}

# ---------------------------------------------------------------------------
# Switches: sizes and the figures of the Gm stage at each corner
# ---------------------------------------------------------------------------

proc mimga::sizing::path_switches {root folder} {
    variable path_choices
    set spec [read_toml [file join $root signoff mimga.limits.toml]]
    set corners [spec_corners $spec]
    set design [read_sized [file join $root build sizing params.tcl]]
    set netlist [file join $root build extracted gm_stage.spice]
    set timing [path_timing]
    set vcm [dict get $design vcm]
    set level [dict get $design vout_cm]
    dict with path_choices {}

    # Gm stage at the mixer input
    set runs [admittance_all [file join $folder admittance] $corners $netlist $levels $freqs]

    # mixer and phi switches in series against Ro at the highest held level
    set cold [dict create ss_cold [dict get $corners ss_cold]]
    set ro_cold [dict get [admittance_at [dict get $runs ss_cold] $level] ro]
    set bound [expr {$ron_fraction * $ro_cold}]
    lassign [fingers_for [file join $folder run] $cold $switch_finger_w $switch_l \
        $level $vcm $bound 2] switch_fingers

    # then wide enough that the widest gap at ff_hot stays under the
    # collapse, whose level rises as the switches' drop falls. The wiring
    # is left out of C_out here, which gives the larger swing.
    set hot [dict get $corners ff_hot]
    set hot_at [admittance_at [dict get $runs ff_hot] $level]
    set hot_c [dict get [admittance_summary [dict get $runs ff_hot]] c_max]
    while {1} {
        set switch [list $switch_finger_w $switch_l $switch_fingers]
        set run [file join $folder run ff_hot]
        set c_out [expr {$hot_c + [switch_cap $run $hot $switch $level $vcm 50e6]}]
        set swing [gap_swing [dict get $hot_at i_dc] [dict get $timing tg] [dict get $timing t_skew] $c_out]
        set hot_collapse [path_collapse $run $hot $netlist $switch $vcm $current_fall $collapse_step]
        if {$level + $swing <= [dict get $hot_collapse collapse_v]} {
            break
        }
        incr switch_fingers 2
        if {$switch_fingers > 64} {
            error "path: no switch of up to 64 fingers keeps the gap under the collapse at ff_hot"
        }
    }

    # reset switch from plate to vcm at every corner, leaving the wiring
    # its allowance
    lassign [fingers_for [file join $folder run] $corners $reset_finger_w $reset_l \
        $vcm $vcm [expr {$r_rst_max - $r_rst_wiring}]] reset_fingers
    set reset [list $reset_finger_w $reset_l $reset_fingers]

    # sampler units: capm width fixed, length from the kit model at tt so
    # that cap_units of them make the design's Cs
    set tt_run [file join $folder run tt]
    set cap [mim_unit_length $tt_run [dict get $corners tt] $cap_w $cap_units [dict get $design cs]]
    set figures {}
    dict for {name corner} $corners {
        set run [file join $folder run $name]
        set at [admittance_at [dict get $runs $name] $level]
        set summary [admittance_summary [dict get $runs $name]]
        set c_sw [expr {max([switch_cap $run $corner $switch $level $vcm 50e6],
            [switch_cap $run $corner $switch $vcm $vcm 50e6])}]
        if {$name eq "ff_hot"} {
            set collapse $hot_collapse
        } else {
            set collapse [path_collapse $run $corner $netlist $switch $vcm $current_fall $collapse_step]
        }
        set cs [expr {$cap_units * [mim_unit_cap $run $corner $cap_w [dict get $cap l]]}]
        set i_dc [dict get $at i_dc]
        set i_fs [expr {[full_scale_drive $full_scale $i_dc [dict get $timing t] $cs] * $cs \
            / [dict get $timing t]}]
        dict set figures $name [dict create \
            c_gm        [dict get $summary c_max] \
            c_gm_min    [dict get $summary c_min] \
            c_sw        $c_sw \
            ro          [dict get $at ro] \
            ro_min      [dict get $summary ro_min] \
            ro_max      [dict get $summary ro_max] \
            i_dc        $i_dc \
            i_fs        $i_fs \
            ron         [switch_ron $run $corner $switch $level $vcm] \
            r_reset     [switch_ron $run $corner $reset $vcm $vcm] \
            collapse    [dict get $collapse collapse_v] \
            cs          $cs]
    }
    dict create switch $switch reset $reset timing $timing figures $figures \
        level $level vcm $vcm bound $bound cap [dict merge $cap [dict create w $cap_w units $cap_units]]
}

# Unit length on the 0.02 um grid whose units together come nearest to the
# capacitance asked; the kit's unit is linear in l, so two runs fix it
proc mimga::sizing::mim_unit_length {folder corner w units target} {
    set short [mim_unit_cap $folder $corner $w 10.0]
    set long [mim_unit_cap $folder $corner $w 20.0]
    set slope [expr {($long - $short) / 10.0}]
    if {$slope <= 0} {
        error "path: the cap_mim_m3_1 unit does not grow with its length"
    }
    set l [expr {10.0 + ($target / $units - $short) / $slope}]
    set l [expr {0.02 * round($l / 0.02)}]
    if {$l < 2.0 || $l > 30.0} {
        error [format "path: %d units of %.2f um need l %.2f um, outside 2 to 30 um" $units $w $l]
    }
    dict create l [format %.2f $l] c [expr {$units * [mim_unit_cap $folder $corner $w $l]}]
}

proc mimga::sizing::size_dict {size} {
    lassign $size w l fingers
    format "w %.2f l %s fingers %d" $w $l $fingers
}

proc mimga::sizing::write_path {path sized} {
    set handle [open $path w]
    puts $handle "# path.tcl, written by sizing/path.tcl; do not edit"
    puts $handle "namespace eval mimga {"
    puts $handle "    variable path_sized {"
    puts $handle "        mixer {[size_dict [dict get $sized switch]]}"
    puts $handle "        phi {[size_dict [dict get $sized switch]]}"
    puts $handle "        reset {[size_dict [dict get $sized reset]]}"
    lassign [dict get $sized switch] phi_w phi_l phi_fingers
    lassign [dict get $sized reset] reset_w reset_l reset_fingers
    set cap [dict get $sized cap]
    puts $handle [format "        sampler {phi_w %.2f phi_l %s phi_fingers %d reset_w %.2f reset_l %s\
        reset_fingers %d cap_w %.2f cap_l %.2f units %d}" $phi_w $phi_l $phi_fingers \
        $reset_w $reset_l $reset_fingers [dict get $cap w] [dict get $cap l] [dict get $cap units]]
    puts $handle "        level [format %.4f [dict get $sized level]]"
    puts $handle "        vcm [format %.4f [dict get $sized vcm]]"
    puts $handle "        ron_bound [format %.4g [dict get $sized bound]]"
    puts $handle "        timing {[dict get $sized timing]}"
    puts $handle "        corners {"
    dict for {name values} [dict get $sized figures] {
        set line {}
        dict for {key value} $values {
            lappend line $key [format %.6g $value]
        }
        puts $handle "            $name {$line}"
    }
    puts $handle "        }"
    puts $handle "    }"
    puts $handle "}"
    close $handle
}

proc mimga::sizing::read_path {path} {
    if {![file readable $path]} {
        error "path: cannot read $path; run make build/sizing/path.tcl"
    }
    namespace eval ::mimga {}
    unset -nocomplain ::mimga::path_sized
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "path: $path does not load: $message"
    }
    if {![info exists ::mimga::path_sized]} {
        error "path: $path holds no path_sized"
    }
    set sized $::mimga::path_sized
    foreach key {mixer reset sampler level vcm timing corners} {
        if {![dict exists $sized $key]} {
            error "path: $path holds no $key"
        }
    }
    dict for {name values} [dict get $sized corners] {
        foreach key {c_gm c_sw ro i_dc i_fs ron r_reset collapse cs} {
            if {![dict exists $values $key] || ![finite [dict get $values $key]]} {
                error "path: $path has no number $key at $name"
            }
        }
    }
    return $sized
}

# ---------------------------------------------------------------------------
# The extracted mixer at its input
# ---------------------------------------------------------------------------

# Wiring capacitance of a net and its pieces in an extracted netlist, F
proc mimga::sizing::wiring_cap {netlist net} {
    if {![file readable $netlist]} {
        error "path: cannot read $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        regsub {__.*$} $a {} a
        regsub {__.*$} $b {} b
        if {$a ne $net && $b ne $net} {
            continue
        }
        if {![finite $value]} {
            error "path: $netlist holds a capacitance '$value' on $net"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "path: $netlist holds no wiring capacitance on $net"
    }
    return $total
}

# Capacitance at in_p of the extracted mixer with either phase on, both
# outputs and vcm held; returns the larger
proc mimga::sizing::mixer_input_cap {folder corner netlist level vcm freq} {
    variable pi
    if {![file readable $netlist]} {
        error "path: cannot read $netlist; run make build/extracted/mixer.spice"
    }
    set result 0.0
    foreach {phase on off} {p lo_p lo_n n lo_n lo_p} {
        set body [format {
.include %s
xmix VDD VSS vcm in_p in_n lo_p lo_n out_p out_n mixer
vdd VDD 0 {vdd}
vss VSS 0 0
vvcm vcm 0 %.4f
von %s 0 {vdd}
voff %s 0 0
vop out_p 0 %.6f
von_n out_n 0 %.6f
vin in_p 0 dc %.6f ac 1
vinn in_n 0 %.6f
.control
ac lin 1 %g %g
let c_mix = imag(-i(vin)) / (2 * %.15g * %g)
print c_mix
.endc
} $netlist $vcm $on $off $level $level $level $level $freq $freq $pi $freq]
        set figures [spice_run $folder mixer_$phase $corner $body]
        if {![dict exists $figures c_mix] || [dict get $figures c_mix] <= 0} {
            error "path: the mixer run printed no positive c_mix"
        }
        set result [expr {max($result, [dict get $figures c_mix])}]
    }
    return $result
}

# Capacitance of each plate of the extracted sampler with every switch
# open and the inputs and vcm held, as {outa_p C outa_n C outb_p C outb_n C}
proc mimga::sizing::sampler_plate_caps {folder corner netlist vcm freq} {
    variable pi
    if {![file readable $netlist]} {
        error "path: cannot read $netlist; run make build/extracted/sampler.spice"
    }
    set plates {outa_p outa_n outb_p outb_n}
    set result {}
    foreach plate $plates {
        set lines [list ".include $netlist" \
            "xsam VDD VSS vcm in_p in_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n sampler" \
            "vdd VDD 0 {vdd}" "vss VSS 0 0" [format "vvcm vcm 0 %.4f" $vcm] \
            [format "vin_p in_p 0 %.4f" $vcm] [format "vin_n in_n 0 %.4f" $vcm]]
        foreach clock {phi_a phi_b rst_a rst_b} {
            lappend lines "v$clock $clock 0 0"
        }
        foreach other $plates {
            if {$other eq $plate} {
                lappend lines [format "vplate %s 0 dc %.4f ac 1" $other $vcm]
            } else {
                lappend lines [format "v%s %s 0 %.4f" $other $other $vcm]
            }
        }
        lappend lines ".control" "ac lin 1 $freq $freq" \
            [format "let c_plate = imag(-i(vplate)) / (2 * %.15g * %g)" $pi $freq] "print c_plate" ".endc"
        set figures [spice_run $folder sampler_$plate $corner "\n[join $lines \n]\n"]
        if {![dict exists $figures c_plate] || [dict get $figures c_plate] <= 0} {
            error "path: the sampler run printed no positive c_plate at $plate"
        }
        dict set result $plate [dict get $figures c_plate]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

# Figures of one corner from the sized switches, the mixer's input and
# the timing
proc mimga::sizing::path_corner {values c_mix timing choices} {
    dict with choices {}
    set t [dict get $timing t]
    set cs [dict get $values cs]
    set c_total [expr {[dict get $values c_gm] + $c_mix}]
    set ro [dict get $values ro]
    set step [expr {4.0 * [lindex $lo_list end] * $c_total}]
    set figures [dict create c_total $c_total]
    foreach f_lo $lo_list {
        set tau [leak_tau $ro [lo_leak_resistance $f_lo $c_total] $cs]
        set tag [format %.0f [expr {$f_lo / 1e6}]]
        dict set figures tau_$tag $tau
        dict set figures droop_$tag [leak_loss $t $tau]
        dict set figures exp_db_$tag [ratio_db [exp_window_response [dict get $timing ti] $t $tau]]
    }
    set fs [full_scale_drive $full_scale [dict get $values i_dc] $t $cs]
    set step_lsb [lsb $full_scale $bits]
    set carry [carry_lsb $c_total [expr {2.0 * $fs}] $cs $step_lsb]
    set r_rst [expr {[dict get $values r_reset] + $r_rst_wiring}]
    dict set figures fs_drive $fs
    dict set figures lsb $step_lsb
    dict set figures carry0 $carry
    dict set figures r_rst $r_rst
    dict set figures carry_dump [dump_carry $carry [dict get $timing t_d] $r_rst $cs]
    dict set figures gap_swing [gap_swing [dict get $values i_dc] [dict get $timing tg] \
        [dict get $timing t_skew] $c_total]
    return $figures
}

proc mimga::sizing::path_report {root folder} {
    variable path_choices
    set sized [read_path [file join $root build sizing path.tcl]]
    set spec [read_toml [file join $root signoff mimga.limits.toml]]
    set corners [spec_corners $spec]
    set netlist [file join $root build extracted mixer.spice]
    set sampler_netlist [file join $root build extracted sampler.spice]
    set timing [path_timing]
    set level [dict get $sized level]
    set vcm [dict get $sized vcm]
    dict with path_choices {}

    # every corner of the specification, from the switch run
    set table {}
    dict for {name corner} $corners {
        if {![dict exists $sized corners $name]} {
            error "path: build/sizing/path.tcl has no corner $name"
        }
        set values [dict get $sized corners $name]
        set c_mix [mixer_input_cap [file join $folder run $name] $corner $netlist $level $vcm 50e6]

        # the budget takes the least plate of the extracted sampler
        set plates [dict values [sampler_plate_caps [file join $folder run $name] $corner \
            $sampler_netlist $vcm 10e6]]
        set least [tcl::mathfunc::min {*}$plates]
        set spread [expr {([tcl::mathfunc::max {*}$plates] - $least) / $least}]
        set values [dict merge $values [dict create cs_model [dict get $values cs] cs $least \
            cs_spread $spread]]
        set figures [path_corner $values $c_mix $timing $path_choices]
        dict set table $name [dict merge $values [dict create c_mix $c_mix] $figures]
    }
    set wire_p [wiring_cap $netlist in_p]
    set wire_n [wiring_cap $netlist in_n]

    set t [dict get $timing t]
    set window [ratio_db [window_response [dict get $timing ti] $t]]

    # droop that costs sndr_cost_db of the SNDR peak at tt
    set tt [dict get $table tt]
    set gm [expr {[dict get [report_row [file join $root build sizing report.txt] gm_sim] tt] * 1e-3}]
    set fs [dict get $tt fs_drive]
    set sndr_params [dict create gm $gm iip3_dbm [spec_limit $spec iip3 min] ti $t \
        cs [dict get $tt cs] temp 300.15 bits $bits \
        vout_max_dbm [v2_to_dbm [expr {2.0 * $fs ** 2}]] reset_noise 1]
    set limit [droop_limit $sndr_params $sndr_cost_db]
    set rows [path_checks $table $window $level [dict get $limit droop] $path_choices]
    dict create table $table rows $rows limit $limit window $window sndr $sndr_params \
        sized $sized wire [list $wire_p $wire_n] timing $timing
}

# Checks of the budget as {group corner item value limit ok}: the window,
# the switches at ss_cold, the top of the ramp and the dump at every
# corner, the gap at ff_hot and the droop at the highest LO at tt and ff_hot
proc mimga::sizing::path_checks {table window level droop_limit choices} {
    dict with choices {}
    set rows {}
    record rows window all "response at 1/Ti (dB)" [format %.2f $window] "<= $window_db_max" \
        [expr {$window <= $window_db_max}]
    set ss_cold [dict get $table ss_cold]
    set series [expr {2.0 * [dict get $ss_cold ron]}]
    record rows switch ss_cold "2 Ron / Ro" [format %.4f [expr {$series / [dict get $ss_cold ro]}]] \
        "<= $ron_fraction" [expr {$series <= $ron_fraction * [dict get $ss_cold ro]}]
    record rows reset ss_cold "R_rst (ohm)" [format %.3f [dict get $ss_cold r_rst]] "<= $r_rst_max" \
        [expr {[dict get $ss_cold r_rst] <= $r_rst_max}]
    dict for {name figures} $table {
        set top [dict get $figures collapse]
        record rows ramp $name "level / collapse (V)" [format %.3f $level] "<= [format %.3f $top]" \
            [expr {$level <= $top}]
        record rows dump $name "carry after dump (LSB)" [format %.3f [dict get $figures carry_dump]] \
            "<= $dump_lsb_max" [expr {[dict get $figures carry_dump] <= $dump_lsb_max}]
    }
    set ff_hot [dict get $table ff_hot]
    set gap_top [expr {$level + [dict get $ff_hot gap_swing]}]
    record rows gap ff_hot "level + gap swing (V)" [format %.3f $gap_top] \
        "<= [format %.3f [dict get $ff_hot collapse]]" [expr {$gap_top <= [dict get $ff_hot collapse]}]
    set top_lo [format %.0f [expr {[lindex $lo_list end] / 1e6}]]
    foreach name {tt ff_hot} {
        set droop [dict get $table $name droop_$top_lo]
        record rows droop $name "droop at $top_lo MHz (%)" [format %.2f [expr {100 * $droop}]] \
            "<= [format %.2f [expr {100 * $droop_limit}]]" [expr {$droop <= $droop_limit}]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc mimga::sizing::write_path_report {path report} {
    variable path_choices
    set table [dict get $report table]
    set sized [dict get $report sized]
    set limit [dict get $report limit]
    set timing [dict get $report timing]
    set handle [open $path w]
    puts $handle "Path sizing, written by sizing/path.tcl"
    puts $handle ""
    puts $handle [format "Mixer and phi switches: %s; reset switch: %s" \
        [dict get $sized mixer] [dict get $sized reset]]
    puts $handle [format "Highest held level %.3f V, vcm %.3f V, Ti %.3f ns, tg %.0f ps, t_d %.0f ps, T %.3f ns" \
        [dict get $sized level] [dict get $sized vcm] [expr {[dict get $timing ti] * 1e9}] \
        [expr {[dict get $timing tg] * 1e12}] [expr {[dict get $timing t_d] * 1e12}] \
        [expr {[dict get $timing t] * 1e9}]]
    puts $handle [format "Window response at 1/Ti: %.2f dB" [dict get $report window]]
    puts $handle [format "Mixer input wiring, extracted: %.2f fF at in_p, %.2f fF at in_n" \
        [expr {[lindex [dict get $report wire] 0] * 1e15}] [expr {[lindex [dict get $report wire] 1] * 1e15}]]
    puts $handle [format "droop_pct limit: %.2f %% (SNDR peak %.2f dB falls to %.2f dB, tau %.2f ns)" \
        [expr {100 * [dict get $limit droop]}] [dict get $limit sndr_flat] [dict get $limit sndr_limit] \
        [expr {[dict get $limit tau] * 1e9}]]
    puts $handle ""

    # columns in the units of the datasheet
    set columns {
        c_gm        1e15  "C_out of gm_stage (fF)"
        c_gm_min    1e15  "its least (fF)"
        c_sw        1e15  "switches, kit model (fF)"
        c_mix       1e15  "mixer input, extracted (fF)"
        c_total     1e15  "C_out in all (fF)"
        ro          1e-3  "Ro at the level (kohm)"
        ro_min      1e-3  "Ro least (kohm)"
        ro_max      1e-3  "Ro greatest (kohm)"
        i_dc        1e6   "DC current a half (uA)"
        ron         1     "switch Ron (ohm)"
        r_rst       1     "R_rst (ohm)"
        cs_model    1e12  "Cs, kit model of the units (pF)"
        cs          1e12  "Cs, least plate extracted (pF)"
        cs_spread   100   "plate spread, extracted (%)"
        collapse    1     "collapse level (V)"
        gap_swing   1     "gap swing (V)"
        fs_drive    1e3   "full-scale drive (mV)"
        lsb         1e6   "LSB (uV)"
        carry0      1     "carry, t_d = 0 (LSB)"
        carry_dump  1     "carry after dump (LSB)"
    }
    foreach f_lo [dict get $path_choices lo_list] {
        set tag [format %.0f [expr {$f_lo / 1e6}]]
        lappend columns tau_$tag 1e9 "tau at $tag MHz (ns)" droop_$tag 100 "droop at $tag MHz (%)" \
            exp_db_$tag 1 "leak window at 1/Ti, $tag MHz (dB)"
    }
    puts $handle [format "%-14s %s" figure [join [lmap name [dict keys $table] {format %10s $name}] ""]]
    foreach {key scale label} $columns {
        set line [format "%-14s" $key]
        dict for {name figures} $table {
            append line [format %10.4g [expr {[dict get $figures $key] * $scale}]]
        }
        puts $handle "$line   $label"
    }
    puts $handle ""
    puts $handle "Checks"
    foreach row [dict get $report rows] {
        lassign $row group corner item value limit ok
        puts $handle [format "  %-4s %-8s %-8s %-26s %10s  %s" [expr {$ok ? "ok" : "FAIL"}] \
            $group $corner $item $value $limit]
    }
    close $handle
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc mimga::sizing::path_main {argv} {
    global here
    set root [file dirname $here]
    set folder [file join $root build sizing path]
    if {[llength $argv] != 1 || [lindex $argv 0] ni {switches report}} {
        error "usage: path.tcl switches|report"
    }
    file mkdir $folder
    if {[lindex $argv 0] eq "switches"} {
        set sized [path_switches $root $folder]
        write_path [file join $root build sizing path.tcl] $sized
        return "wrote [file join $root build sizing path.tcl]"
    }
    set report [path_report $root $folder]
    write_path_report [file join $root build sizing path_report.txt] $report
    set failed [lmap row [dict get $report rows] {
        if {[lindex $row 5]} continue
        lrange $row 0 3
    }]
    return "wrote [file join $root build sizing path_report.txt]; [llength $failed] checks fail"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mimga::sizing::path_main $argv} result]} {
        puts stderr "path: $result"
        exit 1
    }
    puts "path: $result"
}
