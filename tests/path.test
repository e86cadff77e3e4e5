# ---------------------------------------------------------------------------
# path.test      Path sizing against hand figures and its limits
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing path.tcl]

set cases [file join $root tests cases path]
set folder [file join $root build test path]
file delete -force $folder
file mkdir $folder

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Equations against the plan's hand figures
# ---------------------------------------------------------------------------

set t_plan [mimga::sizing::integration_time 20e-9 125e-12 0.4e-9]

test time-plan {Ti less the gap and the dump is 19.475 ns} -body {
    format %.4f [expr {$t_plan * 1e9}]
} -result 19.4750

test time-none-left {a gap and dump that fill the window fail} -body {
    mimga::sizing::integration_time 20e-9 10e-9 10e-9
} -returnCodes error -match glob -result {integration_time: tg * leave nothing of ti *}

# |sin(pi T/Ti)| / (pi T/Ti) with T/Ti = 0.97375: sin(3.05915) = 0.082392
test window-plan {the time between windows leaves -31.4 dB at 1/Ti} -body {
    format %.2f [mimga::sizing::ratio_db [mimga::sizing::window_response 20e-9 $t_plan]]
} -result -31.40

test window-gap-only {tg alone leaves about -44 dB} -body {
    format %.1f [mimga::sizing::ratio_db [mimga::sizing::window_response 20e-9 19.875e-9]]
} -result -44.0

# 15 pF against 4 * 500 MHz * 210 fF: tau = 35.714 ns, T/tau = 0.54530,
# droop = 1 - 1.83386 * (1 - 0.57963) = 22.91 %
set tau_plan [expr {15e-12 / (4 * 500e6 * 210e-15)}]

test droop-plan {15 pF and 210 fF at 500 MHz lose 22.9 %} -body {
    format %.2f [expr {100 * [mimga::sizing::leak_loss $t_plan $tau_plan]}]
} -result 22.92

# the same window's response at 1/Ti, |exp(-j w T) - exp(-T/tau)| over
# |1/tau - j w| tau (1 - exp(-T/tau)): 0.44216 / 3.1542e8 / 1.5013e-8
test exp-window-plan {the leak's window passes about -21 dB at 1/Ti} -body {
    format %.2f [mimga::sizing::ratio_db [mimga::sizing::exp_window_response 20e-9 $t_plan $tau_plan]]
} -result -20.66

test exp-window-long {a long time constant tends to the rectangle} -body {
    set long [mimga::sizing::exp_window_response 20e-9 $t_plan 1e-3]
    set flat [mimga::sizing::window_response 20e-9 $t_plan]
    expr {abs($long / $flat - 1) < 1e-3}
} -result 1

# 0.19 mA over tg + 2 t_skew = 225 ps on 210 fF
test gap-plan {0.19 mA floats 210 fF up by 0.204 V in the widest gap} -body {
    format %.4f [mimga::sizing::gap_swing 0.19e-3 125e-12 50e-12 210e-15]
} -result 0.2036

# 210 fF x 0.2 V / 15 pF = 2.8 mV, against 0.4 V / 1024 = 390.6 uV
test carry-plan {the carry without the dump is about 7 LSB} -body {
    set step [mimga::sizing::lsb 0.1 10]
    list [format %.4f [expr {$step * 1e3}]] [format %.3f [mimga::sizing::carry_lsb 210e-15 0.2 15e-12 $step]]
} -result {0.3906 7.168}

# 6 ohm x 16.5 pF = 99 ps, 0.4 ns of dump: 7.168 x exp(-4.0404) = 0.1261
test dump-plan {the dump leaves about 0.13 LSB} -body {
    format %.4f [mimga::sizing::dump_carry 7.168 0.4e-9 6 16.5e-12]
} -result 0.1261

# (2/pi) x 76 uA x 19.475 ns / 15 pF = 62.8 mV at ss_cold, below 0.1 V
test full-scale-current {the current bounds the drive at a small current} -body {
    format %.4f [mimga::sizing::full_scale_drive 0.1 76e-6 $t_plan 15e-12]
} -result 0.0628

test full-scale-converter {the converter bounds the drive at a large current} -body {
    mimga::sizing::full_scale_drive 0.1 190e-6 $t_plan 15e-12
} -result 0.1

