# ---------------------------------------------------------------------------
# clocks.test      Clock table, its refusals and its PWL sources
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches clocks.tcl]
source [file join $root tests spice.tcl]

set folder [file join $root build test clocks]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# The edges of one signal as a flat list of picoseconds and levels
proc picoseconds {table signal} {
    concat {*}[lmap edge [mimga::clocks::edges $table $signal] {
        lassign $edge time level
        list [expr {round($time * 1e12)}] $level
    }]
}

proc all_edges {table} {
    set result {}
    foreach signal $mimga::clocks::signals {
        dict set result $signal [mimga::clocks::edges $table $signal]
    }
    return $result
}

# The edge lists with the one edge of signal at time (ns) moved by delta (ps)
proc moved {lists signal time delta} {
    set found 0
    set list [lmap edge [dict get $lists $signal] {
        lassign $edge at level
        if {abs($at - $time * 1e-9) < 0.5e-12} {
            set at [expr {$at + $delta * 1e-12}]
            incr found
        }
        list $at $level
    }]
    if {$found != 1} {
        error "no edge of $signal at $time ns"
    }
    dict set lists $signal $list
    return $lists
}

# The points {ps level} of one source in written PWL lines, with the
# level {vdd} read as vdd
proc pwl_points {text signal} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "V$signal $signal 0 PWL("]
    if {$start < 0} {
        error "no source V$signal"
    }
    set words {}
    foreach line [lrange $lines $start+1 end] {
        if {$line eq "+ )"} {
            break
        }
        if {![regexp {^\+ (.*)$} $line -> rest]} {
            error "line not understood: '$line'"
        }
        lappend words {*}[split $rest " "]
    }
    lmap {time level} $words {
        list [string trimright $time p] [string map {"{vdd}" vdd} $level]
    }
}

# Whether the points hold the sequence given, in order and adjacent
proc holds {points sequence} {
    set first [lsearch -exact $points [lindex $sequence 0]]
    expr {$first >= 0 && [lrange $points $first [expr {$first + [llength $sequence] - 1}]] eq $sequence}
}

set nominal [mimga::clocks::table]
set nominal_edges [all_edges $nominal]

# ---------------------------------------------------------------------------
# Phase table
# ---------------------------------------------------------------------------

# Ti 20 ns, tg 0.125 ns, t_d 0.4 ns, tr 2 ns: phi_a 0.125 to 20, phi_b
# 20.125 to 40, rst_a falls at 0.525 and rises at 40.525 - 2 = 38.525,
# rst_b rises at 20.525 - 2 = 18.525 and falls at 20.525.
test phase-table {the sampler phases of one period against the hand figures} -body {
    lmap signal {phi_a phi_b rst_a rst_b} {picoseconds $nominal $signal}
} -result {{125 1 20000 0} {20125 1 40000 0} {525 0 38525 1} {18525 1 20525 0}}

test integration-windows {each branch integrates T = Ti - tg - t_d = 19.475 ns} -body {
    set windows [mimga::clocks::windows $nominal]
    lmap window [concat [dict get $windows a] [dict get $windows b]] {
        lassign $window start end
        format "%.3f %.3f %.3f" [expr {$start * 1e9}] [expr {$end * 1e9}] [expr {($end - $start) * 1e9}]
    }
} -result {{0.525 20.000 19.475} {20.525 40.000 19.475}}

test lo-handovers {lo_p rises after the hand-over 0.75 ns after each phi fall} -body {
    set handovers [dict get [mimga::clocks::windows [mimga::clocks::table -periods 2]] handovers]
    set first [lmap handover $handovers {
        lassign $handover time phase
        set time [expr {round($time * 1e12)}]
        if {$time % 20000 != 750} continue
        list $time $phase
    }]
    list [llength $handovers] $first [lindex $handovers 1]
} -result {80 {{750 lo_p} {20750 lo_p} {40750 lo_p} {60750 lo_p}} {1.75e-9 lo_n}}

test lo-phases {lo_p and lo_n are each high for T_LO/2 - tg = 875 ps} -body {
    lmap signal {lo_p lo_n} {lrange [picoseconds $nominal $signal] 0 5}
} -result {{875 1 1750 0 2875 1} {750 0 1875 1 2750 0}}

