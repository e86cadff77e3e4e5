# ---------------------------------------------------------------------------
# iip3_post.tcl      Two-tone third-order intercept of the iip3 bench
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

namespace eval bench::iip3 {
    # the reference resistance of an input level in dBm
    variable reference 50.0
    # a window holds a whole number of periods of each tone to this part
    # of a period
    variable coherence 1e-6
    # sample times lie on their grid to this part of a step
    variable grid 1e-3
}

# ---------------------------------------------------------------------------
# Tone reader
# ---------------------------------------------------------------------------

# Peak amplitude of each tone of frequencies in a record of values sampled
# every step from times: the single-bin discrete Fourier transform over the
# window of the record, N steps long. Every tone must fit the window a
# whole number of times, so that the tones do not leak into each other.
proc bench::iip3::tones {times values frequencies} {
    variable coherence
    variable grid
    set count [llength $times]
    if {$count != [llength $values] || $count < 16} {
        error "$count times for [llength $values] values"
    }
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "times do not rise"
    }
    set index 0
    foreach time $times {
        if {abs($time - $start - $index * $step) > $grid * $step} {
            error [format "time %.6g s is off the grid of %.6g s steps from %.6g s" $time $step $start]
        }
        incr index
    }
    set window [expr {$count * $step}]
    set pi [expr {acos(-1)}]
    set amplitudes {}
    foreach frequency $frequencies {
        set periods [expr {$frequency * $window}]
        if {$frequency <= 0 || abs($periods - round($periods)) > $coherence * max(1.0, $periods)} {
            error [format "%.6g Hz does not fit the window of %.6g s a whole number of times" \
                $frequency $window]
        }
        set real 0.0
        set imaginary 0.0
        foreach time $times value $values {
            set phase [expr {2 * $pi * $frequency * ($time - $start)}]
            set real [expr {$real + $value * cos($phase)}]
            set imaginary [expr {$imaginary + $value * sin($phase)}]
        }
        lappend amplitudes [expr {2 * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# ---------------------------------------------------------------------------
# Intercept
# ---------------------------------------------------------------------------

# The figures of a file of "name = number" lines, each of names required
proc bench::iip3::read_settings {path names} {
    set settings {}
    set number 0
    foreach line [bench::read_lines $path] {
        incr number
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![bench::finite $value]} {
            error "$path line $number: not understood: '[string trim $line]'"
        }
        dict set settings $name $value
    }
    foreach name $names {
        if {![dict exists $settings $name]} {
            error "$path: no $name"
        }
    }
    return $settings
}

# A level in dBm of a differential peak amplitude in volts, and back
proc bench::iip3::dbm {amplitude} {
    variable reference
    expr {10 * log10($amplitude ** 2 / (2 * $reference) / 1e-3)}
}

proc bench::iip3::amplitude {dbm} {
    variable reference
    expr {sqrt(2 * $reference * 1e-3 * pow(10, $dbm / 10.0))}
}

# The sides of a two-tone test, each a third-order product with the tone
# next to it: {lower_tone lower_product upper_tone upper_product} in Hz
proc bench::iip3::sides {f1 f2} {
    if {$f1 == $f2 || $f1 <= 0 || $f2 <= 0} {
        error "tones $f1 and $f2 Hz are not two positive frequencies"
    }
    set low [expr {min($f1, $f2)}]
    set high [expr {max($f1, $f2)}]
    if {2 * $low - $high <= 0} {
        error "tones $f1 and $f2 Hz put a third-order product at or below 0 Hz"
    }
    list $low [expr {2 * $low - $high}] $high [expr {2 * $high - $low}]
}

# Input intercept in dBm of a level and the amplitudes of a tone and of
# the third-order product next to it: P_in + (P_fund - P_im3) / 2
proc bench::iip3::intercept {level fundamental product} {
    if {$fundamental <= 0 || $product <= 0} {
        error "a tone of $fundamental and a product of $product have no intercept"
    }
    expr {$level + 10 * log10($fundamental / $product)}
}

# Figures of the two levels' records. For each side, the intercept at the
# low level and the rise of the product in dB per dB; iip3_dbm is the
# lesser intercept, im3_slope the slope further from 3.
proc bench::iip3::figures {settings low high} {
    set p_low [dict get $settings p_low]
    set p_high [dict get $settings p_high]
    if {$p_high <= $p_low} {
        error "p_high $p_high dBm is not above p_low $p_low dBm"
    }
    set frequencies [bench::iip3::sides [dict get $settings f1] [dict get $settings f2]]
    set result [dict create lines {}]
    foreach level {low high} {
        lassign [set $level] times values
        dict set result $level [bench::iip3::tones $times $values $frequencies]
    }
    set least ""
    set furthest ""
    foreach side {lower upper} tone {0 2} product {1 3} {
        lassign [lrange [dict get $result low] $tone $product] fund_low im3_low
        lassign [lrange [dict get $result high] $tone $product] fund_high im3_high
        set iip3 [bench::iip3::intercept $p_low $fund_low $im3_low]
        set slope [expr {20 * log10($im3_high / $im3_low) / ($p_high - $p_low)}]
        set fund_slope [expr {20 * log10($fund_high / $fund_low) / ($p_high - $p_low)}]
        dict lappend result lines [format "%s side: tone at %.6g MHz %.4g uA and %.4g uA, product at %.6g MHz\
            %.4g nA and %.4g nA at %g and %g dBm; intercept %.2f dBm, product slope %.3f,\
            tone slope %.4f dB/dB" $side [expr {[lindex $frequencies $tone] / 1e6}] \
            [expr {1e6 * $fund_low}] [expr {1e6 * $fund_high}] [expr {[lindex $frequencies $product] / 1e6}] \
            [expr {1e9 * $im3_low}] [expr {1e9 * $im3_high}] $p_low $p_high $iip3 $slope $fund_slope]
        if {$least eq "" || $iip3 < $least} {
            set least $iip3
        }
        if {$furthest eq "" || abs($slope - 3) > abs($furthest - 3)} {
            set furthest $slope
        }
    }
    dict set result iip3_dbm $least
    dict set result im3_slope $furthest
    return $result
}

# Lines of the intercept and the slope of a run folder
proc bench::iip3::lines {folder} {
    set path [file join $folder tones.txt]
    set settings [bench::iip3::read_settings $path {f1 f2 p_low p_high}]
    foreach level {low high} {
        set path [file join $folder tone_$level.txt]
        set $level [bench::columns [bench::read_table $path] $path time idiff]
    }
    if {[catch {bench::iip3::figures $settings $low $high} result]} {
        error "$folder: $result"
    }
    concat [dict get $result lines] \
        [list [format "iip3_dbm = %.3f" [dict get $result iip3_dbm]] \
            [format "im3_slope = %.4f" [dict get $result im3_slope]]]
}

# The tests source this file for its procedures
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

bench::main iip3_post {bench::iip3::lines}
