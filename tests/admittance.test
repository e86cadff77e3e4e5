# ---------------------------------------------------------------------------
# admittance.test      Output admittance of the extracted Gm stage
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing spec.tcl]
source [file join $root sizing kit.tcl]
source [file join $root sizing admittance.tcl]
source [file join $root benches measure.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases admittance]
set folder [file join $root build test admittance]
file delete -force $folder
file mkdir $folder

set corners [mimga::sizing::spec_corners [mimga::sizing::read_toml \
    [file join $root signoff mimga.limits.toml]]]
set corner [dict get $corners tt]

# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------

set log_levels {0.3 0.6}
set log_freqs  {10e6 100e6}

proc read_case {name} {
    global cases log_levels log_freqs
    mimga::sizing::admittance_read [file join $cases $name] $log_levels $log_freqs
}

test read-good {a log with known figures reads back point by point} -body {
    read_case run_good.txt
} -result {points {{0.3 10e6 1.9000000000e-13 1.8500000000e-13 5.0000000000e-06 6.0000000000e-06} {0.3 100e6 1.8000000000e-13 1.7500000000e-13 4.0000000000e-06 9.0000000000e-06} {0.6 10e6 1.9500000000e-13 2.0000000000e-13 4.5000000000e-06 5.5000000000e-06} {0.6 100e6 1.7000000000e-13 1.8200000000e-13 3.0000000000e-06 8.0000000000e-06}} dc {{0.3 1.2000000000e-04 1.1000000000e-04} {0.6 1.1800000000e-04 1.0600000000e-04}}}

test read-near {a level and a frequency just inside their tolerance are accepted} -body {
    llength [dict get [read_case run_near.txt] points]
} -result 4

foreach {name file result} {
    garbled    run_garbled.txt    {admittance: */run_garbled.txt gives adm_1_1_cn as '1.82e-1x3', not a number}
    nan        run_nan.txt        {admittance: */run_nan.txt gives adm_1_0_gp as 'nan', not a number}
    short      run_short.txt      {admittance: */run_short.txt holds 3 of 4 points, no adm_1_1_f}
    negative-c run_negative_c.txt {admittance: */run_negative_c.txt gives a capacitance of -1e-18 on outp at 0.6 V and 10e6 Hz}
    negative-g run_negative_g.txt {admittance: */run_negative_g.txt gives a conductance of -1e-12 on outn at 0.3 V and 100e6 Hz}
    dc-sign    run_dc_sign.txt    {admittance: */run_dc_sign.txt gives -1e-09 A out of outn at 0.6 V, so the stage sinks current there}
    level      run_level.txt      {admittance: */run_level.txt held the outputs at 6.0000110000e-01 V, not 0.6 V}
    frequency  run_frequency.txt  {admittance: */run_frequency.txt gives point 1 of 0.3 V at 1.0000011000e+08 Hz, not 100e6 Hz}
    missing    run_none.txt       {admittance: no log */run_none.txt}
} {
    test read-$name "a log refused: $name" -body {
        read_case $file
    } -returnCodes error -match glob -result $result
}

# ---------------------------------------------------------------------------
# Summary and levels
# ---------------------------------------------------------------------------

# The least capacitance is on outp at 0.6 V and 100 MHz, the greatest on
# outn at 0.6 V and 10 MHz. The conductances at 100 MHz are the largest
# and must not count for Ro.
set known {
    points {
        {0.3 10e6  190e-15 185e-15 5.0e-6 6.0e-6}
        {0.3 100e6 180e-15 175e-15 4.0e-6 9.0e-6}
        {0.6 10e6  195e-15 200e-15 4.5e-6 5.5e-6}
        {0.6 100e6 170e-15 182e-15 3.0e-6 8.0e-6}
    }
    dc {{0.3 120e-6 110e-6} {0.6 118e-6 106e-6}}
}

# The same with the sides swapped and every list reversed
proc mirrored {run} {
    set points {}
    foreach point [lreverse [dict get $run points]] {
        lassign $point level freq c_p c_n g_p g_n
        lappend points [list $level $freq $c_n $c_p $g_n $g_p]
    }
    set dc {}
    foreach entry [lreverse [dict get $run dc]] {
        lassign $entry level i_p i_n
        lappend dc [list $level $i_n $i_p]
    }
    dict create points $points dc $dc
}

