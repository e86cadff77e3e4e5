# ---------------------------------------------------------------------------
# mc_score.tcl      Supply-rejection score of a mismatch draw
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval mimga::score {}

# The figures that one psrr run printed, as a dict by name
proc mimga::score::read_sample {path} {
    set text [join [bench::read_lines $path] \n]
    set figures {}
    foreach name {gm_ms diff_na psrr_db} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines of $name, not 1"
        }
        set value [lindex $found 1]
        if {![bench::finite $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Statistics of samples, each a dict of a run's figures: their count, the
# mean, sigma and mean - 3 sigma of psrr_db, and the RMS of the
# input-referred ripple gain |iop - ion| / (Gm v_ripple) with 1 V of ripple
proc mimga::score::statistics {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "$count samples, fewer than two"
    }
    set sum 0.0
    set squares 0.0
    foreach sample $samples {
        set gain [expr {[dict get $sample diff_na] * 1e-9 / ([dict get $sample gm_ms] * 1e-3)}]
        set sum [expr {$sum + [dict get $sample psrr_db]}]
        set squares [expr {$squares + $gain ** 2}]
    }
    set mean [expr {$sum / $count}]
    set deviations 0.0
    foreach sample $samples {
        set deviations [expr {$deviations + ([dict get $sample psrr_db] - $mean) ** 2}]
    }
    set sigma [expr {sqrt($deviations / ($count - 1))}]
    dict create count $count mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}] \
        rms_gain [expr {sqrt($squares / $count)}]
}

# Every sample run of a signoff sim folder at a corner, in seed order
proc mimga::score::folder {folder corner} {
    set runs [glob -nocomplain -directory [file join $folder spec psrr] ${corner}_sample_*]
    if {[llength $runs] == 0} {
        error "$folder: no samples at $corner"
    }
    set numbered {}
    foreach run $runs {
        if {![regexp "_sample_(\[0-9\]+)\$" $run -> number]} {
            error "$run: not a sample folder"
        }
        lappend numbered [list $number $run]
    }
    set samples {}
    set expected 1
    foreach entry [lsort -integer -index 0 $numbered] {
        lassign $entry number run
        if {$number != $expected} {
            error "$folder: sample $expected at $corner is missing"
        }
        lappend samples [mimga::score::read_sample [file join $run run.log]]
        incr expected
    }
    mimga::score::statistics $samples
}

# mc_score.tcl FOLDER CORNER
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/mc_score.tcl FOLDER CORNER"
        exit 1
    }
    if {[catch {mimga::score::folder {*}$argv} result]} {
        puts stderr "mc_score: $result"
        exit 1
    }
    dict with result {
        puts [format "%s: %d samples, psrr_db mean %.2f dB, sigma %.2f dB, mean - 3 sigma %.2f dB,\
            RMS ripple gain %.3e" [lindex $argv 1] $count $mean $sigma $low $rms_gain]
    }
}
