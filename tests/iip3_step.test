# ---------------------------------------------------------------------------
# iip3_step.test      Decks, readers and choice of the iip3 step study
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches measure.tcl]
source [file join $root sizing iip3_step.tcl]
source [file join $root tests spice.tcl]

set folder [file join $root build test iip3_step]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases iip3_step]

# ---------------------------------------------------------------------------
# Derived decks
# ---------------------------------------------------------------------------

proc bench_text {} {
    join [deck_body iip3] \n
}

test derive-both-levels {both transients take the step, each followed by its count} -body {
    set lines [split [mimga::step::derive [bench_text] {40p 1e-5}] \n]
    list [llength [lsearch -all -exact $lines "tran 40p 1.05u 50n 40p"]] \
        [llength [lsearch -all -exact $lines "rusage traniter"]] \
        [expr {[lsearch -exact $lines "tran 40p 1.05u 50n 40p"] + 1 == [lsearch -exact $lines "rusage traniter"]}] \
        [llength [lsearch -all -regexp $lines {^\.options .*\mreltol=1e-5\M}]] \
        [llength [lsearch -all -regexp $lines {^tran }]]
} -result {2 2 1 1 2}

test derive-keeps-rest {the derived deck differs from the bench in those lines alone} -body {
    set bench [split [bench_text] \n]
    set derived [lsearch -all -inline -exact -not [split [mimga::step::derive [bench_text] {80p 1e-6}] \n] \
        "rusage traniter"]
    set changed 0
    foreach old $bench new $derived {
        if {$old ne $new} {
            incr changed
        }
    }
    list [llength $derived] [expr {[llength $bench] == [llength $derived]}] $changed
} -match glob -result {* 1 [23]}

test derive-one-transient {a deck with one transient of the window fails} -body {
    mimga::step::derive ".options reltol=1e-6\ntran 10p 1.05u 50n 10p\n" {40p 1e-6}
} -returnCodes error -result {the iip3 deck holds 1 transients of the bench's window, not 2}

test derive-no-reltol {a deck without reltol fails} -body {
    mimga::step::derive ".options interp\ntran 10p 1.05u 50n 10p\ntran 10p 1.05u 50n 10p" {40p 1e-6}
} -returnCodes error -result {the iip3 deck holds 0 .options lines with reltol, not 1}

test derive-bad-setting {a step not in ps fails} -body {
    mimga::step::derive [bench_text] {40ps 1e-6}
} -returnCodes error -result {setting '40ps 1e-6' is not a step in ps and a reltol}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

# Figures at both corners of the study: offsets from the reference's
# 15 dBm and 3 dB/dB, and the iterations at each corner
proc runs {args} {
    set results {}
    foreach {tag d_iip3 d_slope cost} $args {
        foreach corner {tt ss_cold} {
            dict set results $tag $corner [dict create iip3_dbm [expr {15.0 + $d_iip3}] \
                im3_slope [expr {3.0 + $d_slope}] iterations $cost]
        }
    }
    return $results
}

set reference_tag [mimga::step::tag $mimga::step::reference]

test choose-iip3-inside {0.099 dB above or below the reference is kept} -body {
    list [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0.099 0 100]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 -0.099 0 100]]
} -result {s40p_r1e-6 s40p_r1e-6}

test choose-iip3-outside {0.101 dB above or below the reference is refused} -body {
    list [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0.101 0 100]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 -0.101 0 100]]
} -result [list $reference_tag $reference_tag]

test choose-slope-inside {0.049 dB/dB above or below the reference is kept} -body {
    list [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0.049 100]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 -0.049 100]]
} -result {s40p_r1e-6 s40p_r1e-6}

test choose-slope-outside {0.051 dB/dB above or below the reference is refused} -body {
    list [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0.051 100]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 -0.051 100]]
} -result [list $reference_tag $reference_tag]

test choose-one-corner-outside {a setting outside at ss_cold alone is refused} -body {
    set results [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0 100]
    dict set results s40p_r1e-6 ss_cold iip3_dbm 15.2
    mimga::step::choose $results
} -result $reference_tag

test choose-cheapest {the fewer iterations win, in both orders} -body {
    list [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0 300 s80p_r1e-6 0 0 200]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s80p_r1e-6 0 0 200 s40p_r1e-6 0 0 300]] \
        [mimga::step::choose [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0 200 s80p_r1e-6 0 0 300]]
} -result {s80p_r1e-6 s80p_r1e-6 s40p_r1e-6}

test choose-cheaper-refused {a cheaper setting outside the bounds loses to a dearer one inside} -body {
    mimga::step::choose [runs $reference_tag 0 0 1000 s160p_r1e-5 0.3 0 50 s40p_r1e-6 0.02 0 300]
} -result s40p_r1e-6

