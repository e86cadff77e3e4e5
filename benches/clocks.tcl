# ---------------------------------------------------------------------------
# clocks.tcl      Sampler and mixer clock table of one path
# ---------------------------------------------------------------------------

# Every edge time is a whole number of picoseconds and is held as an
# integer internally. The procedures take and return seconds.
namespace eval mimga::clocks {
    variable signals {lo_p lo_n phi_a phi_b rst_a rst_b}
    variable defaults {
        -f_lo       500e6
        -ti         20e-9
        -tr         2e-9
        -tg         125e-12
        -t_d        0.4e-9
        -t_skew     50e-12
        -t_edge     50e-12
        -lo_offset  0.75e-9
        -skew       nominal
        -skew_by    {}
        -periods    1
    }
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

proc mimga::clocks::number {name value} {
    if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
        error "clocks: $name '$value' is not a number"
    }
    return $value
}

# Seconds to whole picoseconds; a time off the 1 ps grid is an error
proc mimga::clocks::snap {name value} {
    number $name $value
    if {abs($value) >= 1.0} {
        error "clocks: $name = $value s is out of range"
    }
    set steps [expr {$value * 1e12}]
    set snapped [expr {round($steps)}]
    if {abs($steps - $snapped) > 1e-6} {
        error "clocks: $name = $value s is off the 1 ps grid"
    }
    return $snapped
}

proc mimga::clocks::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        error "clocks: options come in pairs, got '$arguments'"
    }
    set given $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "clocks: unknown option '$name', expected one of [join [dict keys $defaults] {, }]"
        }
        dict set given $name $value
    }

    set result [dict create]
    foreach name {ti tr t_edge tg t_d t_skew lo_offset} {
        set value [snap $name [dict get $given -$name]]
        if {$value < 0 || ($value == 0 && $name in {ti tr t_edge})} {
            error "clocks: $name = [dict get $given -$name] s is out of range"
        }
        dict set result $name $value
    }

    set skew [dict get $given -skew]
    if {$skew ni {nominal shrink widen}} {
        error "clocks: skew '$skew' is none of nominal, shrink, widen"
    }
    dict set result skew $skew
    set skew_by [dict get $given -skew_by]
    if {$skew_by eq ""} {
        set skew_by [dict get $result t_skew]
    } elseif {$skew eq "nominal"} {
        error "clocks: skew_by needs the skew case shrink or widen"
    } else {
        set skew_by [snap skew_by $skew_by]
        if {$skew_by < 0} {
            error "clocks: skew_by = [dict get $given -skew_by] s is out of range"
        }
    }
    dict set result skew_by $skew_by

    set periods [dict get $given -periods]
    if {![string is integer -strict $periods] || $periods < 1} {
        error "clocks: periods '$periods' is not a whole number of at least 1"
    }
    dict set result periods $periods

    # LO period on the grid and a whole number of them in a window
    set f_lo [number f_lo [dict get $given -f_lo]]
    if {$f_lo <= 0} {
        error "clocks: f_lo = $f_lo Hz is out of range"
    }
    if {[catch {snap "half period" [expr {0.5 / $f_lo}]} half]} {
        error "clocks: f_lo = $f_lo Hz gives a half period off the 1 ps grid"
    }
    if {$half == 0 || [dict get $result ti] % (2 * $half)} {
        error "clocks: Ti = [ns [dict get $result ti]] is not a whole number of LO periods\
            at f_lo = $f_lo Hz ([ns [expr {2 * $half}]])"
    }
    dict set result f_lo $f_lo
    dict set result half $half
    return $result
}