proc rounded {values} {
    set result {}
    foreach {key value} $values {
        lappend result $key [format %.6g $value]
    }
    return $result
}

foreach {order run} [list drawn $known mirrored [mirrored $known]] {
    test summary-$order "summary picks the least and greatest, $order" -body {
        rounded [mimga::sizing::admittance_summary $run]
    } -result {c_min 1.7e-13 c_max 2e-13 ro_min 166667 ro_max 222222}

    test at-between-$order "figures between two levels, $order" -body {
        rounded [mimga::sizing::admittance_at $run 0.45]
    } -result {c 1.95e-13 ro 174242 i_dc 0.0001135}

    test at-ends-$order "figures at the swept ends, $order" -body {
        list [rounded [mimga::sizing::admittance_at $run 0.3]] [rounded [mimga::sizing::admittance_at $run 0.6]]
    } -result {{c 1.9e-13 ro 166667 i_dc 0.000115} {c 2e-13 ro 181818 i_dc 0.000112}}

    test at-above-$order "a level just above the sweep is refused, $order" -body {
        mimga::sizing::admittance_at $run 0.600001
    } -returnCodes error -result {admittance: level 0.600001 V lies outside the swept range 0.3 to 0.6 V}

    test at-below-$order "a level just below the sweep is refused, $order" -body {
        mimga::sizing::admittance_at $run 0.299999
    } -returnCodes error -result {admittance: level 0.299999 V lies outside the swept range 0.3 to 0.6 V}
}

foreach {name run result} {
    empty     {points {} dc {}}
        {admittance: the run holds no points}
    garbled   {points {{0.3 10e6 190e-15 1x5e-15 5e-6 6e-6}} dc {{0.3 1e-4 1e-4}}}
        {admittance: point '0.3 10e6 190e-15 1x5e-15 5e-6 6e-6' holds '1x5e-15', not a number}
    short     {points {{0.3 10e6 190e-15 185e-15 5e-6}} dc {{0.3 1e-4 1e-4}}}
        {admittance: point '0.3 10e6 190e-15 185e-15 5e-6' is not {level freq c_p c_n g_p g_n}}
    zero-g    {points {{0.3 10e6 190e-15 185e-15 5e-6 0.0}} dc {{0.3 1e-4 1e-4}}}
        {admittance: point '0.3 10e6 190e-15 185e-15 5e-6 0.0' holds 0, not a positive figure}
    not-dict  {points}
        {admittance: the run holds no points}
} {
    test summary-refuses-$name "summary refuses a run: $name" -body {
        mimga::sizing::admittance_summary $run
    } -returnCodes error -result $result
}

test at-no-dc {a level without its DC current is refused} -body {
    mimga::sizing::admittance_at [dict replace $known dc {{0.3 120e-6 110e-6}}] 0.45
} -returnCodes error -result {admittance: the run has no DC current at 0.6 V}

test at-garbled-level {a level that is not a number is refused} -body {
    mimga::sizing::admittance_at $known 0.4V
} -returnCodes error -result {admittance: level '0.4V' is not a number}

# ---------------------------------------------------------------------------
# Runs on a stand-in stage
# ---------------------------------------------------------------------------

# The stand-in holds 120 uA into outp against 150 kohm and 190 fF to VSS,
# 110 uA into outn against 200 kohm and 170 fF, and 5 fF between the
# outputs, which the opposite drive counts twice.
proc stub_expected {level freq} {
    list $level $freq 200e-15 180e-15 [expr {1 / 150e3}] [expr {1 / 200e3}]
}

proc stub_current {level} {
    list $level [expr {120e-6 - $level / 150e3}] [expr {110e-6 - $level / 200e3}]
}