test no-dump {t_d = 0 is accepted and the reset falls as its phi rises} -body {
    set table [mimga::clocks::table -t_d 0]
    list [picoseconds $table phi_a] [picoseconds $table rst_a]
} -result {{125 1 20000 0} {125 0 38125 1}}

# ---------------------------------------------------------------------------
# Gaps and overlaps
# ---------------------------------------------------------------------------

test gap-at-rule {tg = 2*t_skew + 0.42*t_edge = 121 ps is accepted} -body {
    set table [mimga::clocks::table -tg 121e-12]
    list [lrange [picoseconds $table lo_n] 0 1] [lrange [picoseconds $table lo_p] 0 1] \
        [lrange [picoseconds $table phi_b] 0 1]
} -result {{750 0} {871 1} {20121 1}}

test gap-below-rule {tg one step below the rule is refused} -body {
    mimga::clocks::table -tg 120e-12
} -returnCodes error -match glob -result {*is 120 ps, below the 121 ps of 2\*t_skew + 0.42\*t_edge}

test lo-gap-below-rule-p {an LO gap from lo_n to lo_p of 120 ps is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges lo_p 20.875 -5]
} -returnCodes error -result {clocks: gap from the fall of lo_n at 20.750 ns to the rise of lo_p at 20.870 ns is 120 ps, below the 121 ps of 2*t_skew + 0.42*t_edge}

test lo-gap-below-rule-n {an LO gap from lo_p to lo_n of 120 ps is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges lo_n 21.875 -5]
} -returnCodes error -result {clocks: gap from the fall of lo_p at 21.750 ns to the rise of lo_n at 21.870 ns is 120 ps, below the 121 ps of 2*t_skew + 0.42*t_edge}

test phi-gap-below-rule-b {a phi gap from phi_a to phi_b of 120 ps is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges phi_b 20.125 -5]
} -returnCodes error -result {clocks: gap from the fall of phi_a at 20.000 ns to the rise of phi_b at 20.120 ns is 120 ps, below the 121 ps of 2*t_skew + 0.42*t_edge}

test phi-gap-below-rule-a {a phi gap from phi_b to phi_a of 120 ps is refused} -body {
    set lists [all_edges [mimga::clocks::table -periods 2]]
    mimga::clocks::from_edges [moved $lists phi_a 40.125 -5] -periods 2
} -returnCodes error -result {clocks: gap from the fall of phi_b at 40.000 ns to the rise of phi_a at 40.120 ns is 120 ps, below the 121 ps of 2*t_skew + 0.42*t_edge}

test edges-round-trip {the written edges of every case are accepted again} -body {
    set cases {}
    foreach options {{} {-periods 2} {-skew shrink} {-skew widen} {-f_lo 50e6}} {
        set table [mimga::clocks::table {*}$options]
        set again [mimga::clocks::from_edges [all_edges $table] {*}$options]
        lappend cases [expr {[all_edges $again] eq [all_edges $table]}]
    }
    return $cases
} -result {1 1 1 1 1}

test lo-overlap {lo_p rising 5 ps before lo_n falls is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges lo_p 20.875 -130]
} -returnCodes error -result {clocks: lo_p and lo_n overlap from 20.745 ns to 20.750 ns}

test phi-overlap {phi_a falling 5 ps after phi_b rises is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges phi_a 20.000 130]
} -returnCodes error -result {clocks: phi_a and phi_b overlap from 20.125 ns to 20.130 ns}

# With t_edge = 48 ps a ramp takes 60 ps, so the edges of one signal must
# be more than 60 ps apart and none may lie within 30 ps of t = 0.
set edges_48 [all_edges [mimga::clocks::table -t_edge 48e-12]]

test ramps-apart {a pulse of 61 ps is accepted and one of 60 ps is refused} -body {
    set long [mimga::clocks::from_edges [moved $edges_48 lo_p 1.750 -814] -t_edge 48e-12]
    list [lrange [picoseconds $long lo_p] 0 3] \
        [catch {mimga::clocks::from_edges [moved $edges_48 lo_p 1.750 -815] -t_edge 48e-12} message] $message
} -result {{875 1 936 0} 1 {clocks: lo_p edges at 0.875 ns and 0.935 ns are not apart by more than the t_edge/0.8 of a ramp}}