foreach {name call message} {
    gap-garbled   {gap_swing 0.19mA 125e-12 50e-12 210e-15} {gap_swing: current '0.19mA' is not a number}
    gap-zero-c    {gap_swing 0.19e-3 125e-12 50e-12 0}      {gap_swing: c_out 0 must be above zero}
    carry-neg     {carry_lsb -1e-15 0.2 15e-12 1e-3}        {carry_lsb: c_out -1e-15 is negative}
    dump-zero-r   {dump_carry 7 0.4e-9 0 15e-12}            {dump_carry: r_rst 0 must be above zero}
    lsb-bits      {lsb 0.1 10.5}                            {lsb: bits '10.5' is not a whole number}
    window-zero   {window_response 20e-9 0}                 {window_response: t 0 must be above zero}
    exp-garbled   {exp_window_response 20e-9 19e-9 x}       {exp_window_response: tau 'x' is not a number}
    drive-zero-i  {full_scale_drive 0.1 0 19e-9 15e-12}     {full_scale_drive: current 0 must be above zero}
} {
    test equation-$name "a garbled or impossible argument fails ($name)" -body {
        mimga::sizing::[lindex $call 0] {*}[lrange $call 1 end]
    } -returnCodes error -result $message
}

# ---------------------------------------------------------------------------
# SNDR with the leak's window and the droop limit
# ---------------------------------------------------------------------------

set sndr_base [dict create gm 0.48e-3 iip3_dbm 10 ti $t_plan cs 15e-12 temp 300.15 bits 10 \
    vout_max_dbm [mimga::sizing::v2_to_dbm 0.02] reset_noise 1]

# The procedure by hand at one point: signal, Gm noise through the
# window's energy, 2kT/Cs, the product and the quantisation
proc sndr_by_hand {params pin} {
    dict with params {}
    set k 1.380649e-23
    set pi 3.141592653589793
    set gain 1.0
    set energy $ti
    if {[info exists window_tau]} {
        set gain [expr {$window_tau / $ti * (1 - exp(-$ti / $window_tau))}]
        set energy [expr {$window_tau / 2 * (1 - exp(-2 * $ti / $window_tau))}]
    }
    set v_in [expr {0.05 * 10 ** ($pin / 10.0)}]
    set signal [expr {$v_in * $gm ** 2 * (2 / $pi) ** 2 * ($gain * $ti / $cs) ** 2}]
    set density [expr {(0.05 * 10 ** (-174 / 10.0) * $gm ** 2 + 4 * $k * $temp * $gm) * (2 / $pi) ** 2}]
    set noise [expr {$density * $energy / (2 * $cs ** 2) + 2 * $k * $temp / $cs}]
    set product [expr {$signal * 10 ** (-2 * ($iip3_dbm - $pin) / 10.0)}]
    set full [expr {0.05 * 10 ** ($vout_max_dbm / 10.0)}]
    set step [expr {2 * sqrt(2 * $full) / 2 ** $bits}]
    expr {10 * log10($signal / ($product + $noise + $step ** 2 / 12))}
}

test sndr-window-hand {the windowed point agrees with the hand evaluation} -body {
    set params [dict replace $sndr_base window_tau $tau_plan]
    set point [mimga::sizing::sndr_point $params -13.0]
    expr {abs([dict get $point sndr_db] - [sndr_by_hand $params -13.0]) < 1e-6}
} -result 1

test sndr-reset-noise {the reset noise adds 2kT/Cs} -body {
    set with [mimga::sizing::sndr_point $sndr_base -40]
    set without [mimga::sizing::sndr_point [dict remove $sndr_base reset_noise] -40]
    format %.4e [expr {[dict get $with noise_v2] - [dict get $without noise_v2]}]
} -result [format %.4e [expr {2 * 1.380649e-23 * 300.15 / 15e-12}]]

test sndr-reset-noise-two {reset_noise of 2 fails} -body {
    mimga::sizing::sndr_point [dict replace $sndr_base reset_noise 2] -20
} -returnCodes error -result {sndr_point: reset_noise 2 is neither 0 nor 1}

test sndr-window-garbled {a garbled window time constant fails} -body {
    mimga::sizing::sndr_point [dict replace $sndr_base window_tau 35ns] -20
} -returnCodes error -result {sndr_point: window_tau '35ns' is not a number}

set limit [mimga::sizing::droop_limit $sndr_base 1.0]

