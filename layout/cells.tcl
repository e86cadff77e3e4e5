# ---------------------------------------------------------------------------
# cells.tcl      Signed-off cells and their generator parameters
# ---------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] mimga mimga.tcl]

namespace eval mimga {
    variable cells {
        pfet_pair         {generator pfet_pair schematic pfet_pair        params {}}
        pfet_pair_f8      {generator pfet_pair schematic pfet_pair        params {fingers 8}}
        pfet_pair_shared  {generator pfet_pair schematic pfet_pair_shared params {mode shared}}
        res_array         {generator res_array schematic res_array        params {}}
        res_array_u6      {generator res_array schematic res_array        params {units 6}}
    }
}

proc mimga::cell_entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell '$cell' in the cell table"
    }
    dict get $cells $cell
}

# Checked parameters of a listed cell
proc mimga::cell_params {cell} {
    set entry [mimga::cell_entry $cell]
    mimga::[dict get $entry generator]_check [dict get $entry params]
}

proc mimga::cell_value {cell key} {
    dict get [mimga::cell_params $cell] $key
}

# Schematic value of the cell named like the schematic being netlisted
proc mimga::sch {key} {
    set cell [file rootname [file tail [xschem get schname]]]
    set entry [mimga::cell_entry $cell]
    set values [mimga::[dict get $entry generator]_schematic [mimga::cell_params $cell]]
    dict get $values $key
}
