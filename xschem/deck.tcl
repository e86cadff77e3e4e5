# ---------------------------------------------------------------------------
# deck.tcl      Netlists one testbench into a plain ngspice deck
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout cells.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[catch {
    set name [lindex $argv 0]
    if {$name eq "" || [llength $argv] % 2 != 1} {
        error "usage: tclsh xschem/deck.tcl NAME ?-as DECK? ?-options LIST?, for xschem/tb_NAME.sch"
    }

    # a variant deck of the same testbench, whose stimulus reads the options
    set deck_name $name
    set deck_options {}
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -as      {set deck_name $value}
            -options {set deck_options $value}
            default  {error "deck: unknown option '$option'"}
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} $deck_name]} {
        error "deck: '$deck_name' is not a deck name"
    }
    set schematic [file join $root xschem tb_$name.sch]
    if {![file readable $schematic]} {
        error "no testbench $schematic"
    }
    # one work folder a testbench, so that make -j can netlist them at once
    set work [file join $root build xschem deck $deck_name]
    set out [file join $root build decks]
    file mkdir $work $out

    # The sign-off supplies every cell's netlist, so the deck must not
    # carry one. xschem descends into a symbol's schematic unless the
    # symbol has a spice_sym_def, so the testbench sees copies of the cell
    # symbols that carry one, ahead of xschem/ on the library path.
    set symbols [file join $work symbols]
    file delete -force $symbols
    file mkdir $symbols
    foreach path [glob -directory [file join $root xschem] *.sym] {
        set cell [file rootname [file tail $path]]
        set text [read_text $path]
        if {![regsub -line {^K \{type=subcircuit$} $text \
                "K \{type=subcircuit\nspice_sym_def=\"** $cell: cell netlist included at simulation\"" text]} {
            error "symbol $path does not open with K \{type=subcircuit"
        }
        write_text [file join $symbols $cell.sym] $text
    }
    set rc [file join $work xschemrc]
    write_text $rc "source [list [file join $root xschem xschemrc]]\nset XSCHEM_LIBRARY_PATH\
        \"$symbols:\$XSCHEM_LIBRARY_PATH\"\n"

    # xschem can exit 1 without a netlist where HOME has no .xschem, so it
    # runs with a home of its own in the build folder
    set home [file join $work home]
    file mkdir [file join $home .xschem]
    set env(HOME) $home
    set raw [file join $work tb_$name.spice]
    file delete $raw
    exec xschem -n -s -q -x --rcfile $rc --tcl [list set undo_type memory]\;[list set mimga_deck_options $deck_options] \
        -o $work -N tb_$name.spice $schematic 2>@ stderr
    if {![file readable $raw]} {
        error "xschem wrote no netlist of $schematic"
    }
    set text [read_text $raw]

    if {[regexp -line {^\*\s+(\S+) - +(\S+) +IS MISSING} $text -> instance symbol]} {
        error "xschem found no symbol $symbol for $instance in $schematic"
    }

    # a value whose tcleval() failed comes out as a lone '?'
    if {[regexp {tcleval} $text]} {
        error "unevaluated tcleval() in the netlist of $schematic"
    }
    if {[regexp -line {^[^*].*\s\?(\s|$)} $text line]} {
        error "a value of $schematic did not evaluate: '[string trim $line]'"
    }
    if {[regexp -line -nocase {^\.subckt\s+(\S+)} $text -> cell]} {
        error "the netlist of $schematic defines .subckt $cell"
    }

    # xschem's first line names the schematic by its absolute path
    set lines [lrange [split $text \n] 1 end]
    set deck [file join $out $deck_name.spice]
    write_text $deck.new "** $deck_name testbench, xschem/tb_$name.sch\n[join $lines \n]"
    file rename -force $deck.new $deck
} message]} {
    puts stderr "deck: $message"
    exit 1
}
