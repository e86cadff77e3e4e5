# ---------------------------------------------------------------------------
# droop_post.tcl      Droop, carry, delivered current, Ro and gap of fe_path
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches sampler_post.tcl]

namespace eval bench::droop {
    variable vectors {v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(xdut.gm_p) v(xdut.gm_n) v(corner)}
    variable read_times {
        t_pulse t_fit_from t_fit_to t_window t_a_end t_held_a t_carry t_slope_start
        t_slope_end t_span t_lo_period t_gap_from t_gap_to
    }
    variable ro_keys {difference_up difference_down top step}
    variable least_points 2
}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

# Lines "name = number" of a file, each of the expected names exactly once
proc bench::droop::read_values {path names {positive {}}} {
    set values [dict create]
    set number 0
    foreach line [bench::read_lines $path] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number: not understood: $line"
        }
        if {$name ni $names} {
            error "$path line $number: unknown value $name"
        }
        if {[dict exists $values $name]} {
            error "$path line $number: $name given twice"
        }
        if {![bench::finite $value]} {
            error "$path line $number: $name '$value' is not a number"
        }
        if {$name in $positive && $value <= 0} {
            error "$path line $number: $name '$value' is not positive"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

proc bench::droop::read_times {path} {
    variable read_times
    set times [read_values $path $read_times $read_times]
    foreach {early late} {t_pulse t_fit_from t_fit_from t_fit_to t_fit_to t_a_end t_a_end t_held_a
            t_a_end t_slope_start t_slope_start t_slope_end t_gap_from t_gap_to} {
        if {[dict get $times $late] <= [dict get $times $early]} {
            error "$path: $late is not after $early"
        }
    }
    return $times
}

proc bench::droop::read_ro {path} {
    variable ro_keys
    read_values $path $ro_keys {top step}
}

# One row of the path report's figure table, {corner value}
proc bench::droop::report_row {path row} {
    set corners {}
    set values {}
    foreach line [bench::read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "figure" && [llength $fields] > 1} {
            set corners [lrange $fields 1 end]
        } elseif {[lindex $fields 0] eq $row && $corners ne ""} {
            set numbers [lrange $fields 1 [llength $corners]]
            if {[llength $numbers] != [llength $corners]} {
                error "$path: row $row has [llength $numbers] values for [llength $corners] corners"
            }
            foreach corner $corners value $numbers {
                if {![bench::finite $value]} {
                    error "$path: row $row at $corner is '$value', not a number"
                }
                dict set values $corner $value
            }
        }
    }
    if {$corners eq ""} {
        error "$path: no figure table"
    }
    if {[dict size $values] == 0} {
        error "$path: no row $row"
    }
    return $values
}

# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

proc bench::droop::at {times values at path} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "$path: the run covers [lindex $times 0] to [lindex $times end] s, not $at s"
    }
    bench::interpolate $times $values $at
}

# Time constant of the decay of the differential level, from its values at
# one phase of every LO half period between from and to; a level that does
# not decay, or changes sign, has no time constant
proc bench::droop::decay_tau {times differences from to half path} {
    variable least_points
    set xs {}
    set ys {}
    for {set index 0} {$from + $index * $half <= $to * (1 + 1e-9)} {incr index} {
        set t [expr {$from + $index * $half}]
        set level [at $times $differences $t $path]
        if {$level <= 0} {
            error "$path: the preloaded level is [format %.4g $level] V at $t s, not positive"
        }
        lappend xs $t
        lappend ys [expr {log($level)}]
    }
    if {[llength $xs] < $least_points} {
        error "$path: [llength $xs] points of the decay, fewer than $least_points"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "$path: the preloaded level does not decay (slope [format %.4g $slope] /s)"
    }
    expr {-1.0 / $slope}
}

# Droop of a window of length t with the leak of time constant tau, %
proc bench::droop::droop_pct {t tau} {
    expr {100.0 * [mimga::sizing::leak_loss $t $tau]}
}

# Greatest value of any of the columns between two times
proc bench::droop::highest {times columns from to path} {
    set high -Inf
    foreach column $columns {
        foreach t $times value $column {
            if {$t >= $from && $t <= $to && $value > $high} {
                set high $value
            }
        }
    }
    if {$high == -Inf} {
        error "$path: no point between $from and $to s"
    }
    return $high
}

# Differential Ro from the two operating points, ohm
proc bench::droop::ro {values path} {
    set change [expr {abs([dict get $values difference_up] - [dict get $values difference_down])}]
    if {$change == 0} {
        error "$path: the held outputs draw the same current both ways"
    }
    expr {4.0 * [dict get $values step] / $change}
}