# ---------------------------------------------------------------------------
# Resets
# ---------------------------------------------------------------------------

test dump-exact {each reset overlaps its phi for exactly t_d from the rise} -body {
    lmap branch {a b} {
        set rise [lindex [picoseconds $nominal phi_$branch] 0]
        set fall [lindex [lsearch -inline -index 1 -all [mimga::clocks::edges $nominal rst_$branch] 0] 0 0]
        expr {round($fall * 1e12) - $rise}
    }
} -result {400 400}

test dump-long {a reset overlapping its phi one step longer than t_d is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges rst_a 0.525 1]
} -returnCodes error -result {clocks: rst_a overlaps phi_a from 0.125 ns to 0.526 ns, not for exactly t_d = 400 ps from the rise of phi_a at 0.125 ns}

test dump-short {a reset overlapping its phi one step shorter than t_d is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges rst_b 20.525 -1]
} -returnCodes error -result {clocks: rst_b overlaps phi_b from 20.125 ns to 20.524 ns, not for exactly t_d = 400 ps from the rise of phi_b at 20.125 ns}

test reset-at-phi-fall {a reset still high when its phi falls is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges rst_a 38.525 -18526]
} -returnCodes error -result {clocks: rst_a is still high when phi_a falls at 20.000 ns}

test reset-short-before {a reset one step shorter than tr - t_d before its phi rises is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges rst_b 18.525 1]
} -returnCodes error -result {clocks: rst_b is high for 1599 ps before phi_b rises at 20.125 ns, less than tr - t_d = 1600 ps}

test reset-with-phi {a reset that rises with its phi and lasts t_d is refused} -body {
    mimga::clocks::from_edges [moved $nominal_edges rst_b 18.525 1600]
} -returnCodes error -result {clocks: rst_b is high for 0 ps before phi_b rises at 20.125 ns, less than tr - t_d = 1600 ps}

# ---------------------------------------------------------------------------
# LO placement
# ---------------------------------------------------------------------------

# The phi_a fall at 20 ns is followed by the phi_b dump to 20.525 ns. With
# an offset x the LO edges near it are at 20 + x and 20 + x - 0.875 ns.
test lo-after-handover {LO offsets of 526 and 874 ps are accepted} -body {
    lmap offset {526e-12 874e-12} {
        set table [mimga::clocks::table -lo_offset $offset]
        lrange [picoseconds $table lo_n] 0 1
    }
} -result {{526 0} {874 0}}

test lo-in-dump {an LO edge one step inside the end of the dump is refused} -body {
    mimga::clocks::table -lo_offset 524e-12
} -returnCodes error -result {clocks: lo_n falls at 20.524 ns, between the fall of phi_a at 20.000 ns and the end of the phi_b dump at 20.525 ns}

test lo-at-dump-end {an LO edge at the end of the dump is refused} -body {
    mimga::clocks::table -lo_offset 525e-12
} -returnCodes error -match glob -result {clocks: lo_n falls at 20.525 ns, between*}

test lo-at-phi-fall {an LO edge at the phi fall is refused} -body {
    mimga::clocks::table -lo_offset 875e-12
} -returnCodes error -result {clocks: lo_n rises at 20.000 ns, between the fall of phi_a at 20.000 ns and the end of the phi_b dump at 20.525 ns}

test lo-frequencies {every LO of the path gives a valid table} -body {
    lmap f_lo {50e6 100e6 250e6 500e6} {
        set handovers [dict get [mimga::clocks::windows [mimga::clocks::table -f_lo $f_lo]] handovers]
        list [llength $handovers] [lindex $handovers 0] [lsearch -inline -index 0 -real $handovers 2.075e-8]
    }
} -result {{4 {7.5e-10 lo_p} {2.075e-8 lo_p}} {8 {7.5e-10 lo_p} {2.075e-8 lo_p}} {20 {7.5e-10 lo_p} {2.075e-8 lo_p}} {40 {7.5e-10 lo_p} {2.075e-8 lo_p}}}

