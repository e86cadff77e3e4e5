# ---------------------------------------------------------------------------
# droop_step.test      Step study of the droop bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing droop_step.tcl]

set cases [file join $root tests cases droop_step]

# Figures of a run from the reference's, each moved by the given amount
proc moved {reference args} {
    set figures $reference
    foreach {name change} $args {
        dict set figures $name [expr {[dict get $figures $name] + $change}]
    }
    return $figures
}

set reference {droop_pct 22.0 carry_lsb 0.10 gap_v 0.400 iout_end_ratio 0.9950 iterations 20000}

# Results of the reference and two settings at both corners, the second
# setting cheaper than the first
proc results {first second} {
    global reference
    set results {}
    foreach corner {tt ss_cold} {
        dict set results 10p $corner $reference
        dict set results 40p $corner [dict replace $first iterations 9000]
        dict set results 80p $corner [dict replace $second iterations 5000]
    }
    return $results
}

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

foreach {name figure inside outside} {
    droop  droop_pct       0.19    0.21
    carry  carry_lsb       0.049   0.051
    gap    gap_v           0.0049  0.0051
    iout   iout_end_ratio  0.00099 0.00101
} {
    test droop-step-bound-$name "$figure just inside and just past its bound, either sense" -body {
        lmap change [list $inside -$inside $outside -$outside] {
            lindex [mimga::droop_step::compare [moved $reference $figure $change] $reference] 1
        }
    } -result {1 1 0 0}
}

test droop-step-choose-cheaper {the cheaper of two settings within the bounds} -body {
    mimga::droop_step::choose [results [moved $reference droop_pct 0.1] [moved $reference droop_pct 0.15]]
} -result 80p

test droop-step-choose-orders {a setting past a bound is passed over, in either order} -body {
    list [mimga::droop_step::choose [results [moved $reference carry_lsb 0.01] [moved $reference carry_lsb 0.06]]] \
        [mimga::droop_step::choose [results [moved $reference carry_lsb 0.06] [moved $reference carry_lsb 0.01]]]
} -result {40p 80p}

test droop-step-choose-corner {a bound missed at one corner rules the setting out} -body {
    set results [results [moved $reference gap_v 0.001] [moved $reference gap_v 0.001]]
    dict set results 80p ss_cold [dict replace [moved $reference gap_v 0.006] iterations 5000]
    mimga::droop_step::choose $results
} -result 40p

test droop-step-choose-none-reference {no reference run fails} -body {
    mimga::droop_step::choose [dict remove [results $reference $reference] 10p]
} -returnCodes error -result {no reference run 10p}

test droop-step-choose-missing-corner {a setting without a corner's run fails} -body {
    set results [results $reference $reference]
    dict unset results 40p ss_cold
    mimga::droop_step::choose $results
} -returnCodes error -result {no run 40p at ss_cold}

# ---------------------------------------------------------------------------
# Runs and the table
# ---------------------------------------------------------------------------

test droop-step-read-run {the figures and iterations of a run folder} -body {
    set run [mimga::droop_step::read_run [file join $cases run] tt]
    lmap name {droop_pct carry_lsb gap_v iout_end_ratio iterations} {dict get $run $name}
} -result {22.2397 0.0700213 0.413462 0.995 12345}

test droop-step-read-garbled {a figure that is no number fails} -body {
    mimga::droop_step::read_run [file join $cases garbled] tt
} -returnCodes error -match glob -result {*post.log: carry_lsb: 'nan' is not a number}

test droop-step-read-missing {a corner without a run fails} -body {
    mimga::droop_step::read_run [file join $cases run] ss_cold
} -returnCodes error -match glob -result {*ss_cold*post.log: missing}

test droop-step-table-round {the table reads back, with its choice} -body {
    lassign [mimga::droop_step::read_table [mimga::droop_step::read_text [file join $cases table_good.txt]]] \
        results chosen
    list $chosen [dict get $results 40p ss_cold iterations] [dict get $results 10p tt droop_pct]
} -result {40p 9500 22.240000}

test droop-step-table-written {a written table reads back to the same runs} -body {
    set results [results [moved $reference droop_pct 0.1] [moved $reference droop_pct 0.3]]
    lassign [mimga::droop_step::read_table [mimga::droop_step::table $results]] again chosen
    list $chosen [format %.4f [dict get $again 80p tt droop_pct]]
} -result {40p 22.3000}

foreach {name file message} {
    wrong-choice  table_wrong_choice.txt  {the table names 10p, and its runs choose 40p}
    no-choice     table_no_choice.txt     {the table names no chosen step}
    garbled       table_garbled.txt       {table line 5: 'twenty' is not a number}
} {
    test droop-step-table-$name "a table that fails: $name" -body {
        mimga::droop_step::read_table [mimga::droop_step::read_text [file join $cases $file]]
    } -returnCodes error -result $message
}

test droop-step-chosen-missing {no committed table fails} -body {
    mimga::droop_step::chosen [file join $cases table_none.txt]
} -returnCodes error -match glob -result {*table_none.txt: missing}

test droop-step-chosen {the chosen step in seconds} -body {
    format %.3g [mimga::droop_step::chosen [file join $cases table_good.txt]]
} -result 4e-11

cleanupTests
