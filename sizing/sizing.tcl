# ---------------------------------------------------------------------------
# sizing.tcl      Sizes the Gm stage from the specification and kit
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {spec kit sweeps stage equations} {
    source [file join $here $part.tcl]
}
source [file join [file dirname $here] benches clocks.tcl]

namespace eval mimga::sizing {

    # Design choices; every kit figure comes from the sweeps below
    variable choices {
        form            C
        finger_w        12.0
        l_in            0.5
        l_tail          0.5
        l_core          0.5
        gm_id_in        15.0
        v_rs            0.2
        res_w           2.85
        rs_units        2
        k_bias          4
        bias_divider    1
        replica_divider 2
        rb_units        1
        pull_units      2
        v_gate          0.35
        nfet_w          8.0
        nfet_l          1.0
        nfet_fingers    2
        filter_l        20.0
        filter_cap_w    50.0
        filter_cap_l    16.0
        filter_cap_fingers 2
        neutral_w       5.7
        neutral_l       5.7
        su_pull_w       0.42
        su_pull_l       4.0
        su_pull_fingers 2
        su_sense_w      1.0
        su_sense_l      0.5
        su_sense_fingers 2
        su_kick_w       1.0
        su_kick_l       0.5
        su_kick_fingers 2
        gate_r_l        12.0
        weak_load_units 24
        weak_load_l     18.0
        load_units      4
        v_load          0.9
        cs              15e-12
        vcm             0.2
        signal_peak     0.1
        low_supply      1.62
        iterations      6
        mismatch_seeds  20
    }
}

# ---------------------------------------------------------------------------
# Kit data
# ---------------------------------------------------------------------------

proc mimga::sizing::kit_data {folder corners choices} {
    set kit [dict create]
    dict for {name corner} $corners {
        set run [file join $folder run $name]
        set table [mimga::sizing::pfet_sweep $run $corner [dict get $choices finger_w] \
            [dict get $choices l_in] 0.6]
        set res [mimga::sizing::res_sweep $run $corner [dict get $choices res_w] 5.0 20.0]
        set mim [mimga::sizing::mim_sweep $run $corner 10.0]
        set density [mimga::sizing::density_at_gm_id $table [dict get $choices gm_id_in]]
        set gamma [mimga::sizing::pfet_gamma $run $corner $table [dict get $choices finger_w] \
            [dict get $choices l_in] $density]
        dict set kit $name [dict create pfet $table res $res mim $mim gamma $gamma]
    }
    return $kit
}

# ---------------------------------------------------------------------------
# Sizing at the typical corner
# ---------------------------------------------------------------------------

