# ---------------------------------------------------------------------------
# kit.tcl      ngspice runs on the kit's models for sizing
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {
    variable ngspice_minutes 5
}

# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------

# Model cards of one corner from the kit's combined library, with its
# mismatch section where the corner carries a seed. The kit pairs
# its passive corners with typical devices only, so res_nom and cap_nom of
# the process section are swapped for the corner's own.
proc mimga::sizing::model_lines {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "kit: PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set section [dict get $corner process]
    if {[dict exists $corner seed]} {
        append section _mm
    }
    set lines [mimga::sizing::lib_section [file join $folder sky130.lib.spice] $section]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ni {typ high low} || $cap ni {typ high low}} {
        error "kit: passive corner res $res cap $cap is not typ, high or low"
    }
    if {$res ne "typ"} {
        set text [join $lines \n]
        if {[string first res_nom $text] < 0} {
            error "kit: section [dict get $corner process] names no passive corner"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
        set lines [split $text \n]
    }
    return $lines
}

proc mimga::sizing::lib_section {path name} {
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -indices "^\\.lib $name\\s*$" $text start]} {
        error "kit: no section $name in $path"
    }
    set rest [string range $text [lindex $start 1]+1 end]
    set end [string first "\n.endl" $rest]
    if {$end < 0} {
        error "kit: section $name in $path has no .endl"
    }
    set lines {}
    foreach line [split [string range $rest 0 $end] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            .include* {
                lappend lines ".include [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]"
            }
            .lib* {
                lappend lines {*}[mimga::sizing::lib_section \
                    [file join [file dirname $path] [string trim [lindex $words 1] {"'}]] [lindex $words 2]]
            }
            .* {
                lappend lines $line
            }
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Writes and runs one deck in folder, returns the figures it printed as
# "name = value". A run that fails or prints no figure is an error.
proc mimga::sizing::spice_run {folder name corner body} {
    variable ngspice_minutes
    file mkdir $folder
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $handle
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name, written by sizing/kit.tcl"
    puts $handle [join [mimga::sizing::model_lines $corner] \n]
    if {[dict exists $corner seed]} {
        puts $handle ".option seed=[dict get $corner seed]"
    }
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    puts $handle $body
    puts $handle ".end"
    close $handle

    set log [file join $folder $name.log]
    set command [list env SPICE_USERINIT_DIR=$folder timeout [expr {60 * $ngspice_minutes}] \
        ngspice -b $deck]
    set status [catch {exec {*}$command >$log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status != 0} {
        error "kit: ngspice failed on $deck (see $log): $message"
    }
    foreach pattern {{^Error} {no such vector} {not found} {singular matrix} {Timestep too small}} {
        if {[regexp -line -nocase $pattern $text line]} {
            error "kit: ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [mimga::sizing::finite $value]} {
            dict set figures [string tolower $key] $value
        }
    }
    if {[dict size $figures] == 0} {
        error "kit: $deck printed no figure (see $log)"
    }
    return $figures
}

# Reads a wrdata table written with wr_singlescale and wr_vecnames
proc mimga::sizing::read_table {path} {
    if {![file readable $path]} {
        error "kit: no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lsearch -regexp $names {^[-+0-9.]}] >= 0} {
        error "kit: table $path has no header"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "kit: table $path has a short row: $line"
        }
        foreach name $names value $values {
            if {![mimga::sizing::finite $value]} {
                error "kit: table $path holds '$value'"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "kit: table $path holds fewer than two rows"
    }
    return $columns
}

# A plain finite number; Tcl also reads nan and inf as doubles
proc mimga::sizing::finite {value} {
    expr {[string is double -strict $value] && [regexp {^[-+0-9.eE]+$} $value]}
}

# Linear interpolation of y at x on a table sorted either way
proc mimga::sizing::interpolate {xs ys x} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x - $x0) * ($x - $x1) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "kit: $x lies outside the swept range [lindex $xs 0] to [lindex $xs end]"
}
