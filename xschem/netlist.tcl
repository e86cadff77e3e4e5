# ---------------------------------------------------------------------------
# netlist.tcl      Netlists one listed cell with xschem for LVS
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout cells.tcl]

# The schematic is copied under the cell's name, so that its tcleval()
# sizes and its .subckt line both follow the cell table.
if {[catch {
    set cell [lindex $argv 0]
    set entry [mimga::cell_entry $cell]
    mimga::cell_params $cell
    set work [file join $root build xschem]
    set out [file join $root build netlist]
    file mkdir $work $out

    # xschem can exit 1 without a netlist where HOME has no .xschem, so it
    # runs with a home of its own in the build folder
    set home [file join $work home]
    file mkdir [file join $home .xschem]
    set env(HOME) $home
    file copy -force [file join $root xschem [dict get $entry schematic].sch] \
        [file join $work $cell.sch]
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $out -N $cell.spice [file join $work $cell.sch] 2>@ stderr
    set netlist [file join $out $cell.spice]
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        error "xschem wrote no .subckt $cell to $netlist"
    }
    if {[regexp {tcleval} $text]} {
        error "unevaluated tcleval() in $netlist"
    }
} message]} {
    puts stderr "netlist: $message"
    exit 1
}