proc mimga::clocks::ns {ps} {
    format "%.3f ns" [expr {$ps / 1000.0}]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# Builds the nominal edges over one period more than asked, so that every
# hand-over of the written periods, and the one into the period after them,
# is checked. A skew case is the nominal table, checked as such, with its
# edges moved.
proc mimga::clocks::table {args} {
    variable signals
    set options [options $args]
    dict with options {}
    set period [expr {2 * $ti}]
    set edges [dict create]

    # Sampler phases
    for {set index 0} {$index <= $periods} {incr index} {
        set start [expr {$index * $period}]
        dict lappend edges phi_a [list [expr {$start + $tg}] 1] [list [expr {$start + $ti}] 0]
        dict lappend edges phi_b [list [expr {$start + $ti + $tg}] 1] [list [expr {$start + $period}] 0]
        dict lappend edges rst_a [list [expr {$start + $tg + $t_d}] 0] \
            [list [expr {$start + $period + $tg + $t_d - $tr}] 1]
        dict lappend edges rst_b [list [expr {$start + $ti + $tg + $t_d - $tr}] 1] \
            [list [expr {$start + $ti + $tg + $t_d}] 0]
    }

    # LO hand-overs at lo_offset + k * T_LO/2. lo_p is high after the
    # hand-over that follows each phi fall by lo_offset (even k), and
    # because a window holds a whole number of LO periods that is the same
    # hand-over in every window. The list starts at the last hand-over at
    # or before t = 0 to give both phases their starting level.
    set first [expr {-$lo_offset / $half}]
    set last [expr {(($periods + 1) * $period - $lo_offset) / $half + 1}]
    for {set step $first} {$step <= $last} {incr step} {
        set time [expr {$lo_offset + $step * $half}]
        if {$step % 2 == 0} {
            dict lappend edges lo_n [list $time 0]
            dict lappend edges lo_p [list [expr {$time + $tg}] 1]
        } else {
            dict lappend edges lo_p [list $time 0]
            dict lappend edges lo_n [list [expr {$time + $tg}] 1]
        }
    }

    set table [assemble $edges $options nominal]
    if {$skew eq "nominal"} {
        return $table
    }

    # shrink delays every fall and advances every rise, widen the reverse
    set shift [expr {$skew eq "shrink" ? $skew_by : -$skew_by}]
    set moved [dict create]
    foreach signal $signals {
        dict set moved $signal [lmap edge [dict get $edges $signal] {
            lassign $edge time level
            list [expr {$level ? $time - $shift : $time + $shift}] $level
        }]
    }
    assemble $moved $options $skew
}

# A table from edge lists, each signal's a list of {seconds level}, checked
# as the skew case named in the options (nominal by default). Only the
# timing values, skew and periods of the options apply.
proc mimga::clocks::from_edges {lists args} {
    variable signals
    set options [options $args]
    set edges [dict create]
    dict for {signal list} $lists {
        if {$signal ni $signals} {
            error "clocks: unknown signal '$signal'"
        }
        dict set edges $signal [lmap edge $list {
            if {[llength $edge] != 2 || [lindex $edge 1] ni {0 1}} {
                error "clocks: $signal edge '$edge' is not {time 0|1}"
            }
            list [snap "$signal edge time" [lindex $edge 0]] [lindex $edge 1]
        }]
    }
    assemble $edges $options [dict get $options skew]
}

proc mimga::clocks::assemble {edges options case} {
    variable signals
    foreach signal $signals {
        if {![dict exists $edges $signal] || [llength [dict get $edges $signal]] == 0} {
            error "clocks: no edges for $signal"
        }
        set previous ""
        foreach edge [dict get $edges $signal] {
            lassign $edge time level
            if {$previous ne ""} {
                lassign $previous before old
                if {$time <= $before} {
                    error "clocks: $signal edge at [ns $time] does not come after the one at [ns $before]"
                }
                if {$level == $old} {
                    error "clocks: $signal changes to $level twice, at [ns $before] and [ns $time]"
                }
                # the ramps of two edges must not meet
                if {4 * ($time - $before) <= 5 * [dict get $options t_edge]} {
                    error "clocks: $signal edges at [ns $before] and [ns $time] are not apart\
                        by more than the t_edge/0.8 of a ramp"
                }
            }
            set previous $edge
        }
    }
    set table [dict create options $options case $case edges $edges \
        stop [expr {2 * [dict get $options ti] * [dict get $options periods]}]]

    check_overlap $table lo_p lo_n
    check_overlap $table phi_a phi_b
    set t_skew [dict get $options t_skew]
    set t_edge [dict get $options t_edge]
    if {$case eq "nominal"} {
        set limit [expr {200 * $t_skew + 42 * $t_edge}]
        set rule "2*t_skew + 0.42*t_edge"
    } else {
        set limit [expr {42 * $t_edge}]
        set rule "0.42*t_edge"
    }
    check_gaps $table lo_p lo_n $limit $rule
    check_gaps $table phi_a phi_b $limit $rule
    foreach branch {a b} {
        if {$case eq "nominal"} {
            check_resets $table $branch
        } else {
            check_dumps $table $branch
        }
    }
    if {$case eq "nominal"} {
        check_handovers $table
    }
    return $table
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# High intervals {rise fall} of a signal; a level held before the first
# edge or after the last one runs from -Inf or to Inf
proc mimga::clocks::intervals {table signal} {
    set edges [dict get $table edges $signal]
    set rise [expr {[lindex $edges 0 1] ? "" : "-Inf"}]
    set result {}
    foreach edge $edges {
        lassign $edge time level
        if {$level} {
            set rise $time
        } else {
            lappend result [list $rise $time]
        }
    }
    if {[lindex $edges end 1]} {
        lappend result [list $rise Inf]
    }
    return $result
}

# Pieces of positive length common to two sorted interval lists
proc mimga::clocks::overlaps {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] start1 end1
        lassign [lindex $second $j] start2 end2
        set start [expr {max($start1, $start2)}]
        set end [expr {min($end1, $end2)}]
        if {$start < $end} {
            lappend result [list $start $end]
        }
        if {$end1 < $end2} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

proc mimga::clocks::times {table signal level} {
    lmap edge [dict get $table edges $signal] {
        if {[lindex $edge 1] != $level} continue
        lindex $edge 0
    }
}

proc mimga::clocks::check_overlap {table first second} {
    set pieces [overlaps [intervals $table $first] [intervals $table $second]]
    if {[llength $pieces]} {
        lassign [lindex $pieces 0] start end
        error "clocks: $first and $second overlap from [ns $start] to [ns $end]"
    }
}

# Each fall of one phase against the next rise of the other, limit in
# hundredths of a picosecond
proc mimga::clocks::check_gaps {table first second limit rule} {
    foreach {outgoing incoming} [list $first $second $second $first] {
        set rises [times $table $incoming 1]
        set own [times $table $outgoing 1]
        set next 0
        set again 0
        foreach fall [times $table $outgoing 0] {
            while {$next < [llength $rises] && [lindex $rises $next] < $fall} {
                incr next
            }
            while {$again < [llength $own] && [lindex $own $again] <= $fall} {
                incr again
            }
            if {$next == [llength $rises]} {
                break
            }
            set rise [lindex $rises $next]
            if {$again < [llength $own] && [lindex $own $again] < $rise} {
                continue
            }
            if {100 * ($rise - $fall) < $limit} {
                error "clocks: gap from the fall of $outgoing at [ns $fall] to the rise of\
                    $incoming at [ns $rise] is [expr {$rise - $fall}] ps, below the\
                    [format %g [expr {$limit / 100.0}]] ps of $rule"
            }
        }
    }
}

# Nominal reset rules of one branch
proc mimga::clocks::check_resets {table branch} {
    set phi phi_$branch
    set reset rst_$branch
    set t_d [dict get $table options t_d]
    set least [expr {[dict get $table options tr] - $t_d}]
    set resets [intervals $table $reset]
    foreach interval [intervals $table $phi] {
        lassign $interval rise fall
        if {$rise == -Inf || $fall == Inf} {
            continue
        }
        set before 0
        foreach span $resets {
            lassign $span on off
            if {$on < $fall && $off >= $fall} {
                error "clocks: $reset is still high when $phi falls at [ns $fall]"
            }
            if {$on < $rise && $off >= $rise} {
                set before [expr {$rise - $on}]
            }
        }
        set pieces [overlaps [list $interval] $resets]
        set expected [expr {$t_d > 0 ? [list [list $rise [expr {$rise + $t_d}]]] : {}}]
        if {[llength $pieces] != [llength $expected]
                || ($t_d > 0 && [lindex $pieces 0] ne [lindex $expected 0])} {
            set where [lmap piece $pieces {
                lassign $piece start end
                format "from %s to %s" [ns $start] [ns $end]
            }]
            if {$where eq ""} {
                set where "nowhere"
            }
            error "clocks: $reset overlaps $phi [join $where {, }], not for exactly\
                t_d = $t_d ps from the rise of $phi at [ns $rise]"
        }
        if {$before < $least} {
            error "clocks: $reset is high for $before ps before $phi rises at [ns $rise],\
                less than tr - t_d = $least ps"
        }
    }
}

# Dump of a skewed branch, from its phi rise to the fall of the reset that
# came before that rise
proc mimga::clocks::check_dumps {table branch} {
    set phi phi_$branch
    set reset rst_$branch
    set t_d [dict get $table options t_d]
    set spread [expr {2 * [dict get $table options t_skew]}]
    set resets [intervals $table $reset]
    foreach rise [times $table $phi 1] {
        set off ""
        foreach span $resets {
            if {[lindex $span 0] < $rise} {
                set off [lindex $span 1]
            }
        }
        if {$off eq ""} {
            error "clocks: $phi rises at [ns $rise] with no $reset before it"
        }
        set dump [expr {$off - $rise}]
        if {abs($dump - $t_d) > $spread} {
            error "clocks: dump of $phi from its rise at [ns $rise] to the fall of $reset\
                at [ns $off] is $dump ps, outside t_d +- 2*t_skew =\
                [expr {$t_d - $spread}] to [expr {$t_d + $spread}] ps"
        }
    }
}

# No LO edge from a phi fall to the end of the dump that follows it
proc mimga::clocks::check_handovers {table} {
    set t_d [dict get $table options t_d]
    set lo {}
    foreach signal {lo_p lo_n} {
        foreach edge [dict get $table edges $signal] {
            lappend lo [list {*}$edge $signal]
        }
    }
    set lo [lsort -integer -index 0 $lo]
    foreach {outgoing incoming} {phi_a phi_b phi_b phi_a} {
        set rises [times $table $incoming 1]
        foreach fall [times $table $outgoing 0] {
            set index [lsearch -integer -sorted -bisect $rises [expr {$fall - 1}]]
            if {[incr index] >= [llength $rises]} {
                continue
            }
            set end [expr {[lindex $rises $index] + $t_d}]
            foreach edge $lo {
                lassign $edge time level signal
                if {$time >= $fall && $time <= $end} {
                    error "clocks: $signal [expr {$level ? "rises" : "falls"}] at [ns $time],\
                        between the fall of $outgoing at [ns $fall] and the end of the\
                        $incoming dump at [ns $end]"
                }
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Views for benches
# ---------------------------------------------------------------------------

# The edges {seconds level} of one signal from after t = 0 to the end of
# the last period. The level before the first of them is its opposite.
proc mimga::clocks::edges {table signal} {
    variable signals
    if {$signal ni $signals} {
        error "clocks: unknown signal '$signal'"
    }
    set stop [dict get $table stop]
    lmap edge [dict get $table edges $signal] {
        lassign $edge time level
        if {$time <= 0 || $time > $stop} continue
        list [expr {$time / 1e12}] $level
    }
}

# Integration windows of each branch, {start end} from the fall of the
# reset (or the phi rise, if later) to the phi fall, and the LO
# hand-overs, {time phase} with the time of the outgoing fall and the
# phase that rises next. Seconds, within the written periods.
proc mimga::clocks::windows {table} {
    set stop [dict get $table stop]
    set result [dict create a {} b {}]
    set handovers {}
    foreach branch {a b} {
        set falls [times $table rst_$branch 0]
        foreach interval [intervals $table phi_$branch] {
            lassign $interval rise fall
            if {$rise <= 0 || $fall > $stop} {
                continue
            }
            set start $rise
            foreach off $falls {
                if {$off <= $fall && $off > $start} {
                    set start $off
                }
            }
            dict lappend result $branch [list [expr {$start / 1e12}] [expr {$fall / 1e12}]]
        }
    }
    foreach {outgoing incoming} {lo_p lo_n lo_n lo_p} {
        foreach fall [times $table $outgoing 0] {
            if {$fall > 0 && $fall <= $stop} {
                lappend handovers [list $fall $incoming]
            }
        }
    }
    dict set result handovers [lmap handover [lsort -integer -index 0 $handovers] {
        list [expr {[lindex $handover 0] / 1e12}] [lindex $handover 1]
    }]
    return $result
}

# ---------------------------------------------------------------------------
# PWL sources
# ---------------------------------------------------------------------------

# Lines of an ngspice deck: one source V<signal> from node <signal> to 0
# for each of the six signals. The high level is the deck parameter {vdd}
# unless -vdd gives another {name} or a number in volts. Each edge ramps
# linearly over t_edge/0.8 centred on its time, so 10 to 90 % takes
# t_edge, and the source starts at t = 0 on the level before its first edge.
proc mimga::clocks::pwl {table args} {
    variable signals
    set high "{vdd}"
    foreach {name value} $args {
        if {$name ne "-vdd" || $value eq ""} {
            error "clocks: pwl takes only -vdd LEVEL, got '$args'"
        }
        if {![regexp {^\{[A-Za-z_][A-Za-z0-9_]*\}$} $value]
                && ([catch {number vdd $value}] || $value <= 0)} {
            error "clocks: vdd '$value' is neither a {parameter} nor a positive number"
        }
        set high $value
    }
    set options [dict get $table options]
    set half_ramp [expr {0.625 * [dict get $options t_edge]}]
    set lines [list [format "* clocks: f_lo %g MHz, skew %s, Ti %s, periods %d" \
        [expr {[dict get $options f_lo] / 1e6}] [dict get $table case] \
        [ns [dict get $options ti]] [dict get $options periods]]]
    foreach signal $signals {
        set list [edges $table $signal]
        if {[llength $list] == 0} {
            error "clocks: $signal has no edge within the written periods"
        }
        set level [expr {![lindex $list 0 1]}]
        set points [list 0 [expr {$level ? $high : 0}]]
        foreach edge $list {
            lassign $edge time level
            set time [expr {round($time * 1e12)}]
            if {8 * $time <= 5 * [dict get $options t_edge]} {
                error "clocks: the ramp of $signal at [ns $time] would start at or before t = 0"
            }
            lappend points [format %.3fp [expr {$time - $half_ramp}]] [expr {$level ? 0 : $high}] \
                [format %.3fp [expr {$time + $half_ramp}]] [expr {$level ? $high : 0}]
        }
        lappend lines "V$signal $signal 0 PWL("
        for {set index 0} {$index < [llength $points]} {incr index 8} {
            lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
        }
        lappend lines "+ )"
    }
    join $lines \n
}