# "ok" or the first figure more than 1e-6 off
proc stub_check {run levels freqs} {
    set expected {}
    foreach level $levels {
        foreach freq $freqs {
            lappend expected [stub_expected $level $freq]
        }
    }
    set currents {}
    foreach level $levels {
        lappend currents [stub_current $level]
    }
    foreach {what got want} [list point [dict get $run points] $expected dc [dict get $run dc] $currents] {
        if {[llength $got] != [llength $want]} {
            return "[llength $got] ${what}s, not [llength $want]"
        }
        foreach row $got reference $want {
            foreach value $row wanted $reference {
                if {![within $value $wanted 1e-6]} {
                    return "$what $row, not $reference"
                }
            }
        }
    }
    return ok
}

set stub [file join $cases stub_stage.spice]

test stub-run {one corner on the stand-in: known figures on both sides, one sweep} -body {
    set run [mimga::sizing::admittance_run [file join $folder stub] $corner $stub {0.2 0.9} {10e6 20e6 50e6 100e6}]
    stub_check $run {0.2 0.9} {10e6 20e6 50e6 100e6}
} -result ok

test stub-off-grid {frequencies on no short grid take an analysis each} -body {
    set freqs {1e6 1000001 3.3e6}
    set run [mimga::sizing::admittance_run [file join $folder stub_off_grid] $corner $stub {0.5} $freqs]
    list [stub_check $run {0.5} $freqs] [mimga::sizing::admittance_plan $freqs]
} -result {ok {{{ac lin 1 1e6 1e6} {0 {}}} {{ac lin 1 1000001 1000001} {1 {}}} {{ac lin 1 3.3e6 3.3e6} {2 {}}}}}

test plan-grid {frequencies on a grid share one sweep, two of them a sweep of three} -body {
    list [mimga::sizing::admittance_plan {10e6 20e6 50e6 100e6}] [mimga::sizing::admittance_plan {10e6 100e6}] \
        [mimga::sizing::admittance_plan {10e6}]
} -result {{{{ac lin 10 10000000 100000000} {0 0 1 1 2 4 3 9}}} {{{ac lin 3 10000000 100000000} {0 0 1 2}}} {{{ac lin 1 10e6 10e6} {0 {}}}}}

test plan-limit {a grid of 101 points is one sweep, one of 102 an analysis per frequency} -body {
    list [llength [mimga::sizing::admittance_plan {1e6 2e6 101e6}]] [llength [mimga::sizing::admittance_plan {1e6 2e6 102e6}]] \
        [llength [mimga::sizing::admittance_plan {1e6 1000000.5}]]
} -result {1 3 2}

test stub-all {corners at once on the stand-in, each with its own figures} -body {
    set runs [mimga::sizing::admittance_all [file join $folder stub_all] \
        [dict filter $corners key tt ff_hot] $stub {0.3 0.7} {10e6 100e6}]
    list [lsort [dict keys $runs]] [stub_check [dict get $runs tt] {0.3 0.7} {10e6 100e6}] \
        [stub_check [dict get $runs ff_hot] {0.3 0.7} {10e6 100e6}]
} -result {{ff_hot tt} ok ok}

test stub-all-default {corners at once take the default sweep} -body {
    set runs [mimga::sizing::admittance_all [file join $folder stub_default] [dict filter $corners key tt] $stub]
    stub_check [dict get $runs tt] $mimga::sizing::admittance_levels $mimga::sizing::admittance_freqs
} -result ok

test stub-all-one-fails {a corner that fails makes the whole an error, the others finished} -body {
    set bad [dict create tt $corner nokit [dict replace $corner process nokit]]
    set status [catch {mimga::sizing::admittance_all [file join $folder stub_fails] $bad $stub {0.3} {10e6}} message]
    list $status $message [file exists [file join $folder stub_fails tt result.tcl]]
} -match glob -result {1 {admittance: 1 of 2 corners failed (nokit: kit: no section nokit in */sky130.lib.spice)} 1}