test droop-limit-cost {the limit's window costs 1 dB of the peak} -body {
    format %.3f [expr {[dict get $limit sndr_flat] - [dict get $limit sndr_limit]}]
} -result 1.000

test droop-limit-hand {the limit's peak is the hand evaluation at its input} -body {
    set params [dict replace $sndr_base window_tau [dict get $limit tau]]
    set peak [mimga::sizing::sndr_peak $params -80 0 0.01]
    list [expr {abs([sndr_by_hand $params [dict get $peak pin_dbm]] - [dict get $limit sndr_limit]) < 1e-3}] \
        [expr {abs([dict get $limit droop] - (1 - [dict get $limit tau] / $t_plan \
            * (1 - exp(-$t_plan / [dict get $limit tau])))) < 1e-9}]
} -result {1 1}

test droop-limit-order {a dearer cost allows more droop} -body {
    expr {[dict get [mimga::sizing::droop_limit $sndr_base 2.0] droop] > [dict get $limit droop]}
} -result 1

test droop-limit-window-given {params that already hold a window fail} -body {
    mimga::sizing::droop_limit [dict replace $sndr_base window_tau 1e-8]
} -returnCodes error -result {droop_limit: params already hold a window_tau}

# ---------------------------------------------------------------------------
# Checks just past each limit
# ---------------------------------------------------------------------------

set choices $mimga::sizing::path_choices

# A passing table: every corner like tt
set good_corner {ron 100.0 ro 150e3 r_rst 5.0 collapse 0.9 carry_dump 0.1 gap_swing 0.2
    droop_500 0.1}
set good {}
foreach name {tt ss_hot ss_cold ff_hot ff_cold} {
    dict set good $name $good_corner
}

# The passing table with one figure changed
proc changed {corner key value} {
    global good
    set table $good
    dict set table $corner $key $value
    return $table
}

proc failed {rows} {
    lmap row $rows {
        if {[lindex $row 5]} continue
        list [lindex $row 0] [lindex $row 1]
    }
}

test checks-pass {a table inside every limit passes} -body {
    failed [mimga::sizing::path_checks $good -31.0 0.6 0.15 $choices]
} -result {}

foreach {name corner key edge past group} {
    ron        ss_cold ron        750.0   750.1   switch
    reset      ss_cold r_rst      6.0     6.001   reset
    dump       ss_hot  carry_dump 0.25    0.2501  dump
    droop      ff_hot  droop_500  0.15    0.1501  droop
} {
    test checks-$name-edge "$key at its limit passes" -body {
        failed [mimga::sizing::path_checks [changed $corner $key $edge] -31.0 0.6 0.15 $choices]
    } -result {}

    test checks-$name-past "$key just past its limit fails" -body {
        failed [mimga::sizing::path_checks [changed $corner $key $past] -31.0 0.6 0.15 $choices]
    } -result [list [list $group $corner]]
}

test checks-window {a window response just above -30 dB fails} -body {
    list [failed [mimga::sizing::path_checks $good -30.0 0.6 0.15 $choices]] \
        [failed [mimga::sizing::path_checks $good -29.99 0.6 0.15 $choices]]
} -result {{} {{window all}}}

test checks-ramp {a held level just above the collapse fails at that corner} -body {
    failed [mimga::sizing::path_checks [changed ss_cold collapse 0.5999] -31.0 0.6 0.15 $choices]
} -result {{ramp ss_cold}}

test checks-gap {a gap swing that reaches just past the collapse at ff_hot fails} -body {
    list [failed [mimga::sizing::path_checks [changed ff_hot gap_swing 0.3] -31.0 0.6 0.15 $choices]] \
        [failed [mimga::sizing::path_checks [changed ff_hot gap_swing 0.3001] -31.0 0.6 0.15 $choices]]
} -result {{} {{gap ff_hot}}}

test checks-missing {a table without a corner fails} -body {
    mimga::sizing::path_checks [dict remove $good ff_hot] -31.0 0.6 0.15 $choices
} -returnCodes error -match glob -result {*ff_hot*}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test sized-missing {a missing sizing output fails} -body {
    mimga::sizing::read_sized [file join $cases no_such_params.tcl]
} -returnCodes error -match glob -result {path: cannot read *no_such_params.tcl; run make sizing}

test sized-garbled {a sizing output with a garbled Cs fails} -body {
    mimga::sizing::read_sized [file join $cases params_garbled.tcl]
} -returnCodes error -match glob -result {path: the design of * has no number cs}

