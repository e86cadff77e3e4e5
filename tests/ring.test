# ---------------------------------------------------------------------------
# ring.test      Guard ring limits, closure, contacts and nets
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set folder [file join $root build test ring]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test ring-defaults {defaults pass} -body {
    dict get [mimga::guard_ring_check] kind
} -result ptap

foreach {name params result} {
    kind        {kind pwell}       {guard_ring: kind 'pwell' is not one of ptap, nwell, dnw}
    width       {width 0.405}      {guard_ring: width 0.405 is below the minimum 0.41}
    spacing     {spacing 0.335}    {guard_ring: spacing 0.335 is below the minimum 0.34}
    pitch       {pitch 0.795}      {guard_ring: pitch 0.795 is below the minimum 0.8}
    pitch-max   {pitch 20.005}     {guard_ring: pitch 20.005 is above the maximum 20}
    inner       {inner_w 0.99}     {guard_ring: inner_w 0.99 is below the minimum 1.0}
    half-grid   {inner_h 3.005}    {guard_ring: inner_h 3.005 is not a multiple of 0.01 um}
    off-grid    {width 0.412}      {guard_ring: width 0.412 is off the 5 nm grid}
    garbled     {width 0.4x}       {guard_ring: width '0.4x' is not a number}
    net         {net 1VSS}         {guard_ring: net '1VSS' is not a net name}
    unknown     {widht 0.5}        {guard_ring: unknown parameter 'widht'}
    same-nets   {kind dnw body VDD} {guard_ring: the deep n-well ring and the p-well inside it need two nets}
} {
    test ring-reject-$name "ring parameters rejected: $params" -body {
        mimga::guard_ring_check $params
    } -returnCodes error -result $result
}

test ring-ports {each kind has its own ports} -body {
    lmap kind {ptap nwell dnw} {mimga::guard_ring_ports [mimga::guard_ring_check [list kind $kind]]}
} -result {VSS VDD {VDD body}}

# ---------------------------------------------------------------------------
# Built rings
# ---------------------------------------------------------------------------

# Closed rings per layer and the nets Magic finds, by kind
set expected {
    ptap  {rings {tap 1 li 1 m1 1 nwell 0 under_dnwell 0} ports {VSS}}
    nwell {rings {tap 1 li 1 m1 1 nwell 1 under_dnwell 0} ports {VDD}}
    dnw   {rings {tap 2 li 2 m1 2 nwell 1 under_dnwell 1} ports {VDD body}}
}

dict for {cell entry} $mimga::cells {
    if {[dict get $entry generator] ne "guard_ring"} {
        continue
    }
    set kind [dict get [mimga::cell_params $cell] kind]

    test ring-build-$cell "$cell builds" -body {
        lindex [build_cell $cell $folder] 0
    } -result 0

    test ring-closed-$cell "$cell is closed and contacted on every side" -body {
        ring_faults [ring_probe [file join $folder gds $cell.gds] 0 0] [dict get $expected $kind rings]
    } -result {}

    test ring-nets-$cell "$cell extracts to its ports and no device" -body {
        extract_cell [file join $folder mag $cell.mag] [file join $folder $cell.spice]
    } -result [list [dict get $expected $kind ports] {}]

    test ring-size-$cell "$cell view under 50 KB" -body {
        expr {[file size [file join $folder mag $cell.mag]] < 50000}
    } -result 1
}

# ---------------------------------------------------------------------------
# Probe against planted defects
# ---------------------------------------------------------------------------

proc cut {in out window} {
    global env root
    exec $env(PYTHON_EXE) [file join $root tests cut_layout.py] $in $out {*}$window
}

test probe-cut-side {a ring cut on its right side is no longer closed} -body {
    set gds [file join $folder gds guard_ring.gds]
    cut $gds [file join $folder cut_right.gds] {3.0 -0.5 6.0 0.5}
    ring_faults [ring_probe [file join $folder cut_right.gds] 0 0] {tap 1 li 1 m1 1}
} -result {{tap: 0 closed, 1 expected} {li: 0 closed, 1 expected} {m1: 0 closed, 1 expected}}

test probe-no-contact {a side without contacts is found} -body {
    ring_faults "ring tap 1\ncontacts 0 licon 3 0 4 4" {tap 1}
} -result {{ring 0 has no licon on its right side}}

test probe-garbled {a garbled probe line is a fault} -body {
    ring_faults "ring tap one" {tap 1}
} -result {{probe line not understood: 'ring tap one'} {no figure for tap}}

test probe-missing {a missing GDS fails} -body {
    ring_probe [file join $folder no_such.gds] 0 0
} -returnCodes error -match glob -result {*cannot read*}

test probe-garbled-point {a garbled point fails} -body {
    ring_probe [file join $folder gds guard_ring.gds] 0 zero
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