foreach {name netlist result} [list \
    missing        [file join $cases no_such.spice] {admittance: no netlist */no_such.spice} \
    no-subcircuit  [file join $cases no_stage.spice] {admittance: */no_stage.spice holds no subcircuit gm_stage} \
    swapped-ports  [file join $cases swapped_ports.spice] \
        {admittance: gm_stage in */swapped_ports.spice has the ports vdd vss inp inn outn outp, not vdd vss inp inn outp outn} \
    ngspice-fails  [file join $cases unknown_device.spice] {kit: ngspice*}] {
    test run-refuses-$name "a run refused: $name" -body {
        mimga::sizing::admittance_run [file join $folder $name] $corner $netlist {0.3} {10e6}
    } -returnCodes error -match glob -result $result

    test all-refuses-$name "corners at once refused: $name" -body {
        mimga::sizing::admittance_all [file join $folder all_$name] [dict filter $corners key tt] $netlist {0.3} {10e6}
    } -returnCodes error -match glob -result *$result*
}

foreach {name levels freqs result} {
    no-levels      {}          {10e6}      {admittance: no levels given}
    falling-levels {0.5 0.3}   {10e6}      {admittance: levels must rise, 0.3 follows 0.5}
    equal-freqs    {0.3}       {10e6 10e6} {admittance: frequencies must rise, 10e6 follows 10e6}
    zero-level     {0 0.3}     {10e6}      {admittance: '0' among the levels is not a positive number}
    garbled-freq   {0.3}       {10MHz}     {admittance: '10MHz' among the frequencies is not a positive number}
} {
    test run-sweep-$name "a sweep refused: $name" -body {
        mimga::sizing::admittance_run [file join $folder sweep] $corner $stub $levels $freqs
    } -returnCodes error -result $result
}

# ---------------------------------------------------------------------------
# Extracted stage at tt
# ---------------------------------------------------------------------------

proc base_net {net} {
    regsub {__.*$} $net {} net
    return $net
}

proc netlist_lines {} {
    set handle [open [stage_netlist]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# The output level in use, vout_cm of the sizing
proc sized_level {} {
    global root
    set path [file join $root build sizing params.tcl]
    if {![file readable $path]} {
        error "no $path: run make sizing"
    }
    source $path
    dict get $mimga::sized vout_cm
}

# The input fingers on outp as {name terminal source}: terminal is d or
# s, whichever Magic put on outp, and source the net piece of the other
# end
proc outp_fingers {lines} {
    set fingers {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] ne "sky130_fd_pr__pfet_01v8" || [base_net [lindex $words 2]] ne "inp"} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        if {[base_net [lindex $words 1]] eq "outp"} {
            lappend fingers [list $name d [lindex $words 3]]
        } elseif {[base_net [lindex $words 3]] eq "outp"} {
            lappend fingers [list $name s [lindex $words 1]]
        }
    }
    set expected [dict get [mimga::cell_params gm_stage] fingers_in]
    if {[llength $fingers] != $expected} {
        error "found [llength $fingers] input fingers on outp, not $expected"
    }
    return $fingers
}

# The neutralization capacitors from inn to outp
proc neutralization {lines} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"
                && [lsort [list [base_net [lindex $words 1]] [base_net [lindex $words 2]]]] eq {inn outp}} {
            lappend found [string tolower [lindex $words 0]]
        }
    }
    if {[llength $found] == 0} {
        error "no cap_mim_m3_1 from inn to outp"
    }
    return $found
}

# Wiring capacitance of outp and its pieces by the net at the other end,
# in F. net_caps of lib.tcl reads Magic's values in fF, and this netlist
# gives them in F.
proc outp_wiring {lines} {
    set totals [dict create]
    foreach line $lines {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        set a [base_net $a]
        set b [base_net $b]
        if {"outp" ni [list $a $b] || $a eq $b} {
            continue
        }
        if {![bench::finite $value]} {
            error "wiring capacitor line not understood: $line"
        }
        set far [expr {$a eq "outp" ? $b : $a}]
        if {![dict exists $totals $far]} {
            dict set totals $far 0.0
        }
        dict set totals $far [expr {[dict get $totals $far] + $value}]
    }
    if {[dict size $totals] == 0} {
        error "no wiring capacitance on outp"
    }
    return $totals
}

set offset 5e-3