# Figures of one run as a dict. fs is the full-scale drive of a side and
# cs the plate capacitance, both of the corner. B's held level is taken
# whole, fixed offsets of the branch included; A ends within a few percent
# of the full-scale differential 2 fs, which the deck's preload aims at.
proc bench::droop::figures {table path times ro_values expected fs cs lsb collapse} {
    variable vectors
    set columns [bench::columns $table $path time {*}$vectors]
    lassign $columns time outa_p outa_n outb_p outb_n gm_p gm_n corner
    set found [lindex $corner 0]
    if {abs($found - $expected) > 0.01} {
        error [format "%s: the deck drove corner row %.6g, not row %d of this corner" $path $found $expected]
    }
    set a [lmap p $outa_p n $outa_n {expr {$p - $n}}]
    set b [lmap p $outb_p n $outb_n {expr {$p - $n}}]
    set common [lmap p $outb_p n $outb_n {expr {($p + $n) / 2.0}}]
    dict with times {}

    set tau [decay_tau $time $a $t_fit_from $t_fit_to [expr {$t_lo_period / 2.0}] $path]
    set v_a [at $time $a $t_held_a $path]
    set carry [at $time $b $t_carry $path]
    if {$v_a <= 0} {
        error "$path: A holds [format %.4g $v_a] V, not a positive level"
    }

    set start [expr {([at $time $common [expr {$t_slope_start + $t_span}] $path]
        - [at $time $common $t_slope_start $path]) / $t_span}]
    set end [expr {([at $time $common $t_slope_end $path]
        - [at $time $common [expr {$t_slope_end - $t_span}] $path]) / $t_span}]
    if {$start <= 0} {
        error "$path: B's plates do not rise at the start of its window"
    }
    set gap [highest $time [list $gm_p $gm_n] $t_gap_from $t_gap_to $path]
    set ro [ro $ro_values $path]

    dict create \
        tau_ns         [expr {1e9 * $tau}] \
        droop_pct      [droop_pct $t_window $tau] \
        v_a_mv         [expr {1e3 * $v_a}] \
        a_full_scale   [expr {$v_a / (2.0 * $fs)}] \
        carry_mv       [expr {1e3 * $carry}] \
        carry_lsb      [expr {abs($carry) / $lsb}] \
        iout_end_ratio [expr {$end / $start}] \
        ro_kohm        [expr {$ro / 1e3}] \
        rocs_ns        [expr {1e9 * $ro * $cs}] \
        top_v          [dict get $ro_values top] \
        gap_v          $gap \
        collapse_v     $collapse \
        gap_margin_mv  [expr {1e3 * ($collapse - $gap)}]
}

proc bench::droop::lines {folder} {
    global root env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $env(SIGNOFF_CORNER)
    set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
    if {![dict exists $sized corners $corner]} {
        error "build/sizing/path.tcl has no corner $corner"
    }
    set values [dict get $sized corners $corner]
    dict with mimga::sizing::path_choices {}
    set lsb [mimga::sizing::lsb $full_scale $bits]
    set plates [report_row [file join $root build sizing path_report.txt] cs]
    if {![dict exists $plates $corner]} {
        error "build/sizing/path_report.txt has no extracted Cs at $corner"
    }
    set cs [expr {[dict get $plates $corner] * 1e-12}]

    # the sizing's full-scale current integrates to fs on the least plate
    set fs [expr {[dict get $values i_fs] * [dict get $sized timing t] / $cs}]

    set path [file join $folder droop.txt]
    set figures [figures [bench::read_table $path] $path [read_times [file join $folder droop_times.txt]] \
        [read_ro [file join $folder droop_ro.txt]] [bench::sampler::corner_index $root $corner] \
        $fs $cs $lsb [dict get $values collapse]]
    set lines [list [format "preloaded decay tau %.4g ns; A held %.4g mV, B %.4g mV after the hand-over;\
        Ro %.4g kohm at %.4f V" [dict get $figures tau_ns] [dict get $figures v_a_mv] \
        [dict get $figures carry_mv] [dict get $figures ro_kohm] [dict get $figures top_v]]]
    foreach name {droop_pct carry_lsb iout_end_ratio rocs_ns gap_v collapse_v gap_margin_mv tau_ns
            v_a_mv a_full_scale carry_mv ro_kohm} {
        lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
    }
    return $lines
}

# The tests source this file for its procedures
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

bench::main droop_post {bench::droop::lines}