# Device values for a target Gm at tt, at the chosen gm/I and I*Rs
proc mimga::sizing::size_for {kit choices gm_target} {
    set design $choices
    set tt [dict get $kit tt]
    set table [dict get $tt pfet]
    set w [dict get $choices finger_w]

    # input device at the chosen inversion level
    set gm_id [dict get $choices gm_id_in]
    set df [expr {$gm_id * [dict get $choices v_rs]}]
    set density [mimga::sizing::density_at_gm_id $table $gm_id]
    set current [expr {$gm_target * (1 + $df) / $gm_id}]
    set fingers [expr {4 * max(1, round($current / ($density * $w) / 4.0))}]
    set current [expr {$density * $w * $fingers}]
    set gm [expr {$gm_id * $current}]
    set rs [expr {1.0 / $gm_target - 1.0 / $gm}]

    # legs of equal units, each with two heads
    set res [dict get $tt res]
    set units [dict get $choices rs_units]
    set rs_l [expr {($rs / $units - 2 * [dict get $res head]) / [dict get $res per_um]}]
    if {$rs_l < 0.51} {
        error "sizing: a leg of $units units needs units of $rs_l um, below the 0.51 um minimum"
    }
    set rs_l [mimga::snap_grid $rs_l]

    # constant-gm core at the input density: Vsg(d) - Vsg(d/K) = Ib*Rb
    set f_b [expr {$fingers / [dict get $choices bias_divider]}]
    set f_r [expr {$fingers / [dict get $choices replica_divider]}]
    set i_bias [expr {$density * $w * $f_b}]
    set k [dict get $choices k_bias]
    set drop [expr {[dict get [mimga::sizing::pfet_point $table $density] vsg] \
        - [dict get [mimga::sizing::pfet_point $table [expr {$density / $k}]] vsg]}]
    set rb [expr {$drop / $i_bias}]
    set rb_units [dict get $choices rb_units]
    set rb_l [mimga::snap_grid [expr {($rb / $rb_units - 2 * [dict get $res head]) / [dict get $res per_um]}]]

    # replica pulled down to the gate level
    set i_replica [expr {$density * $w * $f_r}]
    set pull [expr {[dict get $choices v_gate] / $i_replica}]
    set pull_units [dict get $choices pull_units]
    set pull_l [mimga::snap_grid [expr {($pull / $pull_units - 2 * [dict get $res head]) / [dict get $res per_um]}]]

    # form L loads carry the DC current at v_load
    set load [expr {[dict get $choices v_load] / $current}]
    set load_units [dict get $choices load_units]
    set load_l [mimga::snap_grid [expr {($load / $load_units - 2 * [dict get $res head]) / [dict get $res per_um]}]]

    dict set design fingers_in $fingers
    dict set design fingers_bias $f_b
    dict set design fingers_replica $f_r
    dict set design rs_l $rs_l
    dict set design rb_l $rb_l
    dict set design pull_l $pull_l
    dict set design load_l $load_l
    dict set design vbp_guess [expr {1.8 - [dict get [mimga::sizing::pfet_point $table $density] vsg]}]
    dict set design expected [dict create current $current gm $gm rs $rs density $density df $df \
        gm_half [mimga::sizing::gm_degenerated $gm $rs] i_bias $i_bias rb $rb]
    return $design
}

# Resistor lengths on 10 nm, because res_array centres each unit
proc mimga::snap_grid {value} {
    format %.2f [expr {round($value / 0.01) * 0.01}]
}

# ---------------------------------------------------------------------------
# Corner runs
# ---------------------------------------------------------------------------

proc mimga::sizing::corner_runs {folder corners design vout_cm form} {
    set runs [dict create]
    dict for {name corner} $corners {
        dict set runs $name [mimga::sizing::stage_run [file join $folder run $name] \
            $corner $design $form $vout_cm]
    }
    return $runs
}

# Allowed Gm at tt from the corner ratios and the row's bounds
proc mimga::sizing::gm_window {runs low high} {
    set tt [dict get $runs tt gm_ms]
    set from $low
    set to $high
    set lowest 1e9
    set highest 0
    dict for {name figures} $runs {
        set ratio [expr {[dict get $figures gm_ms] / $tt}]
        set lowest [expr {min($lowest, $ratio)}]
        set highest [expr {max($highest, $ratio)}]
    }
    dict create low [expr {$low / $lowest}] high [expr {$high / $highest}] \
        ratio_low $lowest ratio_high $highest
}

# Gm window at tt once 3 sigma of mismatch is kept from each bound
proc mimga::sizing::shrink {window spread low high} {
    dict create \
        low [expr {$low / ([dict get $window ratio_low] * (1 - 3 * [dict get $spread ss_hot]))}] \
        high [expr {$high / ([dict get $window ratio_high] * (1 + 3 * [dict get $spread ff_cold]))}]
}