# One deck for the hand parts and the DC sweep: the operating point of
# every finger on outp at the level, then the outputs moved by +-offset
# in opposite senses
proc parts_deck {level} {
    global corner offset
    set lines [netlist_lines]
    set fingers [outp_fingers $lines]
    set body [list \
        "xdut VDD VSS inp inn outp outn gm_stage" "vdd VDD 0 {vdd}" "vss VSS 0 0" \
        "cinp inp 0 1" "cinn inn 0 1" \
        "vhold hold 0 $level" "voffp offp hold 0" "voffn hold offn 0" \
        "vprobep outp offp 0" "vproben outn offn 0" \
        ".option klu" .control op]
    foreach finger $fingers {
        lassign $finger name terminal
        set device @m.xdut.$name.msky130_fd_pr__pfet_01v8
        lappend body "print $device\[gm\] $device\[id\] $device\[cdd\] $device\[cg${terminal}o\]\
            $device\[capb$terminal\]"
    }
    set piece [lindex $fingers 0 2]
    set tail [lsearch -inline -regexp [regexp -all -inline {\S+} [join $lines " "]] {^tail__}]
    if {$tail eq ""} {
        error "no piece of net tail in the netlist"
    }
    foreach capacitor [neutralization $lines] {
        lappend body "print @c.xdut.$capacitor.c1\[capacitance\]"
    }
    lappend body "let v_source = v(xdut.[string tolower $piece])" "let v_tail = v(xdut.[string tolower $tail])" \
        "let i_p = i(vprobep)" "let i_n = i(vproben)" "print v_source v_tail i_p i_n" \
        "alter voffp dc = $offset" "alter voffn dc = $offset" op \
        "let diff_up = i(vprobep) - i(vproben)" "print diff_up" \
        "alter voffp dc = -$offset" "alter voffn dc = -$offset" op \
        "let diff_down = i(vprobep) - i(vproben)" "print diff_down" .endc
    join [concat [list "* admittance parts, tests/admittance.test"] [corner_lines $corner [stage_netlist]] \
        $body [list .end]] \n
}

# The deck's run and the hand parts at the level, once
proc tt_parts {} {
    global parts_cache folder corner
    if {[info exists parts_cache]} {
        return $parts_cache
    }
    set level [sized_level]
    set figures [logged [spice parts [parts_deck $level]]]
    set lines [netlist_lines]

    # input fingers
    set gm 0.0
    set current 0.0
    set overlap 0.0
    set intrinsic 0.0
    set junction 0.0
    foreach finger [outp_fingers $lines] {
        lassign $finger name terminal
        set device @m.xdut.$name.msky130_fd_pr__pfet_01v8
        set values {}
        foreach key [list gm id cdd cg${terminal}o capb$terminal] {
            if {![dict exists $figures $device\[$key\]]} {
                error "the parts run printed no $key of $name"
            }
            dict set values $key [dict get $figures $device\[$key\]]
        }
        set gm [expr {$gm + [dict get $values gm]}]
        set current [expr {$current + abs([dict get $values id])}]
        set overlap [expr {$overlap + [dict get $values cg${terminal}o]}]
        set intrinsic [expr {$intrinsic + [dict get $values cdd]}]
        set junction [expr {$junction + [dict get $values capb$terminal]}]
    }
    foreach key {v_source v_tail i_p i_n diff_up diff_down} {
        if {![dict exists $figures $key]} {
            error "the parts run printed no $key"
        }
    }
    set rs [expr {([dict get $figures v_tail] - [dict get $figures v_source]) / $current}]
    set share [expr {1 / (1 + $gm * $rs)}]

    set neutral 0.0
    foreach capacitor [neutralization $lines] {
        set key @c.xdut.$capacitor.c1\[capacitance\]
        if {![dict exists $figures $key]} {
            error "the parts run printed no capacitance of $capacitor"
        }
        set neutral [expr {$neutral + [dict get $figures $key]}]
    }

    # wiring by the far net
    set wiring 0.0
    set wiring_drawn 0.0
    set source [base_net [lindex [outp_fingers $lines] 0 2]]
    dict for {net value} [outp_wiring $lines] {
        if {$net eq "outn"} {
            set weight 2.0
        } elseif {$net eq $source} {
            set weight $share
        } else {
            set weight 1.0
        }
        set wiring [expr {$wiring + $weight * $value}]
        set wiring_drawn [expr {$wiring_drawn + $value}]
    }

    set run [mimga::sizing::admittance_run [file join $folder tt] $corner [stage_netlist] [list $level]]
    set parts_cache [dict create level $level figures $figures run $run gm $gm rs $rs share $share \
        gate_drain [expr {$overlap + $intrinsic}] junction [expr {$share * $junction}] \
        junction_drawn $junction neutral $neutral wiring $wiring wiring_drawn $wiring_drawn]
}

