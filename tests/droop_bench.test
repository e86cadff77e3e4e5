# ---------------------------------------------------------------------------
# droop_bench.test      Droop bench readers, measures, deck and known runs
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches droop_post.tcl]
source [file join $root benches droop_deck.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases droop_bench]
set folder [file join $root build test droop_bench]
file delete -force $folder
file mkdir $folder

set lsb [mimga::sizing::lsb 0.1 10]
set times [bench::droop::read_times [file join $cases times_good.txt]]
set ro_good [bench::droop::read_ro [file join $cases ro_good.txt]]

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

test droop-times {read times in order} -body {
    list [dict get $times t_carry] [dict size $times]
} -result {4.1525e-08 13}

foreach {name file message} {
    missing   times_none.txt      {*times_none.txt: missing}
    no-carry  times_no_carry.txt  {*times_no_carry.txt: no t_carry}
    garbled   times_garbled.txt   {*line 7: not understood: t_carry = 4.1525e-08 ns}
    order     times_order.txt     {*t_a_end is not after t_fit_to}
    twice     times_twice.txt     {*line 14: t_span given twice}
    unknown   times_unknown.txt   {*line 14: unknown value t_extra}
    zero      times_zero.txt      {*line 10: t_span '0' is not positive}
} {
    test droop-times-$name "read times fail: $name" -body {
        bench::droop::read_times [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test droop-ro-read {the operating points of the Ro step} -body {
    list [dict get $ro_good top] [dict get $ro_good step]
} -result {0.320717 0.01}

foreach {name file message} {
    empty   ro_empty.txt   {*ro_empty.txt line 2: not understood: difference_down = }
    no-top  ro_no_top.txt  {*ro_no_top.txt: no top}
    missing ro_none.txt    {*ro_none.txt: missing}
} {
    test droop-ro-$name "Ro values fail: $name" -body {
        bench::droop::read_ro [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test droop-report-row {a row of the path report by corner} -body {
    set row [bench::droop::report_row [file join $cases report_good.txt] cs]
    list [dict get $row tt] [dict get $row ff_hot] [dict size $row]
} -result {16.16 14.41 5}

foreach {name file row message} {
    nan       report_nan.txt       cs  {*report_nan.txt: row cs at ss_cold is 'nan', not a number}
    short     report_short.txt     cs  {*report_short.txt: row cs has 2 values for 5 corners}
    no-table  report_no_table.txt  cs  {*report_no_table.txt: no figure table}
    no-row    report_good.txt      ro  {*report_good.txt: no row ro}
    missing   report_none.txt      cs  {*report_none.txt: missing}
} {
    test droop-report-$name "report rows fail: $name" -body {
        bench::droop::report_row [file join $cases $file] $row
    } -returnCodes error -match glob -result $message
}

# ---------------------------------------------------------------------------
# Measures on known waveforms
# ---------------------------------------------------------------------------

# Samples of level * e^(-t/tau) every 10 ps from 0 to stop
proc decay {level tau stop} {
    set ts {}
    set vs {}
    for {set index 0} {$index * 10e-12 <= $stop} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend ts $t
        lappend vs [expr {$level * exp(-$t / $tau)}]
    }
    list $ts $vs
}

test droop-tau-known {the fit returns the time constant of an exponential} -body {
    lassign [decay 0.1 40e-9 20e-9] ts vs
    format %.4f [expr {1e9 * [bench::droop::decay_tau $ts $vs 2e-9 18e-9 1e-9 known]}]
} -result 40.0000

test droop-tau-sawtooth {steps at each half period do not move the fit} -body {
    # the level falls in a step at every hand-over and holds between them
    set ts {}
    set vs {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend ts $t
        lappend vs [expr {0.1 * exp(-floor($t / 1e-9 + 0.5) * 1e-9 / 36e-9)}]
    }
    format %.3f [expr {1e9 * [bench::droop::decay_tau $ts $vs 2.2e-9 18.2e-9 1e-9 known]}]
} -result 36.000

test droop-tau-rising {a level that grows has no time constant} -body {
    lassign [decay 0.1 -40e-9 20e-9] ts vs
    bench::droop::decay_tau $ts $vs 2e-9 18e-9 1e-9 known
} -returnCodes error -match glob -result {known: the preloaded level does not decay*}

test droop-tau-sign {a level that is not positive fails} -body {
    lassign [decay -0.1 40e-9 20e-9] ts vs
    bench::droop::decay_tau $ts $vs 2e-9 18e-9 1e-9 known
} -returnCodes error -match glob -result {known: the preloaded level is -0.09512 V at 2e-9 s, not positive}

test droop-tau-few {one point is no fit} -body {
    lassign [decay 0.1 40e-9 20e-9] ts vs
    bench::droop::decay_tau $ts $vs 2e-9 3e-9 10e-9 known
} -returnCodes error -result {known: 1 points of the decay, fewer than 2}

test droop-tau-outside {a fit past the end of the run fails} -body {
    lassign [decay 0.1 40e-9 20e-9] ts vs
    bench::droop::decay_tau $ts $vs 2e-9 30e-9 1e-9 known
} -returnCodes error -match glob -result {known: the run covers * to * s, not * s}

test droop-pct-known {droop of a window against the closed form} -body {
    # 1 - (tau/T)(1 - e^(-T/tau)) with T = 19.475 ns and tau = 36.67 ns
    format %.3f [bench::droop::droop_pct 19.475e-9 36.67e-9]
} -result 22.417

test droop-pct-limit {droop just inside and just past 16 %} -body {
    # tau of 54.16 ns gives the limit of the path report
    lmap tau {54.4e-9 53.9e-9} {expr {[bench::droop::droop_pct 19.475e-9 $tau] <= 16.0}}
} -result {1 0}

test droop-highest-orders {the higher output is read, whichever it is} -body {
    set ts {0 1e-9 2e-9 3e-9}
    list [bench::droop::highest $ts {{0.3 0.5 0.6 0.3} {0.3 0.4 0.55 0.3}} 0.5e-9 2.5e-9 known] \
        [bench::droop::highest $ts {{0.3 0.4 0.55 0.3} {0.3 0.5 0.6 0.3}} 0.5e-9 2.5e-9 known]
} -result {0.6 0.6}

test droop-highest-window {a level outside the gap does not count} -body {
    bench::droop::highest {0 1e-9 2e-9 3e-9} {{0.9 0.5 0.6 0.95}} 0.5e-9 2.5e-9 known
} -result 0.6

test droop-highest-empty {a gap that holds no point fails} -body {
    bench::droop::highest {0 1e-9} {{0.3 0.4}} 0.2e-9 0.8e-9 known
} -returnCodes error -result {known: no point between 0.2e-9 and 0.8e-9 s}

test droop-ro-known {Ro from the two operating points, either order} -body {
    # 10 mV each way moves each output by 20 mV: 4 * 0.01 / 2e-7 = 200 kohm
    list [format %.1f [bench::droop::ro {difference_up -3e-7 difference_down -1e-7 step 0.01} known]] \
        [format %.1f [bench::droop::ro {difference_up -1e-7 difference_down -3e-7 step 0.01} known]]
} -result {200000.0 200000.0}

test droop-ro-flat {equal currents give no Ro} -body {
    bench::droop::ro {difference_up 1e-7 difference_down 1e-7 step 0.01} known
} -returnCodes error -result {known: the held outputs draw the same current both ways}

# ---------------------------------------------------------------------------
# Deck stimulus
# ---------------------------------------------------------------------------

set options [mimga::droop_bench::options {-max_step 10e-12 -discard 0}]
set tables [mimga::droop_bench::tables $options]
set nominal [dict get $tables nominal]

test droop-options {defaults and the checks of the options} -body {
    list [dict get $options -f_lo] [dict get $options -read] [dict get [mimga::droop_bench::options {}] -discard] \
        [catch {mimga::droop_bench::options {-discard 1 -max_step 10e-12}} odd] $odd \
        [catch {mimga::droop_bench::options {-read middle -max_step 10e-12}} read] $read \
        [catch {mimga::droop_bench::options {-f_lo 0 -max_step 10e-12}} zero] $zero \
        [catch {mimga::droop_bench::options {-lo 50e6}} unknown] $unknown
} -result {500e6 end 2 1 {droop bench: discard '1' is not an even count of windows} 1 {droop bench: read 'middle' is neither end nor handover} 1 {droop bench: -f_lo '0' is out of range} 1 {droop bench: unknown option '-lo'}}

test droop-timeline {read times of the default clock table with no window discarded, ns} -body {
    set line [mimga::droop_bench::timeline $nominal $options]
    lmap key {pulse fit_from fit_to window held_a carry slope_start slope_end span gap_from gap_to stop} {
        format %.4f [expr {[dict get $line $key] * 1e9}]
    }
} -result {0.6250 2.1250 18.4250 19.4750 21.5250 41.5250 21.8250 38.4250 2.0000 38.0000 40.6250 41.5750}

test droop-timeline-handover {with no dump the carry is read just after phi_b rises} -body {
    set short [mimga::droop_bench::options {-t_d 0 -read handover -max_step 10e-12 -discard 0}]
    set line [mimga::droop_bench::timeline [dict get [mimga::droop_bench::tables $short] nominal] $short]
    lmap key {window carry} {format %.4f [expr {[dict get $line $key] * 1e9}]}
} -result {19.8750 20.4250}

test droop-timeline-discard {the default two discarded windows move the reads by one period} -body {
    set late [mimga::droop_bench::options {-max_step 10e-12}]
    set line [mimga::droop_bench::timeline [dict get [mimga::droop_bench::tables $late] nominal] $late]
    format %.4f [expr {[dict get $line pulse] * 1e9}]
} -result 40.6250

test droop-timeline-lo-span {the slope spans whole LO periods, or 2 ns where one period is too long} -body {
    lmap f_lo {500e6 250e6 100e6 50e6} {
        set slow [mimga::droop_bench::options [list -f_lo $f_lo -max_step 10e-12 -discard 0]]
        set line [mimga::droop_bench::timeline [dict get [mimga::droop_bench::tables $slow] nominal] $slow]
        format %.1f [expr {[dict get $line span] * 1e9}]
    }
} -result {2.0 4.0 2.0 2.0}

# Every edge of the skew expressions, at skew = -1 and 1, against the
# clock table's own shrink and widen cases. An edge at the table's end
# moves past it in a skew case, so the last 0.1 ns are left out.
proc skew_edges {lines skew} {
    set edges {}
    foreach line $lines {
        foreach {all time shift} [regexp -all -inline {\{([0-9.]+)p \+ skew \* (-?[0-9]+)p\}} $line] {
            set moved [expr {round($time + $skew * $shift)}]
            if {$moved < 79900} {
                lappend edges $moved
            }
        }
    }
    return $edges
}

proc table_edges {table} {
    set edges {}
    set half [expr {0.625 * [dict get $table options t_edge]}]
    foreach signal $mimga::clocks::signals {
        foreach edge [mimga::clocks::edges $table $signal] {
            set ps [expr {round([lindex $edge 0] * 1e12)}]
            foreach moved [list [expr {round($ps - $half)}] [expr {round($ps + $half)}]] {
                if {$moved < 79900} {
                    lappend edges $moved
                }
            }
        }
    }
    return $edges
}

test droop-skew-pwl {skew = -1 and 1 give the shrink and widen tables} -body {
    set lines [mimga::droop_bench::skew_pwl $nominal]
    list [expr {[skew_edges $lines -1] eq [table_edges [dict get $tables shrink]]}] \
        [expr {[skew_edges $lines 1] eq [table_edges [dict get $tables widen]]}] \
        [expr {[skew_edges $lines 0] eq [table_edges $nominal]}] [llength [skew_edges $lines 0]]
} -result {1 1 1 349}

# ---------------------------------------------------------------------------
# A run with known answers
# ---------------------------------------------------------------------------

# The deck's own stimulus at tt on a stand-in of fe_path made of ideal
# parts: A's plates leak into each other with tau = R C / 2 = 40 ns; B's
# plates take a ramp current that falls by 1 % every 10 ns and a known
# charge on outb_p before the carry read; gm_p peaks at a known level in
# the gap and sits on 150 kohm to its own level, which the Ro points read
set known_cells {
    ".subckt fe_path VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n"
    "rin_p inp 0 1meg" "rin_n inn 0 1meg"
    "ca_p outa_p 0 10p" "ca_n outa_n 0 10p" "rleak outa_p outa_n 8k"
    "cb_p outb_p 0 10p" "cb_n outb_n 0 10p"
    "bramp_p 0 outb_p I = 70u * (1 - 1e6 * time) * (time > 20.525n)"
    "bramp_n 0 outb_n I = 70u * (1 - 1e6 * time) * (time > 20.525n)"
    "bcarry 0 outb_p I = 0.5u * (time > 30n && time < 31n)"
    "vsource_p level_p 0 PWL(0 0.3 39.5n 0.3 39.6n 0.61 39.7n 0.3)"
    "vsource_n level_n 0 0.3"
    "ro_p level_p gm_p 150k" "ro_n level_n gm_n 150k"
    "rmix_p gm_p mix_p 1" "rmix_n gm_n mix_n 1"
    ".ends"
}

proc known_deck {name cells} {
    global root
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set corner [dict get [mimga::sizing::spec_corners $spec] tt]
    list $name [join [concat [list "* $name"] [mimga::sizing::model_lines $corner] \
        [list ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] $cells \
        [list "xdut VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n fe_path" \
            [mimga::droop_bench::stimulus -max_step 10e-12 -discard 0] .end]] \n]
}

set known_run [spice known [lindex [known_deck known $known_cells] 1]]
set known_times [bench::droop::read_times [file join $known_run droop_times.txt]]
set known_path [file join $known_run droop.txt]
set known [bench::droop::figures [bench::read_table $known_path] $known_path $known_times \
    [bench::droop::read_ro [file join $known_run droop_ro.txt]] 0 0.1 10e-12 $lsb 0.8]

test droop-known-tau {the preloaded decay of 40 ns} -body {
    near tau [dict get $known tau_ns] 40.0 0.002
} -result ok

test droop-known-carry {B holds the known charge over 10 pF, 50 uV} -body {
    near carry [dict get $known carry_mv] 0.05 0.002
} -result ok

test droop-known-carry-lsb {the carry in LSB, and A's level against full scale} -body {
    # fs of 0.1 V a side
    list [near carry_lsb [dict get $known carry_lsb] [expr {0.05e-3 / $lsb}] 0.002] \
        [near a_full_scale [dict get $known a_full_scale] [expr {[dict get $known v_a_mv] / 200.0}] 1e-9]
} -result {ok ok}

test droop-known-iout {the ramp's delivered current falls as driven} -body {
    # the mean current over each 2 ns span, 70 uA (1 - 1e6 t) at its middle
    set line [mimga::droop_bench::timeline $nominal $options]
    set start [expr {[dict get $line slope_start] + 1e-9}]
    set end [expr {[dict get $line slope_end] - 1e-9}]
    near iout [dict get $known iout_end_ratio] [expr {(1 - 1e6 * $end) / (1 - 1e6 * $start)}] 1e-4
} -result ok

test droop-known-ro {Ro of the 150 kohm loads, and Ro times Cs} -body {
    list [near Ro [dict get $known ro_kohm] 150.0 1e-3] [near rocs [dict get $known rocs_ns] 1500.0 1e-3]
} -result {ok ok}

test droop-known-gap {the highest output level in the gap} -body {
    list [format %.3f [dict get $known gap_v]] [format %.1f [dict get $known gap_margin_mv]]
} -result {0.610 190.0}

test droop-known-corner {a run read as another corner's fails} -body {
    bench::droop::figures [bench::read_table $known_path] $known_path $known_times \
        [bench::droop::read_ro [file join $known_run droop_ro.txt]] 3 0.1 10e-12 $lsb 0.8
} -returnCodes error -match glob -result {*droop.txt: the deck drove corner row 0, not row 3 of this corner}

test droop-known-short {a run that ends before the carry read fails} -body {
    bench::droop::figures [bench::read_table $known_path] $known_path [dict replace $known_times t_carry 50e-9] \
        [bench::droop::read_ro [file join $known_run droop_ro.txt]] 0 0.1 10e-12 $lsb 0.8
} -returnCodes error -match glob -result {*droop.txt: the run covers * to * s, not 50e-9 s}

cleanupTests
