# ---------------------------------------------------------------------------
# runner.test      all.tcl counts failures, errors and empty files
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc run_all {folder} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        [file join $root tests cases runner $folder] 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited*}]
    list $status [lindex $lines end]
}

test runner-pass {a passing folder exits 0} -body {
    run_all pass
} -result {0 {2 passed, 0 failed}}

test runner-fail {a wrong result exits 1} -body {
    run_all fail
} -result {1 {3 passed, 1 failed}}

test runner-error {a file that stops with an error exits 1} -body {
    run_all error
} -result {1 {0 passed, 1 failed}}

test runner-empty {a file that runs no test exits 1} -body {
    run_all empty
} -result {1 {0 passed, 1 failed}}

test runner-skip {a skipped test counts as failed} -body {
    run_all skip
} -result {1 {1 passed, 1 failed}}

test runner-missing {a folder with no test files exits 1} -body {
    run_all no_such_folder
} -result {1 {0 passed, 1 failed}}

test runner-one-file {a test file as the argument runs that file alone} -body {
    run_all fail/two.test
} -result {0 {2 passed, 0 failed}}

test runner-one-file-failing {a failing test file alone exits 1} -body {
    run_all fail/one.test
} -result {1 {1 passed, 1 failed}}

test runner-not-a-test {a file that is no .test file runs nothing and exits 1} -body {
    run_all README
} -result {1 {0 passed, 1 failed}}

cleanupTests
