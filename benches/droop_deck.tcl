# ---------------------------------------------------------------------------
# droop_deck.tcl      Stimulus and control of the path droop testbench
# ---------------------------------------------------------------------------

set droop_here [file dirname [file normalize [info script]]]
source [file join $droop_here sampler_deck.tcl]
source [file join [file dirname $droop_here] sizing droop_step.tcl]

namespace eval mimga::droop_bench {
    variable defaults {
        -f_lo      500e6
        -t_d       0.4e-9
        -read      end
        -discard   2
        -max_step  chosen
    }
    variable pulse_delay  0.1e-9
    variable pulse_width  0.5e-9
    variable pulse_edge   20e-12
    variable settle       1.0e-9
    variable handover_read 0.3e-9
    variable release      1.0e-9
    variable slope_span   2e-9
    variable hold_step    0.01
    variable input_cap    10e-12
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

proc mimga::droop_bench::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 0} {
        error "droop bench: options are not name-value pairs: $arguments"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "droop bench: unknown option '$name'"
        }
        dict set options $name $value
    }
    if {[dict get $options -read] ni {end handover}} {
        error "droop bench: read '[dict get $options -read]' is neither end nor handover"
    }
    set discard [dict get $options -discard]
    if {![string is integer -strict $discard] || $discard < 0 || $discard % 2 != 0} {
        error "droop bench: discard '$discard' is not an even count of windows"
    }
    # the largest step that the committed step study allows
    if {[dict get $options -max_step] eq "chosen"} {
        dict set options -max_step [mimga::droop_step::chosen]
    }
    foreach name {-f_lo -t_d -max_step} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value] || $value < 0
                || ($value == 0 && $name ne "-t_d")} {
            error "droop bench: $name '$value' is out of range"
        }
    }
    return $options
}

# ---------------------------------------------------------------------------
# Clocks with the skew as a parameter
# ---------------------------------------------------------------------------

# Nominal table of the run and its two skew cases, each checked by the
# clock table. The deck moves every edge by skew * t_skew, later for a
# rise and earlier for a fall, so skew = 1 is the widen case and -1 the
# shrink case; both cases are compared with the table's own edges here.
proc mimga::droop_bench::tables {options} {
    set periods [expr {[dict get $options -discard] / 2 + 2}]
    set common [list -f_lo [dict get $options -f_lo] -t_d [dict get $options -t_d] -periods $periods]
    set tables [dict create]
    foreach case {nominal shrink widen} {
        dict set tables $case [mimga::clocks::table {*}$common -skew $case]
    }
    set t_skew [dict get [dict get $tables nominal] options t_skew]
    foreach {case sign} {shrink -1 widen 1} {
        dict for {signal edges} [dict get $tables nominal edges] {
            foreach edge $edges moved [dict get $tables $case edges $signal] {
                lassign $edge time level
                set expected [expr {$time + $sign * ($level ? 1 : -1) * $t_skew}]
                if {[lindex $moved 0] != $expected} {
                    error "droop bench: the $case table moves a $signal edge to\
                        [lindex $moved 0] ps, not $expected ps"
                }
            }
        }
    }
    return $tables
}

