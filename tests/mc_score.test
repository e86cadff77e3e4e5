# ---------------------------------------------------------------------------
# mc_score.test      Supply-rejection score of a mismatch draw
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches mc_score.tcl]

set folder [file join $root build test mc_score]
file delete -force $folder
file mkdir $folder

# A signoff sim folder with one run log a sample, each {gm_ms diff_na
# psrr_db}, numbered from 1
proc draw {name samples {numbers {}}} {
    global folder
    set run [file join $folder $name]
    file delete -force $run
    set index 0
    foreach sample $samples {
        incr index
        set number [expr {[llength $numbers] ? [lindex $numbers $index-1] : $index}]
        set path [file join $run spec psrr tt_sample_$number]
        file mkdir $path
        lassign $sample gm diff psrr
        set handle [open [file join $path run.log] w]
        puts $handle "gm_ms = $gm\ndiff_na = $diff\ntail_ratio = 3.0e-01\npsrr_db = $psrr"
        close $handle
    }
    return $run
}

# psrr_db 60, 70 and 80 dB: mean 70, sigma 10 (n - 1), mean - 3 sigma 40.
# Ripple gains 1e-3, 2e-3 and 2e-3 (diff_na over gm_ms in uA/mA): RMS 1.732e-3.
set three {{0.5 500 60} {0.5 1000 70} {0.4 800 80}}

test statistics-by-hand {three samples against the hand figures} -body {
    set result [mimga::score::folder [draw three $three] tt]
    lmap key {count mean sigma low rms_gain} {format %.6g [dict get $result $key]}
} -result {3 70 10 40 0.00173205}

test statistics-order {the samples in another order give the same figures} -body {
    set forward [mimga::score::statistics [lmap s $three {dict create gm_ms [lindex $s 0] diff_na [lindex $s 1] psrr_db [lindex $s 2]}]]
    set backward [mimga::score::statistics [lmap s [lreverse $three] {dict create gm_ms [lindex $s 0] diff_na [lindex $s 1] psrr_db [lindex $s 2]}]]
    expr {abs([dict get $forward low] - [dict get $backward low]) < 1e-9
        && abs([dict get $forward rms_gain] - [dict get $backward rms_gain]) < 1e-15}
} -result 1

test one-sample {a single sample has no sigma and fails} -body {
    mimga::score::folder [draw one {{0.5 500 60}}] tt
} -returnCodes error -result {1 samples, fewer than two}

test no-samples {a folder without samples at the corner fails} -body {
    mimga::score::folder [draw three $three] ss_hot
} -returnCodes error -match glob -result {*no samples at ss_hot}

test missing-sample {a gap in the seeds fails} -body {
    mimga::score::folder [draw gap $three {1 2 4}] tt
} -returnCodes error -match glob -result {*sample 3 at tt is missing}

test garbled-figure {a garbled psrr_db fails} -body {
    mimga::score::folder [draw garbled [list {0.5 500 60} {0.5 1000 nan} {0.4 800 80}]] tt
} -returnCodes error -match glob -result {*psrr_db is 'nan', not a number}

test missing-log {a sample without its log fails} -body {
    set run [draw no_log $three]
    file delete [file join $run spec psrr tt_sample_2 run.log]
    mimga::score::folder $run tt
} -returnCodes error -match glob -result {*run.log: missing}

test missing-figure {a log without diff_na fails} -body {
    mimga::score::read_sample [file join $root tests cases mc_score no_diff.txt]
} -returnCodes error -match glob -result {*0 lines of diff_na, not 1}

cleanupTests
