# ---------------------------------------------------------------------------
# sizing.test      Sizing script inputs, checks and kit runs
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing sizing.tcl]

set cases [file join $root tests cases]
set folder [file join $root build test sizing]
file delete -force $folder
file mkdir $folder
set limits [file join $root signoff mimga.limits.toml]

# ---------------------------------------------------------------------------
# Specification
# ---------------------------------------------------------------------------

test spec-gm {the gm row is read} -body {
    set spec [mimga::sizing::read_toml $limits]
    list [mimga::sizing::spec_limit $spec gm min] [mimga::sizing::spec_limit $spec gm max]
} -result {0.40 0.60}

test spec-corners {five corners with their passives} -body {
    set corners [mimga::sizing::spec_corners [mimga::sizing::read_toml $limits]]
    list [dict keys $corners] [dict get $corners tt res] [dict get $corners ff_cold res]
} -result {{tt ss_hot ss_cold ff_hot ff_cold} typ low}

test spec-missing {a missing specification fails} -body {
    mimga::sizing::read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {spec: cannot read *}

test spec-garbled {a garbled value fails with its line} -body {
    mimga::sizing::read_toml [file join $cases spec_garbled.toml]
} -returnCodes error -match glob -result {spec: *line 55: value not understood: 0.40 mS}

test spec-no-tt {a specification without tt fails} -body {
    mimga::sizing::spec_corners [mimga::sizing::read_toml [file join $cases spec_no_tt.toml]]
} -returnCodes error -result {spec: corner tt is missing}

test spec-no-row {an absent row fails} -body {
    mimga::sizing::spec_limit [mimga::sizing::read_toml $limits] gain min
} -returnCodes error -result {spec: no row gain}

test spec-no-bound {an absent bound fails} -body {
    mimga::sizing::spec_limit [mimga::sizing::read_toml $limits] noise min
} -returnCodes error -result {spec: row noise has no min}

# ---------------------------------------------------------------------------
# Sweep tables
# ---------------------------------------------------------------------------

foreach {name file pattern} {
    short-row  table_short_row.txt  {*has a short row*}
    no-header  table_no_header.txt  {*has no header}
    not-number table_not_number.txt {*holds 'nan'}
    missing    no_such_table.txt    {kit: no table *}
} {
    test table-$name "a sweep table with a fault fails ($name)" -body {
        mimga::sizing::read_table [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test interpolate-rising {interpolation on a rising table} -body {
    mimga::sizing::interpolate {1 2 3} {10 20 40} 2.5
} -result 30.0

test interpolate-falling {interpolation on a falling table} -body {
    mimga::sizing::interpolate {3 2 1} {40 20 10} 2.5
} -result 30.0

test interpolate-outside {a value past the swept range fails} -body {
    mimga::sizing::interpolate {1 2 3} {10 20 40} 3.001
} -returnCodes error -match glob -result {*outside the swept range*}

# ---------------------------------------------------------------------------
# Kit runs
# ---------------------------------------------------------------------------

test kit-wrong {a process the kit does not have fails} -body {
    mimga::sizing::model_lines {process nokit res typ cap typ}
} -returnCodes error -match glob -result {kit: no section nokit in *}

test kit-passive {an unknown passive corner fails} -body {
    mimga::sizing::model_lines {process tt res medium cap typ}
} -returnCodes error -result {kit: passive corner res medium cap typ is not typ, high or low}

test kit-swap {a high passive corner replaces the nominal cards} -body {
    set text [join [mimga::sizing::model_lines {process ss res high cap high}] \n]
    list [string match *parameters_res_high* $text] [string match *res_nom* $text]
} -result {1 0}

test ngspice-error {a deck that ngspice rejects fails} -body {
    mimga::sizing::spice_run [file join $folder broken] broken {process tt res typ cap typ temp 27 vdd 1.8} {
x1 a 0 no_such_subcircuit
.control
op
print v(a)
.endc
}
} -returnCodes error -match glob -result {kit: ngspice*}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Stage figures with one device and a gate at given levels
proc fake_runs {v_gate margin} {
    set figures [dict create v_gate $v_gate]
    foreach device [mimga::sizing::stage_devices] {
        dict set figures margin_$device 0.5
    }
    dict set figures margin_xt $margin
    dict create tt $figures
}

proc failed_items {rows} {
    set failed {}
    foreach row $rows {
        if {![lindex $row 5]} {
            lappend failed [lindex $row 2]
        }
    }
    return $failed
}

test headroom-edge {gate at 0.2 V and margin at 0.1 V pass} -body {
    set rows {}
    mimga::sizing::headroom_checks rows [fake_runs 0.2 0.1] 1.8
    failed_items $rows
} -result {}

test headroom-gate {a gate just below 0.2 V fails} -body {
    set rows {}
    mimga::sizing::headroom_checks rows [fake_runs 0.199 0.1] 1.8
    failed_items $rows
} -result {v_gate}

test headroom-margin {a margin just below 0.1 V fails} -body {
    set rows {}
    mimga::sizing::headroom_checks rows [fake_runs 0.3 0.099] 1.8
    failed_items $rows
} -result {{vsd-vdsat xt}}

test window-order-a {the Gm window takes the extreme ratios, low corner first} -body {
    set window [mimga::sizing::gm_window {tt {gm_ms 0.5} a {gm_ms 0.4} b {gm_ms 0.6}} 0.4 0.6]
    format "%.3f %.3f" [dict get $window low] [dict get $window high]
} -result {0.500 0.500}

test window-order-b {the Gm window takes the extreme ratios, high corner first} -body {
    set window [mimga::sizing::gm_window {b {gm_ms 0.6} tt {gm_ms 0.5} a {gm_ms 0.45}} 0.4 0.6]
    format "%.4f %.4f" [dict get $window low] [dict get $window high]
} -result {0.4444 0.5000}

test sigma-value {relative sigma of a known sample} -body {
    format %.4f [mimga::sizing::relative_sigma {0.9 1.0 1.1}]
} -result 0.1000

test sigma-order {relative sigma does not depend on the order} -body {
    expr {[mimga::sizing::relative_sigma {1.1 0.9 1.0}] == [mimga::sizing::relative_sigma {0.9 1.0 1.1}]}
} -result 1

test sigma-one {a single sample fails} -body {
    mimga::sizing::relative_sigma {0.5}
} -returnCodes error -result {sizing: a spread needs two samples or more}

test std-value {standard deviation of a known sample} -body {
    format %.4f [mimga::sizing::std_dev {-0.001 0.0 0.001}]
} -result 0.0010

test std-order {standard deviation does not depend on the order} -body {
    expr {[mimga::sizing::std_dev {0.001 -0.001 0.0}] == [mimga::sizing::std_dev {-0.001 0.0 0.001}]}
} -result 1

test std-one {a single sample fails} -body {
    mimga::sizing::std_dev {0.5}
} -returnCodes error -result {sizing: a spread needs two samples or more}

test shrink-bounds {3 sigma comes off each bound at its own corner} -body {
    set shrunk [mimga::sizing::shrink {ratio_low 0.8 ratio_high 1.2} {ss_hot 0.01 ff_cold 0.02} 0.4 0.6]
    format "%.4f %.4f" [dict get $shrunk low] [dict get $shrunk high]
} -result {0.5155 0.4717}

# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

proc run_sizing {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizing sizing.tcl] {*}$args 2>@1} output]
    list $status [string match "*sizing: *" $output] $output
}

test script-missing-spec {a missing specification stops the script} -body {
    lrange [run_sizing --spec [file join $cases no_such.toml] --out [file join $folder missing]] 0 1
} -result {1 1}

test script-garbled-spec {a garbled specification stops the script} -body {
    lassign [run_sizing --spec [file join $cases spec_garbled.toml] --out [file join $folder garbled]] status found output
    list $status [string match "*line 55*" $output]
} -result {1 1}

test script-option {an unknown option stops the script} -body {
    lrange [run_sizing --corner tt] 0 1
} -result {1 1}

# ---------------------------------------------------------------------------
# Formulas against a simulated half at tt (findings R2, R3)
# ---------------------------------------------------------------------------

# The sized point of build/sizing, its half circuit simulated afresh here
source [file join $root build sizing params.tcl]
set design [dict get $mimga::sized design]
set corner [dict get [mimga::sizing::spec_corners [mimga::sizing::read_toml $limits]] tt]
set kit [mimga::sizing::kit_data [file join $folder kit] [dict create tt $corner] $design]
set stage [mimga::sizing::stage_run [file join $folder stage] $corner $design C \
    [dict get $mimga::sized vout_cm]]
set half [mimga::sizing::half_run [file join $folder half] $corner $design \
    [dict get $stage v_tail] [dict get $stage v_gate] [dict get $mimga::sized vout_cm]]
set width [expr {[dict get $design finger_w] * [dict get $design fingers_in]}]
set point [mimga::sizing::pfet_point [dict get $kit tt pfet] [expr {[dict get $half id_half] / $width}]]
set gm [expr {[dict get $point gm] * $width}]
set rs [mimga::sizing::leg_resistance $kit tt $design]

test half-gm {formula Gm within 5 % of the simulated half} -body {
    set ratio [expr {[mimga::sizing::gm_degenerated $gm $rs] / [dict get $half gm_half]}]
    expr {abs($ratio - 1) <= 0.05}
} -result 1

test half-noise {formula noise of the half within 5 % of its .noise run} -body {
    set predicted [expr {sqrt([mimga::sizing::noise_half 300.15 $gm $rs [dict get $kit tt gamma]])}]
    set ratio [expr {$predicted / [dict get $half in_half]}]
    expr {abs($ratio - 1) <= 0.05}
} -result 1

# ---------------------------------------------------------------------------
# The split of the tail ripple between the halves (finding R6)
# ---------------------------------------------------------------------------

# The stage bench with leg a 1 % high: an ideal resistor of 1 % of the
# leg in series at its source end
proc high_leg_bench {} {
    global design mimga::sized rs
    set text [mimga::sizing::stage_bench $design C [dict get $mimga::sized vout_cm]]
    set units [dict get $design rs_units]
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "^xrsa_$units \\S+ sa "]
    if {[llength $found] != 1} {
        error "the stage bench holds [llength $found] last units of leg a ending on sa, not 1"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    regsub { sa } $line { sa_high } line
    lset lines $index "$line\nrsa_high sa_high sa [format %.6g [expr {0.01 * $rs}]]"
    join $lines \n
}

# By hand, as in tests/psrr.test: Rs 1 % high cuts the admittance of its
# half by r = 0.01 DF' / (1 + 1.01 DF'), its gm falls by alpha times its
# current's share, and 2 (i_p - i_n) / (i_p + i_n) = -r / (1 - alpha /
# (1 + DF')). alpha from gm/Id by the EKV relation with n = 1.3.
test ripple-split-hand {the sizing's ripple split of a leg 1 % high against a hand figure, within 1 dB} -body {
    set figures [mimga::sizing::spice_run [file join $folder high_leg] stage_high $corner [high_leg_bench]]
    set df [expr {$gm * $rs}]
    set g [expr {[dict get $point gm_id] * 1.3 * 1.380649e-23 * 300.15 / 1.602176634e-19}]
    set s [expr {2 / $g - 1}]
    set ic [expr {($s ** 2 - 1) / 4}]
    set alpha [expr {1 - 2 * $ic / $s / ($s + 1)}]
    set hand [expr {-0.01 * $df / (1 + 1.01 * $df) / (1 - $alpha / (1 + $df))}]
    set split [dict get $figures ripple_split]
    list [expr {$split < 0}] [expr {abs(20 * log10($split / $hand)) <= 1.0}]
} -result {1 1}

test ripple-split-drawn {the sized stage without mismatch splits its tail ripple by less than 1e-6} -body {
    expr {abs([dict get $stage ripple_split]) < 1e-6}
} -result 1

cleanupTests