test lo-not-whole {an LO with 3.2 periods in a window is refused} -body {
    mimga::clocks::table -f_lo 160e6
} -returnCodes error -result {clocks: Ti = 20.000 ns is not a whole number of LO periods at f_lo = 160e6 Hz (6.250 ns)}

test lo-off-grid {an LO whose half period is off the grid is refused} -body {
    mimga::clocks::table -f_lo 300e6
} -returnCodes error -result {clocks: f_lo = 300e6 Hz gives a half period off the 1 ps grid}

# ---------------------------------------------------------------------------
# Skew cases
# ---------------------------------------------------------------------------

# shrink: phi_a 0.125 - 0.05 to 20 + 0.05, rst_a falls at 0.575 (dump
# 500 ps), lo_n falls at 0.8 and lo_p rises at 0.825 (gap 25 ps). widen:
# phi_a 0.175 to 19.95, rst_a 0.475 (dump 300 ps), lo 0.7 and 0.925.
test skew-extremes {both skew extremes of the nominal table are accepted} -body {
    lmap skew {shrink widen} {
        set table [mimga::clocks::table -skew $skew]
        list [picoseconds $table phi_a] [lindex [picoseconds $table rst_a] 0] \
            [lindex [picoseconds $table lo_n] 0] [lindex [picoseconds $table lo_p] 0]
    }
} -result {{{75 1 20050 0} 575 800 825} {{175 1 19950 0} 475 700 925}}

test skew-by {an explicit skew of 30 ps moves every edge by 30 ps} -body {
    set table [mimga::clocks::table -skew widen -skew_by 30e-12]
    list [picoseconds $table phi_a] [lindex [picoseconds $table rst_a] 0]
} -result {{155 1 19970 0} 495}

test skew-not-nominal {the shrink edges break the nominal rules} -body {
    mimga::clocks::from_edges [all_edges [mimga::clocks::table -skew shrink]]
} -returnCodes error -match glob -result {*is 25 ps, below the 121 ps of 2\*t_skew + 0.42\*t_edge}

test skew-bad-nominal {a skew case of a refused nominal table is refused} -body {
    mimga::clocks::table -tg 120e-12 -skew widen
} -returnCodes error -match glob -result {*is 120 ps, below the 121 ps of 2\*t_skew + 0.42\*t_edge}

test skew-gap-at-limit {a skewed gap of exactly 0.42*t_edge = 21 ps is accepted} -body {
    set table [mimga::clocks::table -tg 121e-12 -skew shrink]
    list [lindex [picoseconds $table lo_n] 0] [lindex [picoseconds $table lo_p] 0]
} -result {800 821}

test skew-gap-below-limit {a skew that leaves an LO gap of 20 ps is refused} -body {
    mimga::clocks::table -tg 124e-12 -skew shrink -skew_by 52e-12
} -returnCodes error -match glob -result {*is 20 ps, below the 21 ps of 0.42\*t_edge}

test skew-phi-gap {a skewed phi gap of 21 ps is accepted and one of 20 ps is refused} -body {
    set lists [all_edges [mimga::clocks::table -skew shrink]]
    mimga::clocks::from_edges [moved $lists phi_a 20.050 4] -skew shrink
    mimga::clocks::from_edges [moved $lists phi_a 20.050 5] -skew shrink
} -returnCodes error -result {clocks: gap from the fall of phi_a at 20.055 ns to the rise of phi_b at 20.075 ns is 20 ps, below the 21 ps of 0.42*t_edge}

test skew-dump-long {a skewed dump one step above t_d + 2*t_skew is refused} -body {
    set lists [all_edges [mimga::clocks::table -skew shrink]]
    mimga::clocks::from_edges [moved $lists rst_a 0.575 1] -skew shrink
} -returnCodes error -result {clocks: dump of phi_a from its rise at 0.075 ns to the fall of rst_a at 0.576 ns is 501 ps, outside t_d +- 2*t_skew = 300 to 500 ps}