test sized-no-level {a sizing output without vout_cm fails} -body {
    mimga::sizing::read_sized [file join $cases params_no_level.tcl]
} -returnCodes error -match glob -result {path: * has no number vout_cm}

test path-missing {a missing switch sizing fails} -body {
    mimga::sizing::read_path [file join $cases no_such_path.tcl]
} -returnCodes error -match glob -result {path: cannot read *no_such_path.tcl; run make build/sizing/path.tcl}

test path-garbled {a switch sizing with a garbled figure fails} -body {
    mimga::sizing::read_path [file join $cases path_garbled.tcl]
} -returnCodes error -match glob -result {path: * has no number ro at ss_cold}

test report-row-missing {a sizing report without the row fails} -body {
    mimga::sizing::report_row [file join $root tests cases table_no_header.txt] gm_sim
} -returnCodes error -match glob -result {path: * has no table row gm_sim}

test report-row-short {a row short of a corner fails} -body {
    mimga::sizing::report_row [file join $cases report_short.txt] gm_sim
} -returnCodes error -match glob -result {path: row gm_sim of * is short}

test report-row-garbled {a sizing report with a garbled figure fails} -body {
    mimga::sizing::report_row [file join $cases report_garbled.txt] gm_sim
} -returnCodes error -match glob -result {path: row gm_sim of * holds '0.4x' at ss_hot}

test wiring-sum {the wiring of a net and its pieces is summed} -body {
    format %.4e [mimga::sizing::wiring_cap [file join $cases wiring.spice] in_p]
} -result 3.5000e-15

test wiring-missing-net {a net without wiring fails} -body {
    mimga::sizing::wiring_cap [file join $cases wiring.spice] out_p
} -returnCodes error -match glob -result {path: * holds no wiring capacitance on out_p}

test wiring-garbled {a garbled capacitance fails} -body {
    mimga::sizing::wiring_cap [file join $cases wiring_garbled.spice] in_p
} -returnCodes error -match glob -result {path: * holds a capacitance '1.0fF' on in_p}

test mixer-missing {a missing extracted mixer fails} -body {
    mimga::sizing::mixer_input_cap $folder {} [file join $cases no_such_mixer.spice] 0.5 0.2 50e6
} -returnCodes error -match glob -result {path: cannot read *; run make build/extracted/mixer.spice}

# ---------------------------------------------------------------------------
# Switch runs on the kit
# ---------------------------------------------------------------------------

set corners [mimga::sizing::spec_corners [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]]
set cold [dict get $corners ss_cold]
set ron_two [mimga::sizing::switch_ron [file join $folder kit ss_cold] $cold {2.0 0.15 2} 0.5 0.2]
set ron_four [mimga::sizing::switch_ron [file join $folder kit ss_cold] $cold {2.0 0.15 4} 0.5 0.2]
set cold [dict create ss_cold $cold]

test ron-halves {twice the fingers give half the on-resistance within 5 %} -body {
    close_to [expr {$ron_two / $ron_four}] 2.0 0.05
} -result 1

test fingers-edge {a bound just above two fingers' resistance takes two} -body {
    lindex [mimga::sizing::fingers_for [file join $folder kit] $cold 2.0 0.15 0.5 0.2 \
        [expr {$ron_two * 1.0001}]] 0
} -result 2

test fingers-past {a bound just below it takes four} -body {
    lindex [mimga::sizing::fingers_for [file join $folder kit] $cold 2.0 0.15 0.5 0.2 \
        [expr {$ron_two * 0.9999}]] 0
} -result 4

test fingers-series {two switches in series count twice} -body {
    lindex [mimga::sizing::fingers_for [file join $folder kit] $cold 2.0 0.15 0.5 0.2 \
        [expr {$ron_two * 1.5}] 2] 0
} -result 4

test fingers-worst {the worst of two corners decides, in both orders} -body {
    set hot [dict get $corners ff_hot]
    set ron_hot [mimga::sizing::switch_ron [file join $folder kit ff_hot] $hot {2.0 0.15 2} 0.5 0.2]
    set bound [expr {max($ron_two, $ron_hot) * 0.9999}]
    set both [dict merge $cold [dict create ff_hot $hot]]
    set turned [dict create ff_hot $hot ss_cold [dict get $cold ss_cold]]
    list [lindex [mimga::sizing::fingers_for [file join $folder kit] $both 2.0 0.15 0.5 0.2 $bound] 0] \
        [lindex [mimga::sizing::fingers_for [file join $folder kit] $turned 2.0 0.15 0.5 0.2 $bound] 0]
} -result {4 4}

