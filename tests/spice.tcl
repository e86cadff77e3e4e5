# ---------------------------------------------------------------------------
# spice.tcl      ngspice runs and the stage's netlists for the bench tests
# ---------------------------------------------------------------------------

# A test file sets folder, the root of its run folders, before it runs
# a deck.

# Runs decks, each {name text}, at once in folders of their own under
# folder, one thread each, each log in its run.log. Any failure is an
# error naming its folder. Returns the run folders.
proc spice_all {decks} {
    global folder
    set runs {}
    foreach deck $decks {
        lassign $deck name text
        set run [file join $folder $name]
        file mkdir $run
        file delete [file join $run status]
        # the lines of the sign-off's own .spiceinit
        set handle [open [file join $run .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $handle
        set handle [open [file join $run run.sp] w]
        puts $handle $text
        close $handle
        lappend runs $run
    }
    set script {
        for run in "$@"; do
            (cd "$run" && SPICE_USERINIT_DIR="$run" ngspice -b run.sp >run.log 2>&1; echo $? >status) &
        done
        wait
    }
    exec sh -c $script sh {*}$runs
    foreach run $runs {
        set handle [open [file join $run status]]
        set status [string trim [read $handle]]
        close $handle
        set handle [open [file join $run run.log]]
        set log [read $handle]
        close $handle
        if {$status ne "0"} {
            error "ngspice failed in $run: exit status $status"
        }
        if {[regexp -line -nocase {^error.*$} $log line]} {
            error "ngspice failed in $run: $line"
        }
    }
    return $runs
}

proc spice {name text} {
    lindex [spice_all [list [list $name $text]]] 0
}

# The figures of a list of lines, by name
proc figures {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [bench::finite $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc logged {run} {
    set handle [open [file join $run run.log]]
    set lines [split [read $handle] \n]
    close $handle
    figures $lines
}

# The lines of a testbench deck after its title, netlisted afresh once
proc deck_body {name} {
    global root deck_cache
    if {![info exists deck_cache($name)]} {
        exec [info nameofexecutable] [file join $root xschem deck.tcl] $name 2>@1
        set handle [open [file join $root build decks $name.spice]]
        set deck_cache($name) [lrange [split [read $handle] \n] 1 end]
        close $handle
    }
    return $deck_cache($name)
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# "ok", or the two figures and their difference
proc near {what value expected tolerance} {
    if {[within $value $expected $tolerance]} {
        return ok
    }
    format "%s %.5g against %.5g, %.2f %% off" $what $value $expected \
        [expr {100 * ($value / $expected - 1)}]
}

# "ok", or the two levels and their difference, in dB
proc near_db {what value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    format "%s %.3f dB against %.3f dB, %.3f dB apart" $what $value $expected [expr {$value - $expected}]
}

# The extracted netlist, which make test builds first
proc stage_netlist {} {
    global root
    set netlist [file join $root build extracted gm_stage.spice]
    if {![file readable $netlist]} {
        error "no $netlist: run make build/extracted/gm_stage.spice"
    }
    return $netlist
}

# A figure of build/sizing/report.txt by row and corner
proc report_value {path row corner} {
    if {![file readable $path]} {
        error "no $path: run make sizing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header [lsearch -inline -regexp $lines {^figure\s}]
    if {$header eq ""} {
        error "$path: no table headed 'figure'"
    }
    set column [lsearch -exact [regexp -all -inline {\S+} $header] $corner]
    if {$column < 1} {
        error "$path: no column $corner"
    }
    set line [lsearch -inline -regexp $lines "^[string map {. \\.} $row]\\s"]
    if {$line eq ""} {
        error "$path: no row $row"
    }
    set value [lindex [regexp -all -inline {\S+} $line] $column]
    if {![bench::finite $value]} {
        error "$path: row $row, $corner: '$value' is not a number"
    }
    return $value
}

# The model lines, temperature and supply of a corner of the
# specification, then the netlist
proc corner_lines {corner netlist} {
    concat [mimga::sizing::model_lines $corner] \
        [list ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include $netlist"]
}
