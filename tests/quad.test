# ---------------------------------------------------------------------------
# quad.test      Switch quad limits, wells, devices and symmetry
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set folder [file join $root build test quad]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test quad-defaults {defaults pass} -body {
    dict get [mimga::switch_quad_check] fingers
} -result 4

foreach {name params result} {
    l-below     {l 0.145}        {switch_quad: l 0.145 is below the minimum 0.15}
    w-below     {w 1.49}         {switch_quad: w 1.49 is below the minimum 1.5}
    w-half      {w 2.005}        {switch_quad: w 2.005 is not a multiple of 0.01 um}
    fingers-0   {fingers 0}      {switch_quad: fingers 0 is below the minimum 2}
    fingers-max {fingers 66}     {switch_quad: fingers 66 is above the maximum 64}
    dummies-neg {dummies -1}     {switch_quad: dummies -1 is below the minimum 0}
    dummies-max {dummies 2}      {switch_quad: dummies 2 is above the maximum 1}
    garbled     {fingers four}   {switch_quad: fingers 'four' is not a whole number}
    unknown     {finger 4}       {switch_quad: unknown parameter 'finger'}
    clash       {body ip}        {switch_quad: port names clash: ip in op on lo_p lo_n ip VDD}
} {
    test quad-reject-$name "quad parameters rejected: $params" -body {
        mimga::switch_quad_check $params
    } -returnCodes error -result $result
}

test quad-odd {odd fingers} -body {
    mimga::switch_quad_check {fingers 3}
} -returnCodes error -match glob -result {switch_quad: fingers 3 is odd*}

test quad-roles {stripe roles of a row} -body {
    mimga::quad::roles [mimga::switch_quad_check {fingers 2 dummies 1}]
} -result {s s a s b s s}

test quad-schematic {schematic values follow the generator's} -body {
    mimga::switch_quad_schematic [mimga::switch_quad_check {fingers 8 w 2.0}]
} -result {W 16.000 L 0.15 nf 8}

# ---------------------------------------------------------------------------
# Built quads
# ---------------------------------------------------------------------------

# The switches as {drain gate source} sorted, dummies left out
proc switches {devices} {
    set found {}
    foreach line $devices {
        lassign $line name drain gate source body
        if {$drain eq $source} {
            continue
        }
        lappend found [list [lsort [list $drain $source]] $gate $body]
    }
    lsort -unique $found
}

dict for {cell entry} $mimga::cells {
    if {[dict get $entry generator] ne "switch_quad"} {
        continue
    }

    test quad-build-$cell "$cell builds" -body {
        lindex [build_cell $cell $folder] 0
    } -result 0

    test quad-wells-$cell "$cell sits in deep n-well inside closed rings" -body {
        ring_faults [ring_probe [file join $folder gds $cell.gds] 0 0] \
            {tap 2 li 2 m1 2 nwell 1 under_dnwell 1}
    } -result {}

    test quad-switches-$cell "$cell holds the four switches on the p-well body" -body {
        lassign [extract_cell [file join $folder mag $cell.mag] [file join $folder $cell.spice]] ports devices
        list $ports [switches $devices]
    } -result {{ip in op on lo_p lo_n body VDD} {{{in on} lo_p body} {{in op} lo_n body} {{ip on} lo_n body} {{ip op} lo_p body}}}

    test quad-load-$cell "$cell loads both phases and each signal pair equally" -body {
        set env(MIMGA_CAPS) 1
        extract_cell [file join $folder mag $cell.mag] [file join $folder $cell.caps.spice]
        unset env(MIMGA_CAPS)
        set caps [net_caps [file join $folder $cell.caps.spice]]
        lmap pair {{lo_p lo_n} {op on} {ip in}} {
            expr {[cap_mismatch $caps {*}$pair] < 0.01}
        }
    } -result {1 1 1}

    test quad-size-$cell "$cell view under 50 KB" -body {
        expr {[file size [file join $folder mag $cell.mag]] < 50000}
    } -result 1
}

# ---------------------------------------------------------------------------
# Capacitance judge
# ---------------------------------------------------------------------------

test cap-order {the mismatch is the same in both orders} -body {
    set caps {a 1.0 b 1.02}
    list [format %.4f [cap_mismatch $caps a b]] [format %.4f [cap_mismatch $caps b a]]
} -result {0.0196 0.0196}

test cap-edge {a 1 % difference is caught by the 1 % limit} -body {
    expr {[cap_mismatch {a 1.0 b 1.0102} a b] < 0.01}
} -result 0

test cap-missing {a net without capacitance fails} -body {
    cap_mismatch {a 1.0} a b
} -returnCodes error -result {no capacitance on b}

test cap-garbled {a netlist without capacitance fails} -body {
    net_caps [file join $root tests cases probe_garbled.txt]
} -returnCodes error -match glob -result {no capacitance in *}

cleanupTests
