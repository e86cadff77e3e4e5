# ---------------------------------------------------------------------------
# all.tcl      Runs every tcltest file and closes on a count
# ---------------------------------------------------------------------------

# tcltest exits 0 on a failed test and does not count a file that stops
# with an error, so each file runs in its own tclsh and its summary line
# is read here. A file that errors or runs no test counts as a failure.

proc run_file {file} {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> total passed skipped failed]} {
            break
        }
    }
    if {$status != 0 && $total eq ""} {
        return [list 0 1 "stopped with an error" $output]
    }
    if {$total eq ""} {
        return [list 0 1 "printed no tcltest summary" $output]
    }
    if {$total == 0} {
        return [list 0 1 "ran no test" $output]
    }
    if {$skipped > 0} {
        return [list $passed [expr {$failed + $skipped}] "skipped $skipped tests" $output]
    }
    if {$failed > 0} {
        return [list $passed $failed "failed $failed of $total" $output]
    }
    if {$status != 0} {
        return [list $passed 1 "exited non-zero after its tests" $output]
    }
    return [list $passed 0 "" $output]
}

# The argument is a folder of test files or one test file
set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [file normalize [lindex $argv 0]]
}
if {[file isfile $folder] && [file extension $folder] eq ".test"} {
    set files [list $folder]
} else {
    set files [lsort [glob -nocomplain -directory $folder *.test]]
}
if {[llength $files] == 0} {
    puts "no test files in $folder"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    lassign [run_file $file] file_passed file_failed reason output
    incr passed $file_passed
    incr failed $file_failed
    if {$reason eq ""} {
        puts "[file tail $file]: $file_passed passed"
    } else {
        puts "[file tail $file]: $reason"
        puts $output
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