# PWL lines of the six clocks with each edge time written as an
# expression of the deck parameter skew
proc mimga::droop_bench::skew_pwl {table} {
    set options [dict get $table options]
    set half [expr {0.625 * [dict get $options t_edge]}]
    set t_skew [dict get $options t_skew]
    set lines {}
    foreach signal $mimga::clocks::signals {
        set list [mimga::clocks::edges $table $signal]
        set level [expr {![lindex $list 0 1]}]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        foreach edge $list {
            lassign $edge time level
            set ps [expr {round($time * 1e12)}]
            set sign [expr {$level ? 1 : -1}]
            foreach offset [list -$half $half] value [list [expr {$level ? 0 : "{vdd}"}] \
                    [expr {$level ? "{vdd}" : 0}]] {
                lappend points [format "{%.4fp + skew * %dp}" [expr {$ps + $offset}] \
                    [expr {$sign * $t_skew}]] $value
            }
        }
        lappend lines "V$signal $signal 0 PWL("
        for {set index 0} {$index < [llength $points]} {incr index 8} {
            lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
        }
        lappend lines "+ )"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Timeline
# ---------------------------------------------------------------------------

# Times of the run, from the nominal table: the preloaded window of A and
# the carry window of B that follow the discarded ones, the LO period and
# the read points. Seconds.
proc mimga::droop_bench::timeline {table options} {
    variable pulse_delay
    variable pulse_width
    variable settle
    variable handover_read
    variable release
    variable slope_span
    set windows [mimga::clocks::windows $table]
    set index [expr {[dict get $options -discard] / 2}]
    if {[llength [dict get $windows a]] <= $index || [llength [dict get $windows b]] <= $index} {
        error "droop bench: the clock table holds no window pair after $index discarded periods"
    }
    lassign [lindex [dict get $windows a] $index] a_start a_end
    lassign [lindex [dict get $windows b] $index] b_start b_end
    if {$b_start <= $a_end} {
        error "droop bench: B's window does not follow A's"
    }
    set f_lo [dict get $options -f_lo]
    set lo_period [expr {1.0 / $f_lo}]
    set t_skew [expr {[dict get $table options t_skew] / 1e12}]
    set tg [expr {[dict get $table options tg] / 1e12}]
    set t_d [expr {[dict get $table options t_d] / 1e12}]

    # the phi_b rise of the hand-over into B, and the resets that rise
    # before each window's end. The edges and the discharge of a reset
    # bounce the bottom plates of both branches for about a nanosecond
    # (release), so no level is read and no slope or fit spans that time.
    set phi_b_rise [single $table phi_b 1 $a_end $b_start]
    set rst_b_rise [single $table rst_b 1 $a_start $a_end]
    set rst_a_rise [single $table rst_a 1 $b_start $b_end]
    set settled [expr {$tg + $t_d + $release}]
    set carry [expr {[dict get $options -read] eq "end"
        ? $b_end + $settled : $phi_b_rise + $handover_read}]
    set top [expr {$rst_a_rise - 0.1e-9}]

    # slopes over whole LO periods, so that both read the same phase of
    # the recharge, unless a period takes more than half of what B's
    # window leaves, as at 50 MHz
    set slope_start [expr {$b_start + $release + $handover_read}]
    set span [expr {max(1, round($slope_span * $f_lo)) * $lo_period}]
    if {2 * $span > $top - $slope_start} {
        set span $slope_span
    }
    dict create \
        pulse       [expr {$a_start + $pulse_delay}] \
        fit_from    [expr {$a_start + $pulse_delay + $pulse_width + $settle}] \
        fit_to      [expr {$rst_b_rise - 0.1e-9}] \
        window      [expr {$a_end - $a_start}] \
        a_end       $a_end \
        held_a      [expr {$a_end + $settled}] \
        carry       $carry \
        slope_start $slope_start \
        slope_end   $top \
        span        $span \
        lo_period   $lo_period \
        gap_from    [expr {$b_end - $lo_period}] \
        gap_to      [expr {$b_end + $tg + $t_d + 2 * $t_skew}] \
        stop        [expr {max($carry, $b_end + $tg + $t_d + 2 * $t_skew) + 0.05e-9}]
}

# The one edge of a signal to a level within an interval, seconds
proc mimga::droop_bench::single {table signal level from to} {
    set found [lmap edge [mimga::clocks::edges $table $signal] {
        lassign $edge time edge_level
        if {$edge_level != $level || $time <= $from || $time > $to} continue
        set time
    }]
    if {[llength $found] != 1} {
        error "droop bench: $signal changes to $level [llength $found] times between $from and $to s"
    }
    lindex $found 0
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

# Corner rows with the preload current. Each plate takes the charge of a
# full-scale window, i_fs * T, raised by the decay over the window that
# the path sizing expects, so that A ends near full scale.
proc mimga::droop_bench::rows {root t f_lo} {
    variable pulse_width
    set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
    lmap row [mimga::sampler_bench::rows $root] {
        set values [dict get $sized corners [dict get $row name]]
        set c_out [expr {[dict get $values c_gm] + [dict get $values c_sw]}]
        set tau [mimga::sizing::leak_tau [dict get $values ro] \
            [mimga::sizing::lo_leak_resistance $f_lo $c_out] [dict get $values cs]]
        dict set row i_pre [expr {[dict get $row i_fs] * $t / $pulse_width * exp($t / $tau)}]
    }
}

proc mimga::droop_bench::stimulus {args} {
    variable pulse_width
    variable pulse_edge
    variable hold_step
    variable input_cap
    global mimga_root
    set options [options $args]
    set tables [tables $options]
    set table [dict get $tables nominal]
    set times [timeline $table $options]
    set sized [mimga::sizing::read_path [file join $mimga_root build sizing path.tcl]]
    set vcm [dict get $sized vcm]
    set step [dict get $options -max_step]

    set lines [list [format "* written by benches/droop_deck.tcl: LO %g MHz, t_d %g ns, carry read at %s,\
        %d windows discarded, step %g ps" [expr {[dict get $options -f_lo] / 1e6}] \
        [expr {[dict get $options -t_d] * 1e9}] [dict get $options -read] \
        [dict get $options -discard] [expr {$step * 1e12}]]]
    set rows [rows $mimga_root [dict get $sized timing t] [dict get $options -f_lo]]
    lappend lines {*}[mimga::sampler_bench::selection $rows [mimga::sampler_bench::nominal_mim] i_pre]
    lappend lines ".param skew = 0" ".param r_hold = 1e12"
    lappend lines "Vvdd VDD 0 {vdd}" "Vvss VSS 0 0" [format "Vvcm vcm 0 %.4f" $vcm]
    lappend lines {*}[skew_pwl $table]

    # the RF input rests behind its coupling capacitors
    lappend lines [format "Cin_p inp 0 %g" $input_cap] [format "Cin_n inn 0 %g" $input_cap]

    # preload of A's plates, a full-scale differential charge
    set start [expr {[dict get $times pulse] * 1e12}]
    set edge [expr {$pulse_edge * 1e12}]
    set width [expr {($pulse_width - $pulse_edge) * 1e12}]
    # A parameter that reads temper is known only to behavioural sources,
    # so the pulse is a unit shape scaled there
    lappend lines [format "Vpulse pulse 0 PULSE(0 1 %.3fp %.3fp %.3fp %.3fp 1)" $start $edge $edge $width]
    lappend lines "Bpre_p 0 outa_p I = {i_pre} * v(pulse)" "Bpre_n outa_n 0 I = {i_pre} * v(pulse)"

    # Ro of gm_stage: each output held through r_hold, which is 1 Tohm in
    # the transient and 1 ohm in the operating points after it
    lappend lines "Rhold_p xdut.gm_p hold_p {r_hold}" "Rhold_n xdut.gm_n hold_n {r_hold}"
    lappend lines "Vhold_p hold_p 0 0" "Vhold_n hold_n 0 0"
    lappend lines "Bcorner corner 0 V = {corner_index}"

    # every node of the sampler path starts at vcm, where A's reset holds it
    set nodes {outa_p outa_n outb_p outb_n xdut.gm_p xdut.gm_n xdut.mix_p xdut.mix_n}
    lappend lines ".ic [join [lmap node $nodes {format "v(%s)=%.4f" $node $vcm}]]"

    lappend lines ".options method=gear klu"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set vectors {v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(xdut.gm_p) v(xdut.gm_n) v(corner)}
    lappend lines "save $vectors i(vhold_p) i(vhold_n)"
    lappend lines [format "tran %.3fp %.4fn 0 %.3fp" [expr {$step * 1e12}] \
        [expr {[dict get $times stop] * 1e9}] [expr {$step * 1e12}]]
    lappend lines "rusage traniter" "wrdata droop.txt $vectors"

    # operating points at the top of B's ramp, the outputs moved apart by
    # hold_step each way and then the other way
    set top [format %.6g [dict get $times slope_end]]
    lappend lines "meas tran top_p find v(outb_p) at=$top" "meas tran top_n find v(outb_n) at=$top"
    lappend lines "let top = (top_p + top_n) / 2"
    lappend lines "let high = top + $hold_step" "let low = top - $hold_step"
    lappend lines {set top = $&top} {set high = $&high} {set low = $&low}
    lappend lines "alter rhold_p = 1" "alter rhold_n = 1"
    set first 1
    foreach {name p n} {up high low down low high} {
        lappend lines "alter vhold_p dc = \$$p" "alter vhold_n dc = \$$n" "op"
        lappend lines "let difference = i(vhold_p) - i(vhold_n)"
        lappend lines [format {echo "difference_%s = $&difference" %s droop_ro.txt} $name \
            [expr {$first ? ">" : ">>"}]]
        set first 0
    }
    lappend lines {echo "top = $top" >> droop_ro.txt}
    lappend lines [format {echo "step = %g" >> droop_ro.txt} $hold_step]

    set first 1
    foreach key {pulse fit_from fit_to window a_end held_a carry slope_start slope_end span lo_period gap_from gap_to} {
        lappend lines [format {echo "t_%s = %.6g" %s droop_times.txt} $key [dict get $times $key] \
            [expr {$first ? ">" : ">>"}]]
        set first 0
    }
    lappend lines ".endc"
    join $lines \n
}

# Stimulus of the deck that xschem netlists, with the options that
# xschem/deck.tcl passes for a variant deck
proc mimga::droop_bench::deck_stimulus {} {
    global mimga_deck_options
    set options [expr {[info exists mimga_deck_options] ? $mimga_deck_options : {}}]
    stimulus {*}$options
}
