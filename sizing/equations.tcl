# ---------------------------------------------------------------------------
# equations.tcl      Sizing equations of the Gm stage and the path
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {
    variable boltzmann 1.380649e-23
    variable pi        3.141592653589793

    # path parameters of sndr_point and sndr_peak
    variable path_rules {
        gm            positive
        iip3_dbm      dbm
        ti            positive
        cs            positive
        temp          positive
        bits          bits
        vout_max_dbm  dbm
        vn_in_dbm_hz  dbm
    }

    # optional path parameters: the leak's exponential window and the
    # reset noise on the plates, both absent in the reference's model
    variable path_options {
        window_tau    positive
        reset_noise   bits
    }
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

# Returns value as a number after checking it against rule: finite,
# positive, nonnegative, dbm or bits. Only plain decimal text is taken,
# because expr reads 010 as octal 8 and 0x10 as 16. Powers are held to
# +-300 dBm, far past any real signal, so that the products built on them
# stay finite doubles.
proc mimga::sizing::checked {caller name value rule} {
    if {$rule eq "bits"} {
        if {![regexp {^[0-9]+$} $value]} {
            error "$caller: $name '$value' is not a whole number"
        }
        set number [scan $value %d]
        if {$number < 1 || $number > 32} {
            error "$caller: $name $value is outside 1 to 32"
        }
        return $number
    }

    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$caller: $name '$value' is not a number"
    }
    set number [scan $value %g]
    if {$number in {Inf -Inf}} {
        error "$caller: $name $value is not a finite number"
    }

    switch -- $rule {
        finite {}
        positive {
            if {$number <= 0} {
                error "$caller: $name $value must be above zero"
            }
        }
        nonnegative {
            if {$number < 0} {
                error "$caller: $name $value is negative"
            }
        }
        dbm {
            if {abs($number) > 300} {
                error "$caller: $name $value is outside -300 to 300 dBm"
            }
        }
        default {
            error "checked: unknown rule '$rule'"
        }
    }
    return $number
}

