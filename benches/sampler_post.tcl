# ---------------------------------------------------------------------------
# sampler_post.tcl      Swing, residue, hold droop and ramp of the sampler
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root sizing path.tcl]

namespace eval bench::sampler {
    variable plates     {v(outa_p) v(outa_n) v(outb_p) v(outb_n)}
    variable read_times {t_discard t_full t_hold t_residue}
}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

# The read times that the deck wrote, as a dict; each must be given once,
# as a positive number, in the order discard, full, hold, residue
proc bench::sampler::read_times {path} {
    variable read_times
    set times [dict create]
    set number 0
    foreach line [bench::read_lines $path] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path line $number: not understood: $line"
        }
        if {$name ni $read_times} {
            error "$path line $number: unknown time $name"
        }
        if {[dict exists $times $name]} {
            error "$path line $number: $name given twice"
        }
        if {![bench::finite $value] || $value <= 0} {
            error "$path line $number: $name '$value' is not a positive number"
        }
        dict set times $name $value
    }
    set last 0
    foreach name $read_times {
        if {![dict exists $times $name]} {
            error "$path: no $name"
        }
        if {[dict get $times $name] <= $last} {
            error "$path: $name is not after the time before it"
        }
        set last [dict get $times $name]
    }
    return $times
}

# Index of the corner in the specification's order
proc bench::sampler::corner_index {root corner} {
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set index [lsearch -exact [dict keys [mimga::sizing::spec_corners $spec]] $corner]
    if {$index < 0} {
        error "no corner '$corner' in the specification"
    }
    return $index
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Differential level of branch A at a time within the run
proc bench::sampler::level_a {times positive negative at path} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "$path: the run ends at [lindex $times end] s, before the read at $at s"
    }
    expr {[bench::interpolate $times $positive $at] - [bench::interpolate $times $negative $at]}
}

# Figures of one run from its table, read times, corner row and LSB, as a
# dict: swing_mv, hold_droop_lsb, residue_lsb and ramp_v
proc bench::sampler::figures {table path times expected lsb} {
    variable plates
    set columns [bench::columns $table $path time {*}$plates v(corner)]
    set time [lindex $columns 0]
    set corner [lindex $columns end]
    set found [lindex $corner 0]
    if {abs($found - $expected) > 0.01} {
        error [format "%s: the deck drove corner row %.6g, not row %d of this corner" $path $found $expected]
    }
    lassign [lrange $columns 1 2] outa_p outa_n
    set full [level_a $time $outa_p $outa_n [dict get $times t_full] $path]
    set hold [level_a $time $outa_p $outa_n [dict get $times t_hold] $path]
    set residue [level_a $time $outa_p $outa_n [dict get $times t_residue] $path]

    # highest level of any plate once the first windows are discarded
    set discard [dict get $times t_discard]
    set ramp -Inf
    foreach plate [lrange $columns 1 4] {
        foreach t $time value $plate {
            if {$t >= $discard && $value > $ramp} {
                set ramp $value
            }
        }
    }
    if {$ramp == -Inf} {
        error "$path: no point after the discarded windows"
    }
    dict create swing_mv [expr {1e3 * $full}] hold_droop_lsb [expr {abs($hold - $full) / $lsb}] \
        residue_lsb [expr {abs($residue) / $lsb}] ramp_v $ramp
}

proc bench::sampler::lines {folder} {
    global root env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $env(SIGNOFF_CORNER)
    set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
    if {![dict exists $sized corners $corner]} {
        error "build/sizing/path.tcl has no corner $corner"
    }
    dict with mimga::sizing::path_choices {}
    set lsb [mimga::sizing::lsb $full_scale $bits]
    set times [read_times [file join $folder sampler_times.txt]]
    set path [file join $folder sampler.txt]
    set figures [figures [bench::read_table $path] $path $times [corner_index $root $corner] $lsb]
    set collapse [dict get $sized corners $corner collapse]
    list \
        [format "highest plate %.4f V against the collapse level %.4f V of %s" \
            [dict get $figures ramp_v] $collapse $corner] \
        [format "swing_mv = %.6g" [dict get $figures swing_mv]] \
        [format "residue_lsb = %.6g" [dict get $figures residue_lsb]] \
        [format "hold_droop_lsb = %.6g" [dict get $figures hold_droop_lsb]] \
        [format "ramp_v = %.6g" [dict get $figures ramp_v]] \
        [format "collapse_v = %.6g" $collapse]
}

# The tests source this file for its procedures
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

bench::main sampler_post {bench::sampler::lines}