test skew-dump-short {a skewed dump one step below t_d - 2*t_skew is refused} -body {
    set lists [all_edges [mimga::clocks::table -skew widen]]
    mimga::clocks::from_edges [moved $lists rst_b 20.475 -1] -skew widen
} -returnCodes error -result {clocks: dump of phi_b from its rise at 20.175 ns to the fall of rst_b at 20.474 ns is 299 ps, outside t_d +- 2*t_skew = 300 to 500 ps}

# ---------------------------------------------------------------------------
# PWL sources
# ---------------------------------------------------------------------------

# A ramp runs over t_edge/0.8 = 62.5 ps centred on its edge, 31.25 ps
# either side: phi_a 93.75 to 156.25 ps around tg, rst_a 493.75 to
# 556.25 ps around tg + t_d. After Ti = 20 ns the LO hands over at
# 20.75 ns: lo_n falls from 20718.75 to 20781.25 ps and lo_p rises at
# 20.75 + 0.125 ns, from 20843.75 to 20906.25 ps.
test pwl-hand-worked {the written points of one window against the hand figures} -body {
    set text [mimga::clocks::pwl $nominal]
    list [pwl_points $text phi_a] [pwl_points $text rst_a] \
        [holds [pwl_points $text lo_n] {{20718.750 vdd} {20781.250 0}}] \
        [holds [pwl_points $text lo_p] {{20843.750 0} {20906.250 vdd}}]
} -result {{{0 0} {93.750 0} {156.250 vdd} {19968.750 vdd} {20031.250 0}} {{0 vdd} {493.750 vdd} {556.250 0} {38493.750 0} {38556.250 vdd}} 1 1}

test pwl-point-count {lo_p has 40 edges in a period at 500 MHz} -body {
    set text [mimga::clocks::pwl $nominal]
    lmap signal {lo_p lo_n phi_b rst_b} {llength [pwl_points $text $signal]}
} -result {81 81 5 5}

test pwl-vdd-number {a number given as vdd is written as the high level} -body {
    lindex [pwl_points [mimga::clocks::pwl $nominal -vdd 1.62] phi_b] end-1
} -result {39968.750 1.62}

test pwl-vdd-garbled {a vdd that is neither a parameter nor a number fails} -body {
    mimga::clocks::pwl $nominal -vdd vdd
} -returnCodes error -result {clocks: vdd 'vdd' is neither a {parameter} nor a positive number}

test pwl-option-unknown {an unknown option of the writer fails} -body {
    mimga::clocks::pwl $nominal -vss 0
} -returnCodes error -result {clocks: pwl takes only -vdd LEVEL, got '-vss 0'}

test pwl-ramp-at-start {an edge at 31 ps is written and one at 30 ps is refused} -body {
    set early [moved [moved $edges_48 phi_a 0.125 -94] rst_a 0.525 -94]
    set points [pwl_points [mimga::clocks::pwl [mimga::clocks::from_edges $early -t_edge 48e-12]] phi_a]
    set early [moved [moved $edges_48 phi_a 0.125 -95] rst_a 0.525 -95]
    list [lrange $points 0 2] \
        [catch {mimga::clocks::pwl [mimga::clocks::from_edges $early -t_edge 48e-12]} message] $message
} -result {{{0 0} {1.000 0} {61.000 vdd}} 1 {clocks: the ramp of phi_a at 0.030 ns would start at or before t = 0}}

# ngspice reads the sources: levels inside the phases, the 50 % point of
# phi_a at tg and its 10 to 90 % time of t_edge = 50 ps
test pwl-ngspice {ngspice runs the written sources as the table has them} -body {
    set deck [join [list "clocks pwl check" ".param vdd=1.8" [mimga::clocks::pwl $nominal] \
        ".tran 10p 40n" ".control" "run" \
        "meas tran phi_a_mid find v(phi_a) at=125p" \
        "meas tran phi_a_high find v(phi_a) at=10n" \
        "meas tran phi_b_low find v(phi_b) at=10n" \
        "meas tran rst_a_dump find v(rst_a) at=0.3n" \
        "meas tran rst_a_low find v(rst_a) at=0.6n" \
        "meas tran lo_p_high find v(lo_p) at=21.3n" \
        "meas tran lo_n_low find v(lo_n) at=21.3n" \
        "meas tran edge trig v(phi_a) val=0.18 rise=1 targ v(phi_a) val=1.62 rise=1" \
        ".endc" ".end"] \n]
    set run [spice pwl $deck]
    set handle [open [file join $run run.log]]
    set log [read $handle]
    close $handle
    lmap name {phi_a_mid phi_a_high phi_b_low rst_a_dump rst_a_low lo_p_high lo_n_low edge} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "no $name in $run/run.log"
        }
        expr {$name eq "edge" ? round($value * 1e14) / 100.0 : round($value * 1000) / 1000.0}
    }
} -result {0.9 1.8 0.0 1.8 0.0 1.8 0.0 50.0}

# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

test option-not-a-number {a time that is not a number fails} -body {
    mimga::clocks::table -tg 125ps
} -returnCodes error -result {clocks: tg '125ps' is not a number}

test option-nan {a frequency that is not a finite number fails} -body {
    mimga::clocks::table -f_lo nan
} -returnCodes error -result {clocks: f_lo 'nan' is not a number}

test option-unknown {an unknown option fails} -body {
    mimga::clocks::table -tgap 125e-12
} -returnCodes error -match glob -result {clocks: unknown option '-tgap', expected one of -f_lo, *}

test option-off-grid {a time off the 1 ps grid fails} -body {
    mimga::clocks::table -t_d 0.4005e-9
} -returnCodes error -result {clocks: t_d = 0.4005e-9 s is off the 1 ps grid}

test option-unpaired {an option without its value fails} -body {
    mimga::clocks::table -periods 2 -tg
} -returnCodes error -result {clocks: options come in pairs, got '-periods 2 -tg'}

test option-range {a negative gap, a zero window and no periods fail} -body {
    lmap options {{-tg -1e-12} {-ti 0} {-periods 0} {-periods 1.5} {-f_lo -5e8}} {
        catch {mimga::clocks::table {*}$options} message
        set message
    }
} -result {{clocks: tg = -1e-12 s is out of range} {clocks: ti = 0 s is out of range} {clocks: periods '0' is not a whole number of at least 1} {clocks: periods '1.5' is not a whole number of at least 1} {clocks: f_lo = -5e8 Hz is out of range}}

test option-skew {an unknown skew case and a skew_by without a case fail} -body {
    lmap options {{-skew sideways} {-skew_by 10e-12} {-skew shrink -skew_by x}} {
        catch {mimga::clocks::table {*}$options} message
        set message
    }
} -result {{clocks: skew 'sideways' is none of nominal, shrink, widen} {clocks: skew_by needs the skew case shrink or widen} {clocks: skew_by 'x' is not a number}}

test edges-garbled {edge lists with a missing signal, a bad level or a bad time fail} -body {
    set cases [list \
        [dict remove $nominal_edges rst_b] \
        [dict replace $nominal_edges clk {{1e-9 1}}] \
        [dict replace $nominal_edges phi_a {{1.25e-10 2} {2e-8 0}}] \
        [dict replace $nominal_edges phi_a {{1.25e-10 1} {2e-8 1}}] \
        [dict replace $nominal_edges phi_a {{2e-8 1} {1.25e-10 0}}] \
        [dict replace $nominal_edges phi_a {{1.255e-10 1} {2e-8 0}}] \
        [dict replace $nominal_edges phi_a {{soon 1} {2e-8 0}}]]
    lmap lists $cases {
        catch {mimga::clocks::from_edges $lists} message
        set message
    }
} -result {{clocks: no edges for rst_b} {clocks: unknown signal 'clk'} {clocks: phi_a edge '1.25e-10 2' is not {time 0|1}} {clocks: phi_a changes to 1 twice, at 0.125 ns and 20.000 ns} {clocks: phi_a edge at 0.125 ns does not come after the one at 20.000 ns} {clocks: phi_a edge time = 1.255e-10 s is off the 1 ps grid} {clocks: phi_a edge time 'soon' is not a number}}

test edges-unknown-signal {the edges of an unknown signal fail} -body {
    mimga::clocks::edges $nominal clk
} -returnCodes error -result {clocks: unknown signal 'clk'}

cleanupTests