# Standard deviation of a list of samples
proc mimga::sizing::std_dev {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sizing: a spread needs two samples or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Standard deviation over the mean of a list of samples
proc mimga::sizing::relative_sigma {values} {
    set sigma [mimga::sizing::std_dev $values]
    expr {$sigma / ([tcl::mathop::+ {*}$values] / double([llength $values]))}
}

# Leg resistance from the kit data of one corner
proc mimga::sizing::leg_resistance {kit corner design} {
    set res [dict get $kit $corner res]
    expr {[dict get $design rs_units] * ([dict get $res per_um] * [dict get $design rs_l] \
        + 2 * [dict get $res head])}
}

# Output level of least headroom: vcm, the largest ramp and the peak signal
proc mimga::sizing::least_headroom {choices runs cs_low} {
    set current 0.0
    dict for {name figures} $runs {
        set current [expr {max($current, [dict get $figures id_in])}]
    }
    set ramp [mimga::sizing::cm_ramp $current [dict get $choices ti] $cs_low]
    dict create current $current ramp $ramp \
        level [expr {[dict get $choices vcm] + $ramp + [dict get $choices signal_peak]}]
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Appends {group corner item value limit ok} rows to the named list
proc mimga::sizing::record {listname group corner item value limit ok} {
    upvar $listname rows
    lappend rows [list $group $corner $item $value $limit $ok]
}

proc mimga::sizing::headroom_checks {listname runs vdd} {
    upvar $listname rows
    dict for {name figures} $runs {
        set gate [dict get $figures v_gate]
        mimga::sizing::record rows headroom@$vdd $name v_gate [format %.3f $gate] ">= 0.200" \
            [mimga::sizing::gate_level_ok $gate]
        foreach device [mimga::sizing::stage_devices] {
            set margin [dict get $figures margin_$device]
            mimga::sizing::record rows headroom@$vdd $name "vsd-vdsat $device" [format %.3f $margin] \
                ">= 0.100" [mimga::sizing::margin_ok [expr {$margin + 1.0}] 1.0]
        }
    }
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc mimga::sizing::main {argv} {
    variable choices

    # the window comes from the clock table
    dict set choices ti [dict get $mimga::clocks::defaults -ti]
    global here
    set root [file dirname $here]
    set spec_path [file join $root signoff mimga.limits.toml]
    set folder [file join $root build sizing]
    if {[llength $argv] % 2 != 0} {
        error "usage: sizing.tcl ?--spec FILE? ?--out FOLDER?"
    }
    foreach {option value} $argv {
        switch -- $option {
            --spec  { set spec_path $value }
            --out   { set folder [file normalize $value] }
            default { error "unknown option $option" }
        }
    }
    file mkdir $folder

    # specification and kit data
    set spec [mimga::sizing::read_toml $spec_path]
    set corners [mimga::sizing::spec_corners $spec]
    set gm_low [expr {[mimga::sizing::spec_limit $spec gm min] * 1e-3}]
    set gm_high [expr {[mimga::sizing::spec_limit $spec gm max] * 1e-3}]
    set noise_max [mimga::sizing::spec_limit $spec noise max]
    set idd_max [mimga::sizing::spec_limit $spec supply_current max]
    set bw_min [mimga::sizing::spec_limit $spec bandwidth min]
    set kit [mimga::sizing::kit_data $folder $corners $choices]
    set form [dict get $choices form]
    set cs_low [dict get $choices cs]
    dict for {name data} $kit {
        set cs_low [expr {min($cs_low, [dict get $choices cs] * [dict get $data mim] / [dict get $kit tt mim])}]
    }

    # size, run the corners, recentre Gm and settle the output level
    set gm_target [expr {($gm_low + $gm_high) / 2.0 * 0.97}]
    set vout_cm [expr {[dict get $choices vcm] + 0.4 + [dict get $choices signal_peak]}]
    for {set pass 1} {$pass <= [dict get $choices iterations]} {incr pass} {
        set design [mimga::sizing::size_for $kit $choices $gm_target]
        set runs [mimga::sizing::corner_runs $folder $corners $design $vout_cm $form]
        set window [mimga::sizing::gm_window $runs $gm_low $gm_high]
        set centre [expr {([dict get $window low] + [dict get $window high]) / 2.0}]
        set gm_tt [expr {[dict get $runs tt gm_ms] * 1e-3}]
        set headroom [mimga::sizing::least_headroom $choices $runs $cs_low]
        set moved [expr {abs([dict get $headroom level] - $vout_cm)}]
        puts [format "sizing pass %d: Gm(tt) %.4f mS in %.4f to %.4f mS, vout_cm %.3f V, current %.1f %% of sized" \
            $pass [expr {$gm_tt * 1e3}] [expr {[dict get $window low] * 1e3}] \
            [expr {[dict get $window high] * 1e3}] $vout_cm \
            [expr {100.0 * [dict get $runs tt id_in] / [dict get $design expected current]}]]
        set vout_cm [dict get $headroom level]
        if {abs($gm_tt / $centre - 1) < 0.003 && $moved < 0.02} {
            break
        }
        set gm_target [expr {$gm_target * $centre / $gm_tt}]
        if {$pass == [dict get $choices iterations]} {
            error "Gm did not settle in its window in $pass passes"
        }
    }

    # the same point at the low supply
    set low_corners [dict map {name corner} $corners {
        dict set corner vdd [dict get $choices low_supply]
    }]
    set low_runs [dict create]
    dict for {name corner} $low_corners {
        dict set low_runs $name [mimga::sizing::stage_run [file join $folder run $name low] \
            $corner $design $form $vout_cm]
    }

    # Gm mismatch with the bias core's own offsets, at the two corners
    # that bound the window; the split between the halves of the same
    # samples sets the supply-ripple conversion
    set spread [dict create]
    set splits {}
    foreach name {ss_hot ff_cold} {
        set values {}
        for {set seed 1} {$seed <= [dict get $choices mismatch_seeds]} {incr seed} {
            set corner [dict get $corners $name]
            dict set corner seed $seed
            set figures [mimga::sizing::stage_run [file join $folder run $name seed$seed] \
                $corner $design $form $vout_cm]
            lappend values [dict get $figures gm_ms]
            lappend splits [dict get $figures ripple_split]
        }
        dict set spread $name [mimga::sizing::relative_sigma $values]
    }
    set shrunk [mimga::sizing::shrink $window $spread $gm_low $gm_high]
    dict set spread split [mimga::sizing::std_dev $splits]

    # one more pass centres Gm in the window left after 3 sigma
    set centre [expr {([dict get $shrunk low] + [dict get $shrunk high]) / 2.0}]
    set gm_tt [expr {[dict get $runs tt gm_ms] * 1e-3}]
    if {abs($gm_tt / $centre - 1) >= 0.003} {
        set gm_target [expr {$gm_target * $centre / $gm_tt}]
        set design [mimga::sizing::size_for $kit $choices $gm_target]
        set runs [mimga::sizing::corner_runs $folder $corners $design $vout_cm $form]
        set window [mimga::sizing::gm_window $runs $gm_low $gm_high]
        set shrunk [mimga::sizing::shrink $window $spread $gm_low $gm_high]
        puts [format "sizing: Gm(tt) %.4f mS centred in %.4f to %.4f mS after 3 sigma" \
            [expr {[dict get $runs tt gm_ms]}] [expr {[dict get $shrunk low] * 1e3}] \
            [expr {[dict get $shrunk high] * 1e3}]]
    }

    # halves alone
    set halves [dict create]
    dict for {name corner} $corners {
        set run [file join $folder run $name]
        dict set halves $name [mimga::sizing::half_run $run $corner $design \
            [dict get $runs $name v_tail] [dict get $runs $name v_gate] $vout_cm]
    }

    # figures and checks per corner
    set rows {}
    set table {}
    dict for {name figures} $runs {
        set temp [expr {[dict get $corners $name temp] + 273.15}]
        set table_pfet [dict get $kit $name pfet]
        set current [dict get $figures id_in]
        set density [expr {$current / ([dict get $design finger_w] * [dict get $design fingers_in])}]
        set point [mimga::sizing::pfet_point $table_pfet $density]
        set gm [expr {[dict get $point gm] * [dict get $design finger_w] * [dict get $design fingers_in]}]
        set rs [mimga::sizing::leg_resistance $kit $name $design]
        set gm_formula [mimga::sizing::gm_degenerated $gm $rs]
        set gm_sim [expr {[dict get $figures gm_ms] * 1e-3}]
        set half [dict get $halves $name]
        set c [mimga::sizing::noise_c_from_sim [expr {[dict get $half in_half] ** 2}] $temp \
            [dict get $half gm_half]]
        set c_formula [mimga::sizing::noise_factor $temp $gm $rs [dict get $kit $name gamma]]
        set weak [expr {[dict get $design weak_load_units] * ([dict get $kit $name res sheet] / 0.35 \
            * [dict get $design weak_load_l])}]
        set noise_pred [expr {sqrt([mimga::sizing::noise_diff \
            [expr {4 * 1.380649e-23 * $temp * $gm_sim * $c}] \
            [mimga::sizing::noise_weak_load $temp $weak] 0]) * 1e12}]
        set ro [expr {(1 + $gm * $rs) / [dict get $figures gds_in]}]
        set fraction [expr {[dict get $figures tail_ripple] / $gm_sim}]
        set sigma [mimga::sizing::ripple_gain_sigma $fraction [dict get $spread split]]

        dict set table $name [dict create \
            gm_sim [expr {$gm_sim * 1e3}] gm_formula [expr {$gm_formula * 1e3}] \
            gm_id [dict get $point gm_id] df [expr {$gm * $rs}] gamma [dict get $kit $name gamma] \
            c_formula $c_formula c $c \
            noise_pred $noise_pred noise_sim [dict get $figures in_pa] \
            bw [dict get $figures bw_mhz] idd [dict get $figures idd_ma] \
            current [expr {$current * 1e3}] v_gate [dict get $figures v_gate] \
            ripple_fraction $fraction ripple_sigma $sigma ro_kohm [expr {$ro / 1e3}]]

        mimga::sizing::record rows gm $name gm_ms [format %.4f [expr {$gm_sim * 1e3}]] \
            "[expr {$gm_low * 1e3}] to [expr {$gm_high * 1e3}]" \
            [expr {$gm_sim >= $gm_low && $gm_sim <= $gm_high}]
        mimga::sizing::record rows formula $name "Gm formula / simulation" \
            [format %.4f [expr {$gm_formula / $gm_sim}]] "1 +- 0.02" \
            [expr {abs($gm_formula / $gm_sim - 1) <= 0.02}]
        mimga::sizing::record rows formula $name "noise prediction / simulation" \
            [format %.4f [expr {$noise_pred / [dict get $figures in_pa]}]] "1 +- 0.05" \
            [expr {abs($noise_pred / [dict get $figures in_pa] - 1) <= 0.05}]
        mimga::sizing::record rows noise $name in_pa [format %.3f [dict get $figures in_pa]] \
            "<= $noise_max" [expr {[dict get $figures in_pa] <= $noise_max}]
        mimga::sizing::record rows bandwidth $name bw_mhz [format %.0f [dict get $figures bw_mhz]] \
            ">= $bw_min" [expr {[dict get $figures bw_mhz] >= $bw_min}]
        mimga::sizing::record rows supply $name idd_ma [format %.3f [dict get $figures idd_ma]] \
            "<= $idd_max" [expr {[dict get $figures idd_ma] <= $idd_max}]
        mimga::sizing::record rows ripple $name "ripple gain sigma" [format %.2e $sigma] \
            "<= 5e-4" [mimga::sizing::ripple_budget_ok $sigma]
    }
    set gm_tt [expr {[dict get $runs tt gm_ms] * 1e-3}]
    mimga::sizing::record rows mismatch tt "Gm in the 3-sigma window" \
        [format %.4f [expr {$gm_tt * 1e3}]] [format "%.4f to %.4f" [expr {[dict get $shrunk low] * 1e3}] \
        [expr {[dict get $shrunk high] * 1e3}]] \
        [expr {$gm_tt >= [dict get $shrunk low] && $gm_tt <= [dict get $shrunk high]}]
    mimga::sizing::headroom_checks rows $runs 1.8
    mimga::sizing::headroom_checks rows $low_runs [dict get $choices low_supply]

    # path SNDR at the tt point, with the row's least IIP3
    set sndr [mimga::sizing::sndr_peak [dict create gm $gm_tt \
        iip3_dbm [mimga::sizing::spec_limit $spec iip3 min] ti [dict get $choices ti] \
        cs [dict get $choices cs] temp 300.0 bits 10 \
        vout_max_dbm [mimga::sizing::v2_to_dbm [expr {2 * [dict get $choices signal_peak] ** 2}]] \
        vn_in_dbm_hz -174]]

    mimga::sizing::write_report [file join $folder report.txt] $design $table $rows \
        $window $vout_cm $cs_low $sndr $kit $spread
    mimga::sizing::write_params [file join $folder params.tcl] $design $table $vout_cm
    return [list $design $rows $folder]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc mimga::sizing::write_report {path design table rows window vout_cm cs_low sndr kit spread} {
    set handle [open $path w]
    puts $handle "Gm stage sizing, written by sizing/sizing.tcl"
    puts $handle ""
    puts $handle [format "Gm window at tt: %.4f to %.4f mS (corner ratios %.3f to %.3f)" \
        [expr {[dict get $window low] * 1e3}] [expr {[dict get $window high] * 1e3}] \
        [dict get $window ratio_low] [dict get $window ratio_high]]
    puts $handle [format "Gm mismatch sigma over %d seeds: %.2f %% at ss_hot, %.2f %% at ff_cold" \
        [dict get $design mismatch_seeds] [expr {100 * [dict get $spread ss_hot]}] \
        [expr {100 * [dict get $spread ff_cold]}]]
    puts $handle [format "Sigma of the tail ripple's split between the halves, both corners: %.3f %%" \
        [expr {100 * [dict get $spread split]}]]
    puts $handle [format "Output level of least headroom: %.3f V, Cs at its low corner %.2f pF" \
        $vout_cm [expr {$cs_low * 1e12}]]
    puts $handle [format "Path SNDR peak at tt: %.1f dB at %.1f dBm" [dict get $sndr sndr_db] \
        [dict get $sndr pin_dbm]]
    puts $handle ""
    set columns {gm_sim gm_formula gm_id df gamma c_formula c noise_pred noise_sim bw idd current v_gate
        ripple_fraction ripple_sigma ro_kohm}
    puts $handle [format "%-18s %s" figure [join [lmap name [dict keys $table] {format %10s $name}] ""]]
    foreach column $columns {
        set line [format "%-18s" $column]
        dict for {name figures} $table {
            append line [format %10.4g [dict get $figures $column]]
        }
        puts $handle $line
    }
    puts $handle ""
    puts $handle "Kit data"
    dict for {name data} $kit {
        puts $handle [format "  %-8s res_high_po w %.2f: sheet %.1f ohm/sq, head %.1f ohm; mim %.3f fF/um2" \
            $name [dict get $design res_w] [dict get $data res sheet] [dict get $data res head] \
            [expr {[dict get $data mim] * 1e15}]]
    }
    puts $handle ""
    puts $handle "Checks"
    foreach row $rows {
        lassign $row group corner item value limit ok
        puts $handle [format "  %-4s %-14s %-8s %-22s %12s  %s" [expr {$ok ? "ok" : "FAIL"}] \
            $group $corner $item $value $limit]
    }
    close $handle
}

proc mimga::sizing::write_params {path design table vout_cm} {
    set pair [dict create w [dict get $design finger_w] l [dict get $design l_in] \
        fingers [dict get $design fingers_in] dummies 1 mode split]
    set legs [dict create w [dict get $design res_w] l [dict get $design rs_l] \
        units [dict get $design rs_units] legs 2 pattern mirror connect series \
        dummies 1 body VSS tie VSS]
    set handle [open $path w]
    puts $handle "# params.tcl, written by sizing/sizing.tcl; do not edit"
    puts $handle "namespace eval mimga {"
    puts $handle "    variable sized {"
    puts $handle "        input_pair {$pair}"
    puts $handle "        legs {$legs}"
    puts $handle "        vout_cm [format %.3f $vout_cm]"
    puts $handle "        design {[dict remove $design expected]}"
    puts $handle "    }"
    puts $handle "}"
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mimga::sizing::main $argv} result]} {
        puts stderr "sizing: $result"
        exit 1
    }
    set failed {}
    foreach row [lindex $result 1] {
        lassign $row group corner item value limit ok
        if {!$ok && $group eq "headroom@1.8"} {
            lappend failed "$corner $item $value"
        }
    }
    if {[llength $failed] > 0} {
        puts stderr "sizing: headroom at 1.8 V fails: [join $failed {; }]"
        exit 1
    }
    puts "sizing: wrote [file join [lindex $result 2] params.tcl]"
}