test choose-no-reference {a study without its reference run fails} -body {
    mimga::step::choose [runs s40p_r1e-6 0 0 100]
} -returnCodes error -result "no reference run $reference_tag"

test choose-missing-corner {a setting without ss_cold fails} -body {
    set results [runs $reference_tag 0 0 1000 s40p_r1e-6 0 0 100]
    dict unset results s40p_r1e-6 ss_cold
    mimga::step::choose $results
} -returnCodes error -result {no run s40p_r1e-6 at ss_cold}

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

# A run folder as signoff sim leaves it: spec/values.csv and each corner's
# ngspice log
proc run_folder {name values logs} {
    global folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir [file join $run spec]
    set handle [open [file join $run spec values.csv] w]
    puts -nonewline $handle $values
    close $handle
    dict for {corner text} $logs {
        file mkdir [file join $run spec iip3 $corner]
        set handle [open [file join $run spec iip3 $corner run.log] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $run
}

set good_values "row,where,value,unit,netlist\niip3,tt,15.754,dBm,layout\nim3_slope,tt,3.0526,dB/dB,layout\n"
set good_log "Transient iterations = 18827\nTransient iterations = 22105\n"

test read-run {a run's figures and the sum of its two counts} -body {
    mimga::step::read_run [run_folder good $good_values [list tt $good_log]] tt
} -result {iip3_dbm 15.754 im3_slope 3.0526 iterations 40932}

test read-run-missing-values {a run without values.csv fails} -body {
    set run [run_folder no_values $good_values [list tt $good_log]]
    file delete [file join $run spec values.csv]
    mimga::step::read_run $run tt
} -returnCodes error -match glob -result {*values.csv: missing}

test read-run-garbled-value {a garbled intercept fails} -body {
    mimga::step::read_run [run_folder garbled [string map {15.754 nan} $good_values] [list tt $good_log]] tt
} -returnCodes error -match glob -result {*iip3 at tt is 'nan', not a number}

test read-run-other-corner {a run without the corner fails} -body {
    mimga::step::read_run [run_folder other $good_values [list tt $good_log]] ss_cold
} -returnCodes error -match glob -result {*no iip3_dbm at ss_cold}

test read-run-one-count {a log with one transient's count fails} -body {
    mimga::step::read_run [run_folder one_count $good_values [list tt "Transient iterations = 18827\n"]] tt
} -returnCodes error -match glob -result {*1 transient iteration counts, not 2}

test read-run-garbled-count {a garbled count fails} -body {
    mimga::step::read_run [run_folder bad_count $good_values \
        [list tt "Transient iterations = 18827\nTransient iterations = 2x105\n"]] tt
} -returnCodes error -match glob -result {*is not a count}

test read-run-no-header {values without signoff's header fail} -body {
    set handle [open [file join $cases values_no_header.csv]]
    set values [read $handle]
    close $handle
    mimga::step::read_run [run_folder no_header $values [list tt $good_log]] tt
} -returnCodes error -match glob -result {*line 1: not the header of signoff's values}

test read-table-garbled {a garbled line of the committed table's form fails} -body {
    set handle [open [file join $cases table_garbled.txt]]
    set text [read $handle]
    close $handle
    mimga::step::read_table $text
} -returnCodes error -match glob -result {table line 4: *}

test table-round-trip {a table read back gives the same choice} -body {
    set results [runs $reference_tag 0 0 1000 s40p_r1e-6 0.05 0.01 300 s80p_r1e-6 0.2 0 100]
    set text [mimga::step::table $results]
    list [mimga::step::choose [mimga::step::read_table $text]] [lindex [split $text \n] end]
} -result {s40p_r1e-6 {chosen s40p_r1e-6}}

# ---------------------------------------------------------------------------
# The bench against the study
# ---------------------------------------------------------------------------

# The committed table of the study's runs chooses the setting that the
# bench runs
test bench-setting {the bench runs the setting that the study's table chooses} -body {
    set handle [open [file join $root sizing iip3_step.txt]]
    set chosen [mimga::step::choose [mimga::step::read_table [read $handle]]]
    close $handle
    set lines [deck_body iip3]
    set trans [lsearch -all -inline -regexp $lines {^tran \S+ 1\.05u 50n \S+$}]
    set option [lsearch -inline -regexp $lines {^\.options .*\mreltol=}]
    if {[llength $trans] != 2 || ![regexp {\mreltol=(\S+)} $option -> reltol]} {
        error "the bench holds no two transients and reltol"
    }
    set steps [lsort -unique [lmap line $trans {lindex $line 1}]]
    set bench [mimga::step::tag [list [lindex $steps 0] $reltol]]
    if {[llength $steps] != 1 || $bench ne $chosen} {
        return "the bench runs $steps at reltol $reltol, the study chose $chosen"
    }
    return ok
} -result ok

cleanupTests
