# ---------------------------------------------------------------------------
# params.test      Parameter limits of the cell generators
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# ---------------------------------------------------------------------------
# pfet_pair
# ---------------------------------------------------------------------------

test pfet-defaults {defaults pass} -body {
    dict get [mimga::pfet_pair_check] fingers
} -result 4

test pfet-l-edge {L at the kit minimum passes} -body {
    dict get [mimga::pfet_pair_check {l 0.15}] l
} -result 0.15

test pfet-l-below {L just below the kit minimum} -body {
    mimga::pfet_pair_check {l 0.145}
} -returnCodes error -result {pfet_pair: l 0.145 is below the minimum 0.15}

test pfet-w-below {finger width just below the kit minimum} -body {
    mimga::pfet_pair_check {w 0.415}
} -returnCodes error -result {pfet_pair: w 0.415 is below the minimum 0.42}

test pfet-fingers-zero {zero fingers} -body {
    mimga::pfet_pair_check {fingers 0}
} -returnCodes error -result {pfet_pair: fingers 0 is below the minimum 4}

test pfet-fingers-odd-split {fingers that give odd halves} -body {
    mimga::pfet_pair_check {fingers 6}
} -returnCodes error -match glob -result {*halves of 3.0; the A|B|B|A pattern needs an even count*}

test pfet-fingers-max {fingers just past the maximum} -body {
    mimga::pfet_pair_check {fingers 404}
} -returnCodes error -result {pfet_pair: fingers 404 is above the maximum 400}

test pfet-dummies-negative {negative dummy count} -body {
    mimga::pfet_pair_check {dummies -1}
} -returnCodes error -result {pfet_pair: dummies -1 is below the minimum 0}

test pfet-dummies-max {dummy count just past the maximum} -body {
    mimga::pfet_pair_check {dummies 9}
} -returnCodes error -result {pfet_pair: dummies 9 is above the maximum 8}

test pfet-off-grid {L off the 5 nm grid} -body {
    mimga::pfet_pair_check {l 0.502}
} -returnCodes error -result {pfet_pair: l 0.502 is off the 5 nm grid}

test pfet-mode {unknown mode} -body {
    mimga::pfet_pair_check {mode cross}
} -returnCodes error -result {pfet_pair: mode 'cross' is not one of split, shared}

test pfet-garbled {garbled value} -body {
    mimga::pfet_pair_check {fingers 4x}
} -returnCodes error -result {pfet_pair: fingers '4x' is not a whole number}

test pfet-garbled-list {parameters that are no key-value list} -body {
    mimga::pfet_pair_check {fingers}
} -returnCodes error -match glob -result {pfet_pair: parameters are not a key-value list*}

test pfet-unknown {unknown parameter} -body {
    mimga::pfet_pair_check {finger 8}
} -returnCodes error -result {pfet_pair: unknown parameter 'finger'}

test pfet-schematic {schematic values follow the generator's} -body {
    mimga::pfet_pair_schematic [mimga::pfet_pair_check {w 1.5 fingers 8}]
} -result {W 12.000 L 0.5 nf 8}

# ---------------------------------------------------------------------------
# res_array
# ---------------------------------------------------------------------------

test res-defaults {defaults pass} -body {
    dict get [mimga::res_array_check] units
} -result 4

test res-l-edge {l at its minimum passes} -body {
    dict get [mimga::res_array_check {l 0.51}] l
} -result 0.51

test res-l-below {l just below its minimum} -body {
    mimga::res_array_check {l 0.505}
} -returnCodes error -result {res_array: l 0.505 is below the minimum 0.51}

test res-l-half-grid {l whose half is off the grid} -body {
    mimga::res_array_check {l 2.025}
} -returnCodes error -result {res_array: l 2.025 is not a multiple of 0.01 um}

test res-w-kit {a width the kit has no model for} -body {
    mimga::res_array_check {w 1.0}
} -returnCodes error -match glob -result {res_array: w '1.0' is not one of 0.35,*}

test res-units-zero {zero units} -body {
    mimga::res_array_check {units 0}
} -returnCodes error -result {res_array: units 0 is below the minimum 1}

test res-units-odd {odd units with the mirror pattern} -body {
    mimga::res_array_check {units 3}
} -returnCodes error -match glob -result {res_array: units 3 is odd; the mirror pattern needs an even*}

test res-units-odd-alternate {odd units pass with the alternate pattern} -body {
    dict get [mimga::res_array_check {units 3 pattern alternate}] units
} -result 3

test res-legs-max {legs just past the maximum} -body {
    mimga::res_array_check {legs 5}
} -returnCodes error -result {res_array: legs 5 is above the maximum 4}

test res-dummies-negative {negative dummy count} -body {
    mimga::res_array_check {dummies -1}
} -returnCodes error -result {res_array: dummies -1 is below the minimum 0}

test res-tie-garbled {garbled tie net} -body {
    mimga::res_array_check {tie 9net}
} -returnCodes error -result {res_array: tie '9net' is not a net name}

test res-port-clash {tie net on a leg port} -body {
    mimga::res_array_check {tie a1}
} -returnCodes error -match glob -result {res_array: port names clash*}

test res-missing {a parameter missing from the defaults} -setup {
    rename mimga::res_array_defaults saved_defaults
    proc mimga::res_array_defaults {} {
        dict remove [saved_defaults] tie
    }
} -body {
    mimga::res_array_check
} -cleanup {
    rename mimga::res_array_defaults {}
    rename saved_defaults mimga::res_array_defaults
} -returnCodes error -result {res_array: parameter 'tie' is missing}

test res-order-mirror {mirror order puts both legs on one centroid} -body {
    mimga::res_array_order [mimga::res_array_check {units 4}]
} -result {dummy a b b a a b b a dummy}

test res-schematic {every unit is its own instance of the unit length} -body {
    mimga::res_array_schematic [mimga::res_array_check {units 6 l 4.0}]
} -result {model res_high_po_1p41 L 4.0}

test res-schematic-series {series units chain through inner bus nets} -body {
    dict get [mimga::res_array_schematic_map [mimga::res_array_check {units 6}]] @B_TOP@
} -result {b1,nb[4:0]}

test res-schematic-parallel {parallel units share the leg nets} -body {
    mimga::res_array_schematic_map [mimga::res_array_check {units 4 connect parallel legs 1}]
} -result {@A_NAME@ {RA[3:0]} @A_TOP@ a1 @A_BOTTOM@ a2}

test res-schematic-single {a single unit needs no bus} -body {
    mimga::res_array_schematic_map [mimga::res_array_check {units 1 legs 1}]
} -result {@A_NAME@ RA @A_TOP@ a1 @A_BOTTOM@ a2}

# ---------------------------------------------------------------------------
# Cell table
# ---------------------------------------------------------------------------

test table-unknown {an unlisted cell} -body {
    mimga::cell_params no_such_cell
} -returnCodes error -result {no cell 'no_such_cell' in the cell table}

# fe_path places the listed cells themselves, so it has one size only
test table-second-size {each generator but the path block is listed at two sizes} -body {
    set sizes {}
    dict for {cell entry} $mimga::cells {
        dict lappend sizes [dict get $entry generator] [mimga::cell_values $cell]
    }
    set single {}
    dict for {generator list} $sizes {
        if {[llength [lsort -unique $list]] < 2} {
            lappend single $generator
        }
    }
    list [dict keys $sizes] $single
} -result {{pfet_pair res_array guard_ring switch_quad mim_array mos_row mim_pair gm_stage mixer sampler fe_path} fe_path}

cleanupTests
