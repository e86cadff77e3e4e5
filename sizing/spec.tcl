# ---------------------------------------------------------------------------
# spec.tcl      Reads the corner and limit tables of the specification
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {}

# Reads the TOML subset of a limits file: top-level keys, [[table]] arrays,
# strings, numbers and arrays of strings. Anything else is an error, so a
# garbled file never yields a partial table.
proc mimga::sizing::read_toml {path} {
    if {![file readable $path]} {
        error "spec: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create top {}]
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> name]} {
            dict lappend result $name {}
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "spec: $path line $number not understood: $line"
        }
        set value [mimga::sizing::toml_value [string trim $value] $path $number]
        if {$table eq ""} {
            dict set result top $key $value
        } else {
            set rows [dict get $result $table]
            set row [lindex $rows end]
            dict set row $key $value
            lset rows end $row
            dict set result $table $rows
        }
    }
    return $result
}

proc mimga::sizing::toml_value {text path number} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {[regexp {^"([^"]*)"$} $item -> string]} {
                lappend items $string
            } elseif {[string is double -strict $item]} {
                lappend items $item
            } else {
                error "spec: $path line $number: array item not understood: $item"
            }
        }
        return $items
    }
    error "spec: $path line $number: value not understood: $text"
}

# Corners as name -> {process vdd temp res cap}
proc mimga::sizing::spec_corners {spec} {
    set corners [dict create]
    if {![dict exists $spec corner]} {
        error "spec: no \[\[corner\]\] table"
    }
    foreach row [dict get $spec corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $row $key]} {
                error "spec: a corner lacks $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $row $key]} {
                dict set row $key typ
            }
        }
        dict set corners [dict get $row name] [dict remove $row name]
    }
    foreach name {tt ss_hot ss_cold ff_hot ff_cold} {
        if {![dict exists $corners $name]} {
            error "spec: corner $name is missing"
        }
    }
    return $corners
}

# One bound of a named spec row; errors where the row or bound is absent
proc mimga::sizing::spec_limit {spec row bound} {
    if {![dict exists $spec spec]} {
        error "spec: no \[\[spec\]\] table"
    }
    foreach entry [dict get $spec spec] {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            if {![dict exists $entry $bound]} {
                error "spec: row $row has no $bound"
            }
            return [dict get $entry $bound]
        }
    }
    error "spec: no row $row"
}