# Path parameters with vn_in_dbm_hz defaulted to -174. Unknown keys are
# refused so that a misspelt optional key does not fall back to its default.
proc mimga::sizing::path_checked {caller params} {
    variable path_rules
    variable path_options
    if {[catch {dict size $params}]} {
        error "$caller: params are not a key-value list"
    }
    if {![dict exists $params vn_in_dbm_hz]} {
        dict set params vn_in_dbm_hz -174
    }
    foreach key [dict keys $params] {
        if {![dict exists $path_rules $key] && ![dict exists $path_options $key]} {
            error "$caller: unknown parameter '$key'"
        }
    }

    set result {}
    dict for {key rule} $path_rules {
        if {![dict exists $params $key]} {
            error "$caller: parameter '$key' is missing"
        }
        dict set result $key [checked $caller $key [dict get $params $key] $rule]
    }
    dict for {key rule} $path_options {
        if {[dict exists $params $key]} {
            dict set result $key [checked $caller $key [dict get $params $key] $rule]
        }
    }
    if {[dict exists $result reset_noise] && [dict get $result reset_noise] > 1} {
        error "$caller: reset_noise [dict get $result reset_noise] is neither 0 nor 1"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Degenerated Gm stage
# ---------------------------------------------------------------------------

# Body tied to the source, so no gmb term
proc mimga::sizing::gm_degenerated {gm rs} {
    set gm [checked gm_degenerated gm $gm positive]
    set rs [checked gm_degenerated rs $rs nonnegative]
    expr {$gm / (1.0 + $gm * $rs)}
}

proc mimga::sizing::df_prime {gm_over_i current rs} {
    set gm_over_i [checked df_prime gm_over_i $gm_over_i positive]
    set current   [checked df_prime current   $current   positive]
    set rs        [checked df_prime rs        $rs        nonnegative]
    expr {$gm_over_i * $current * $rs}
}

# ---------------------------------------------------------------------------
# Noise of one half
# ---------------------------------------------------------------------------

# Output noise current of one degenerated half, A^2/Hz
proc mimga::sizing::noise_half {temp gm rs gamma} {
    variable boltzmann
    set temp  [checked noise_half temp  $temp  positive]
    set gm    [checked noise_half gm    $gm    positive]
    set rs    [checked noise_half rs    $rs    nonnegative]
    set gamma [checked noise_half gamma $gamma positive]

    set degenerated [expr {$gm / (1.0 + $gm * $rs)}]
    set four_kt     [expr {4.0 * $boltzmann * $temp}]
    set leg         [expr {$four_kt * $rs * $degenerated**2}]
    set device      [expr {$four_kt * $gamma * $gm * ($degenerated / $gm)**2}]
    expr {$leg + $device}
}

# Noise factor c of one half, referred to 4kT Gm
proc mimga::sizing::noise_factor {temp gm rs gamma} {
    set temp  [checked noise_factor temp  $temp  positive]
    set gm    [checked noise_factor gm    $gm    positive]
    set rs    [checked noise_factor rs    $rs    nonnegative]
    set gamma [checked noise_factor gamma $gamma positive]
    expr {($gm * $rs + $gamma) / (1.0 + $gm * $rs)}
}

# c from the simulated output noise of one half, A^2/Hz
proc mimga::sizing::noise_c_from_sim {density temp gm_half} {
    variable boltzmann
    set density [checked noise_c_from_sim density $density positive]
    set temp    [checked noise_c_from_sim temp    $temp    positive]
    set gm_half [checked noise_c_from_sim gm_half $gm_half positive]
    expr {$density / (4.0 * $boltzmann * $temp * $gm_half)}
}

# ---------------------------------------------------------------------------
# Differential output noise
# ---------------------------------------------------------------------------

# Density of iop - ion. Half and load are per side, other is differential.
proc mimga::sizing::noise_diff {half_density load_density other_density} {
    set half_density  [checked noise_diff half_density  $half_density  nonnegative]
    set load_density  [checked noise_diff load_density  $load_density  nonnegative]
    set other_density [checked noise_diff other_density $other_density nonnegative]
    expr {2.0 * $half_density + 2.0 * $load_density + $other_density}
}

# Load carrying current with a drop, taken as a resistor of drop/current
proc mimga::sizing::noise_load {temp current drop} {
    variable boltzmann
    set temp    [checked noise_load temp    $temp    positive]
    set current [checked noise_load current $current positive]
    set drop    [checked noise_load drop    $drop    positive]
    expr {4.0 * $boltzmann * $temp * $current / $drop}
}

proc mimga::sizing::noise_weak_load {temp r} {
    variable boltzmann
    set temp [checked noise_weak_load temp $temp positive]
    set r    [checked noise_weak_load r    $r    positive]
    expr {4.0 * $boltzmann * $temp / $r}
}

# ---------------------------------------------------------------------------
# SNDR of one path
# ---------------------------------------------------------------------------

# Path model of "Design of the Transconductance Amplifier for Frequency
# Domain Sampling Receiver", Section 2-3, equations 2-1 to 2-17. Powers
# are in dBm on 50 ohm, voltages are rms.

proc mimga::sizing::dbm_to_v2 {p_dbm} {
    set p_dbm [checked dbm_to_v2 p_dbm $p_dbm dbm]
    expr {0.05 * 10.0**($p_dbm / 10.0)}
}

proc mimga::sizing::v2_to_dbm {v2} {
    set v2 [checked v2_to_dbm v2 $v2 positive]
    expr {10.0 * log10($v2 / 0.05)}
}

# Terms at one input power; params and pin_dbm are checked by the caller
proc mimga::sizing::path_terms {params pin_dbm} {
    variable boltzmann
    variable pi
    dict with params {}
    set mixer [expr {(2.0 / $pi)**2}]

    # window: the rectangle of length ti, or the leak's exponential of
    # time constant window_tau over the same length. gain is the weight
    # of a constant current against the rectangle, energy the integral of
    # the squared weight.
    set gain 1.0
    set energy $ti
    if {[info exists window_tau]} {
        set gain [expr {1.0 - [leak_loss $ti $window_tau]}]
        set energy [expr {$window_tau / 2.0 * (1.0 - exp(-2.0 * $ti / $window_tau))}]
    }

    # signal, all power at f_LO
    set signal_current [expr {[dbm_to_v2 $pin_dbm] * $gm**2 * $mixer}]
    set sig_v2 [expr {$signal_current * ($gain * $ti / $cs)**2}]

    # input and Gm noise through the window
    set noise_current [expr {([dbm_to_v2 $vn_in_dbm_hz] * $gm**2
        + 4.0 * $boltzmann * $temp * $gm) * $mixer}]
    set noise_v2 [expr {$noise_current * $energy / (2.0 * $cs**2)}]

    # reset noise, kT/Cs on each plate of the differential pair
    if {[info exists reset_noise] && $reset_noise} {
        set noise_v2 [expr {$noise_v2 + 2.0 * $boltzmann * $temp / $cs}]
    }

    # third-order product, windowed as the signal
    set im3_v2 [expr {$sig_v2 * 10.0**(-2.0 * ($iip3_dbm - $pin_dbm) / 10.0)}]

    # quantisation, full scale as rms of a sine
    set full_v2 [dbm_to_v2 $vout_max_dbm]
    set lsb [expr {2.0 * sqrt(2.0 * $full_v2) / 2.0**$bits}]
    set quant_v2 [expr {$lsb**2 / 12.0}]

    set sndr_db [expr {10.0 * log10($sig_v2 / ($im3_v2 + $noise_v2 + $quant_v2))}]
    dict create \
        sig_v2    $sig_v2 \
        noise_v2  $noise_v2 \
        im3_v2    $im3_v2 \
        quant_v2  $quant_v2 \
        sndr_db   $sndr_db \
        over      [expr {$sig_v2 > $full_v2}]
}

proc mimga::sizing::sndr_point {params pin_dbm} {
    set params  [path_checked sndr_point $params]
    set pin_dbm [checked sndr_point pin_dbm $pin_dbm dbm]
    path_terms $params $pin_dbm
}

# Best SNDR over an input sweep, skipping points over full scale
proc mimga::sizing::sndr_peak {params {pin_low -80} {pin_high 0} {step 0.1}} {
    set params   [path_checked sndr_peak $params]
    set pin_low  [checked sndr_peak pin_low  $pin_low  dbm]
    set pin_high [checked sndr_peak pin_high $pin_high dbm]
    set step     [checked sndr_peak step     $step     positive]
    if {$pin_high < $pin_low} {
        error "sndr_peak: pin_high $pin_high is below pin_low $pin_low"
    }
    set span [expr {($pin_high - $pin_low) / $step}]
    if {$span > 1e6} {
        error "sndr_peak: step $step gives more than a million points"
    }
    set count [expr {int(floor($span + 1e-9)) + 1}]

    # Each point is rounded to 1e-9 dB so that a 0.1 dB sweep reports
    # -21.6 rather than -21.599999999999994.
    set best ""
    for {set index 0} {$index < $count} {incr index} {
        set pin [expr {round(($pin_low + $index * $step) * 1e9) / 1e9}]
        set point [path_terms $params $pin]
        if {[dict get $point over]} {
            continue
        }
        set sndr [dict get $point sndr_db]
        if {$best eq "" || $sndr > $best} {
            set best     $sndr
            set best_pin $pin
        }
    }

    if {$best eq ""} {
        error "sndr_peak: every point from $pin_low to $pin_high dBm is over full scale"
    }
    dict create sndr_db $best pin_dbm $best_pin
}

# ---------------------------------------------------------------------------
# Charge leak
# ---------------------------------------------------------------------------

# One side, with the mixer input node recharged at every LO edge
proc mimga::sizing::lo_leak_resistance {f_lo c_out} {
    set f_lo  [checked lo_leak_resistance f_lo  $f_lo  positive]
    set c_out [checked lo_leak_resistance c_out $c_out positive]
    expr {1.0 / (4.0 * $f_lo * $c_out)}
}

proc mimga::sizing::leak_tau {ro r_lo cs} {
    set ro   [checked leak_tau ro   $ro   positive]
    set r_lo [checked leak_tau r_lo $r_lo positive]
    set cs   [checked leak_tau cs   $cs   positive]
    expr {$ro * $r_lo / ($ro + $r_lo) * $cs}
}

# Fraction of a constant current's charge lost by the end of the window.
# Below Ti/tau = 1e-3 the series is used, because the closed form
# subtracts two numbers that agree in their first digits.
proc mimga::sizing::leak_loss {ti tau} {
    set ti  [checked leak_loss ti  $ti  positive]
    set tau [checked leak_loss tau $tau positive]
    set ratio [expr {$ti / $tau}]
    if {$ratio < 1e-3} {
        return [expr {$ratio / 2.0 - $ratio**2 / 6.0 + $ratio**3 / 24.0
            - $ratio**4 / 120.0}]
    }
    expr {1.0 - (1.0 - exp(-$ratio)) / $ratio}
}

# ---------------------------------------------------------------------------
# Sampling window and hand-over
# ---------------------------------------------------------------------------

# Integration time of a branch, the window less the gap and the dump
proc mimga::sizing::integration_time {ti tg t_d} {
    set ti  [checked integration_time ti  $ti  positive]
    set tg  [checked integration_time tg  $tg  nonnegative]
    set t_d [checked integration_time t_d $t_d nonnegative]
    if {$tg + $t_d >= $ti} {
        error "integration_time: tg $tg and t_d $t_d leave nothing of ti $ti"
    }
    expr {$ti - $tg - $t_d}
}

# Response of a rectangular window of length t at 1/ti, against DC
proc mimga::sizing::window_response {ti t} {
    variable pi
    set ti [checked window_response ti $ti positive]
    set t  [checked window_response t  $t  positive]
    set x [expr {$pi * $t / $ti}]
    expr {abs(sin($x)) / $x}
}

# Response at 1/ti of the leak's window: charge entering at time s of a
# window of length t reaches its end weighted by exp(-(t - s)/tau)
proc mimga::sizing::exp_window_response {ti t tau} {
    variable pi
    set ti  [checked exp_window_response ti  $ti  positive]
    set t   [checked exp_window_response t   $t   positive]
    set tau [checked exp_window_response tau $tau positive]
    set omega [expr {2.0 * $pi / $ti}]
    set decay [expr {exp(-$t / $tau)}]
    set real [expr {cos($omega * $t) - $decay}]
    set imag [expr {-sin($omega * $t)}]
    set pole [expr {hypot(1.0 / $tau, $omega)}]
    expr {hypot($real, $imag) / $pole / ($tau * (1.0 - $decay))}
}

proc mimga::sizing::ratio_db {ratio} {
    set ratio [checked ratio_db ratio $ratio positive]
    expr {20.0 * log10($ratio)}
}

# Rise of a floating output node over the widest gap
proc mimga::sizing::gap_swing {current tg t_skew c_out} {
    set current [checked gap_swing current $current nonnegative]
    set tg      [checked gap_swing tg      $tg      positive]
    set t_skew  [checked gap_swing t_skew  $t_skew  nonnegative]
    set c_out   [checked gap_swing c_out   $c_out   positive]
    expr {$current * ($tg + 2.0 * $t_skew) / $c_out}
}

# LSB of a converter whose differential input spans +-2 full_scale, with
# full_scale the peak of one side
proc mimga::sizing::lsb {full_scale bits} {
    set full_scale [checked lsb full_scale $full_scale positive]
    set bits       [checked lsb bits       $bits       bits]
    expr {4.0 * $full_scale / 2.0**$bits}
}

# Charge of the mixer input node carried onto the fresh plates, in LSB
proc mimga::sizing::carry_lsb {c_out v_diff cs lsb} {
    set c_out  [checked carry_lsb c_out  $c_out  nonnegative]
    set v_diff [checked carry_lsb v_diff $v_diff nonnegative]
    set cs     [checked carry_lsb cs     $cs     positive]
    set lsb    [checked carry_lsb lsb    $lsb    positive]
    expr {$c_out * $v_diff / $cs / $lsb}
}

# The carry left after the dump drains it through the reset switch
proc mimga::sizing::dump_carry {carry t_d r_rst cs} {
    set carry [checked dump_carry carry $carry nonnegative]
    set t_d   [checked dump_carry t_d   $t_d   nonnegative]
    set r_rst [checked dump_carry r_rst $r_rst positive]
    set cs    [checked dump_carry cs    $cs    positive]
    expr {$carry * exp(-$t_d / ($r_rst * $cs))}
}

# Largest output of one side: a tail-fed half swings its current by at
# most its DC current, and the converter's full scale bounds it too
proc mimga::sizing::full_scale_drive {full_scale current t cs} {
    variable pi
    set full_scale [checked full_scale_drive full_scale $full_scale positive]
    set current    [checked full_scale_drive current    $current    positive]
    set t          [checked full_scale_drive t          $t          positive]
    set cs         [checked full_scale_drive cs         $cs         positive]
    expr {min($full_scale, 2.0 / $pi * $current * $t / $cs)}
}

# Droop of the leak's window that costs cost_db of the SNDR peak of the
# rectangular window, by bisection on the window's time constant
proc mimga::sizing::droop_limit {params {cost_db 1.0}} {
    set params  [path_checked droop_limit $params]
    set cost_db [checked droop_limit cost_db $cost_db positive]
    if {[dict exists $params window_tau]} {
        error "droop_limit: params already hold a window_tau"
    }
    set ti [dict get $params ti]
    set flat [dict get [sndr_peak $params -80 0 0.01] sndr_db]
    set target [expr {$flat - $cost_db}]

    # the SNDR peak falls as tau shrinks
    set low [expr {$ti / 100.0}]
    set high [expr {$ti * 1e6}]
    set at_low [dict get [sndr_peak [dict replace $params window_tau $low] -80 0 0.01] sndr_db]
    if {$at_low > $target} {
        error "droop_limit: even tau = ti/100 costs less than $cost_db dB"
    }
    for {set step 0} {$step < 32} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set peak [dict get [sndr_peak [dict replace $params window_tau $middle] -80 0 0.01] sndr_db]
        if {$peak > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set tau [expr {sqrt($low * $high)}]
    dict create droop [leak_loss $ti $tau] tau $tau sndr_flat $flat \
        sndr_limit [dict get [sndr_peak [dict replace $params window_tau $tau] -80 0 0.01] sndr_db]
}

# Common-mode ramp of the current-mode output on the sampling capacitor
proc mimga::sizing::cm_ramp {current ti cs} {
    set current [checked cm_ramp current $current nonnegative]
    set ti      [checked cm_ramp ti      $ti      positive]
    set cs      [checked cm_ramp cs      $cs      positive]
    expr {$current * $ti / $cs}
}

# ---------------------------------------------------------------------------
# Supply ripple
# ---------------------------------------------------------------------------

# The tail ripple i_t divides between the halves in proportion to their
# Gm. With Gm_p = Gm (1 + delta/2) and Gm_n = Gm (1 - delta/2) this gives
# i_p - i_n = i_t (Gm_p - Gm_n) / (Gm_p + Gm_n) = i_t delta/2. Referred to
# the input through Gm, the ripple gain is tail_fraction delta/2, and its
# standard deviation is tail_fraction sigma_delta/2.
proc mimga::sizing::ripple_gain_sigma {tail_fraction sigma_delta} {
    set tail_fraction [checked ripple_gain_sigma tail_fraction $tail_fraction nonnegative]
    set sigma_delta   [checked ripple_gain_sigma sigma_delta   $sigma_delta   nonnegative]
    expr {$tail_fraction * $sigma_delta / 2.0}
}

proc mimga::sizing::ripple_budget_ok {sigma {budget 5e-4}} {
    set sigma  [checked ripple_budget_ok sigma  $sigma  nonnegative]
    set budget [checked ripple_budget_ok budget $budget positive]
    expr {$sigma <= $budget}
}

# ---------------------------------------------------------------------------
# Headroom
# ---------------------------------------------------------------------------

# Gate voltage measured from VSS
proc mimga::sizing::gate_level_ok {v_gate {floor 0.2}} {
    set v_gate [checked gate_level_ok v_gate $v_gate finite]
    set floor  [checked gate_level_ok floor  $floor  nonnegative]
    expr {$v_gate >= $floor}
}

# The difference is allowed 1 pV of rounding so that a device set exactly
# at the margin passes (0.3 - 0.2 is below 0.1 in doubles).
proc mimga::sizing::margin_ok {vsd vdsat {margin 0.1}} {
    set vsd    [checked margin_ok vsd    $vsd    finite]
    set vdsat  [checked margin_ok vdsat  $vdsat  nonnegative]
    set margin [checked margin_ok margin $margin nonnegative]
    expr {$vsd - $vdsat >= $margin - 1e-12}
}