# The hand sum of C_out on outp. Each finger adds the overlap capacitance
# of its terminal on outp (cgdo or cgso, whichever end Magic named outp)
# and the intrinsic cdd, which is near zero in saturation. BSIM4 reports
# the intrinsic figures by the device's own drain, the overlaps and
# junctions (capbd, capbs) by terminal name. The junction and the wiring
# to sa end on the source of the same half, whose channel returns all but
# 1 / (1 + gm Rs) of their current to outp, so both count with that
# share (gm summed over the fingers, Rs from the leg's drop over their
# current). The wiring to outn counts twice under the opposite drive. The
# weak-load chain is left out of the hand sum. Its units and their wiring
# add about 20 fF, which the deck sees through the chain, so the hand sum
# comes out some 13 % low.
test cout-hand "C_out of the deck at tt and vout_cm, 10 MHz, against the hand sum of its parts within 20 %" -body {
    set parts [tt_parts]
    set c_out [lindex [dict get $parts run points] 0 2]
    set sum 0.0
    foreach key {gate_drain junction neutral wiring} {
        set sum [expr {$sum + [dict get $parts $key]}]
    }
    puts [format "C_out at %.3f V: gate-drain %.1f fF, junction %.1f fF (%.1f fF drawn, share %.3f),\
        neutralization %.1f fF, wiring %.1f fF (%.1f fF drawn), sum %.1f fF, deck %.1f fF" \
        [dict get $parts level] [expr {1e15 * [dict get $parts gate_drain]}] \
        [expr {1e15 * [dict get $parts junction]}] [expr {1e15 * [dict get $parts junction_drawn]}] \
        [dict get $parts share] [expr {1e15 * [dict get $parts neutral]}] [expr {1e15 * [dict get $parts wiring]}] \
        [expr {1e15 * [dict get $parts wiring_drawn]}] [expr {1e15 * $sum}] [expr {1e15 * $c_out}]]
    near C_out $c_out $sum 0.20
} -result ok

# Each output moves by 2 offset between the two points, so Ro per side is
# 2 (2 offset) / delta(iop - ion)
test ro-dc "Ro of the deck at tt and vout_cm, 10 MHz, both sides against an opposite DC sweep within 20 %" -body {
    set parts [tt_parts]
    set figures [dict get $parts figures]
    set ro_dc [expr {4 * $offset / abs([dict get $figures diff_up] - [dict get $figures diff_down])}]
    lassign [lindex [dict get $parts run points] 0] level freq c_p c_n g_p g_n
    puts [format "Ro at %.3f V: DC %.1f kohm, outp %.1f kohm, outn %.1f kohm at %.0f MHz" \
        $level [expr {1e-3 * $ro_dc}] [expr {1e-3 / $g_p}] [expr {1e-3 / $g_n}] [expr {1e-6 * $freq}]]
    list [near "Ro outp" [expr {1 / $g_p}] $ro_dc 0.20] [near "Ro outn" [expr {1 / $g_n}] $ro_dc 0.20]
} -result {ok ok}

test dc-current "DC current of the deck at tt against the op of the parts deck and the fingers' drain current" -body {
    set parts [tt_parts]
    set figures [dict get $parts figures]
    lassign [lindex [dict get $parts run dc] 0] level i_p i_n
    set fingers 0.0
    foreach key [dict keys $figures {@m.xdut.*\[id\]}] {
        set fingers [expr {$fingers + abs([dict get $figures $key])}]
    }
    list [near i_p $i_p [dict get $figures i_p] 1e-4] [near i_n $i_n [dict get $figures i_n] 1e-4] \
        [near "i_p against the fingers" $i_p $fingers 0.02]
} -result {ok ok ok}

cleanupTests