test fingers-none {a bound that 64 fingers cannot meet fails} -body {
    mimga::sizing::fingers_for [file join $folder kit] $cold 2.0 0.15 0.5 0.2 0.1
} -returnCodes error -match glob -result {path: 64 fingers of 2.0 um leave the switch above 0.1 ohm}

# ---------------------------------------------------------------------------
# The sized path at tt against hand figures
# ---------------------------------------------------------------------------

set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
set report_path [file join $root build sizing path_report.txt]

# A figure of the path report by row and corner
proc path_value {row corner} {
    global report_path
    dict get [mimga::sizing::report_row $report_path $row] $corner
}

set timing [mimga::sizing::path_timing]
set tt [dict get $sized corners tt]
set c_total [expr {[path_value c_total tt] * 1e-15}]
set cs [expr {[path_value cs tt] * 1e-12}]
set t [dict get $timing t]

test hand-c-total {C_out in all is the stage's and the extracted mixer's} -body {
    close_to $c_total [expr {[dict get $tt c_gm] + [path_value c_mix tt] * 1e-15}] 0.002
} -result 1

# The extracted mixer's devices carry their drawn junctions, so its input
# should read as the kit model of the switches plus the extracted wiring
test mixer-input-kit {the extracted mixer input against the kit switches and its wiring, within 20 %} -body {
    set wiring [mimga::sizing::wiring_cap [file join $root build extracted mixer.spice] in_p]
    close_to [expr {[path_value c_mix tt] * 1e-15}] [expr {[dict get $tt c_sw] + $wiring}] 0.2
} -result 1

# tau = Cs (Ro || 1/(4 f C)) at 500 MHz, droop 1 - (tau/T)(1 - exp(-T/tau))
test hand-leak-500 {the leak and droop at 500 MHz} -body {
    set r_lo [expr {1.0 / (4 * 500e6 * $c_total)}]
    set ro [dict get $tt ro]
    set tau [expr {$cs * $ro * $r_lo / ($ro + $r_lo)}]
    set droop [expr {1 - $tau / $t * (1 - exp(-$t / $tau))}]
    list [close_to [expr {[path_value tau_500 tt] * 1e-9}] $tau 0.002] \
        [close_to [expr {[path_value droop_500 tt] / 100}] $droop 0.002]
} -result {1 1}

test hand-gap {the gap swing, I (tg + 2 t_skew) / C_out} -body {
    close_to [path_value gap_swing tt] [expr {[dict get $tt i_dc] * \
        ([dict get $timing tg] + 2 * [dict get $timing t_skew]) / $c_total}] 0.002
} -result 1

test hand-full-scale {the drive, the smaller of 0.1 V and (2/pi) I T / Cs} -body {
    set drive [expr {min(0.1, 2 / 3.141592653589793 * [dict get $tt i_dc] * $t / $cs)}]
    close_to [expr {[path_value fs_drive tt] * 1e-3}] $drive 0.002
} -result 1

test hand-carry {the carry with t_d = 0 and after the dump} -body {
    set drive [expr {[path_value fs_drive tt] * 1e-3}]
    set step [expr {0.4 / 1024}]
    set carry [expr {$c_total * 2 * $drive / $cs / $step}]
    set r_rst [expr {[dict get $tt r_reset] + [dict get $mimga::sizing::path_choices r_rst_wiring]}]
    set left [expr {$carry * exp(-[dict get $timing t_d] / ($r_rst * $cs))}]
    list [close_to [path_value carry0 tt] $carry 0.002] [close_to [path_value carry_dump tt] $left 0.002]
} -result {1 1}

test hand-window {the window response at 1/Ti printed in the report} -body {
    set handle [open $report_path]
    set text [read $handle]
    close $handle
    regexp {Window response at 1/Ti: (\S+) dB} $text -> printed
    set x [expr {3.141592653589793 * $t / [dict get $timing ti]}]
    expr {abs($printed - 20 * log10(abs(sin($x)) / $x)) < 0.01}
} -result 1

cleanupTests
