# ---------------------------------------------------------------------------
# probe.test      Layout probe and its judges
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Centroid spread
# ---------------------------------------------------------------------------

test spread-edge {one grid step apart passes} -body {
    expr {[centroid_spread {a {0.0 1.0 4} b {0.005 1.0 4}}] <= $mimga::grid}
} -result 1

test spread-past {just past one grid step fails} -body {
    expr {[centroid_spread {a {0.0 1.0 4} b {0.0 1.0051 4}}] <= $mimga::grid}
} -result 0

test spread-worst-first {the worst pair is found when it comes first} -body {
    format %.3f [centroid_spread {a {0.0 0.0 1} b {0.3 0.4 1} c {0.1 0.0 1}}]
} -result 0.500

test spread-worst-last {the worst pair is found when it comes last} -body {
    format %.3f [centroid_spread {c {0.1 0.0 1} a {0.0 0.0 1} b {0.3 0.4 1}}]
} -result 0.500

# ---------------------------------------------------------------------------
# End dummies
# ---------------------------------------------------------------------------

test ends-good {every row has its dummies} -body {
    bad_ends {{1 1} {1 1}} 1
} -result {}

test ends-left {a row missing its left dummy} -body {
    bad_ends {{1 1} {0 1}} 1
} -result {{1 0 1}}

test ends-right {a row missing its right dummy} -body {
    bad_ends {{1 0} {1 1}} 1
} -result {{0 1 0}}

# ---------------------------------------------------------------------------
# Probe output and input
# ---------------------------------------------------------------------------

test parse-good {probe lines are read} -body {
    dict get [probe_parse "centroid ga 0.0000 1.0000 4\ncentroid gb -0.0050 1.0000 4\nrow 0 1 1"] rows
} -result {{1 1}}

test parse-garbled {a garbled probe line fails} -body {
    set file [open [file join $cases probe_garbled.txt]]
    set text [read $file]
    close $file
    probe_parse $text
} -returnCodes error -match glob -result {probe line not understood*}

test parse-empty {empty probe output fails} -body {
    probe_parse ""
} -returnCodes error -result {probe output lacks centroids or rows}

test probe-missing {a missing GDS fails} -body {
    probe [file join $cases no_such.gds] pair {ga gb}
} -returnCodes error -match glob -result {*cannot read*errno=2*}

test probe-garbled {a file of unknown format fails} -body {
    probe [file join $cases garbled_stream.txt] pair {ga gb}
} -returnCodes error -match glob -result {*cannot read*unknown format*}

test probe-truncated {a GDS stream cut short fails} -body {
    probe [file join $cases truncated_stream.bin] pair {ga gb}
} -returnCodes error -match glob -result {*cannot read*end-of-file*}

test probe-no-net {a net with no label fails} -setup {
    set folder [file join $root build test probe]
    file delete -force $folder
    build_cell pfet_pair_f8 $folder
} -body {
    probe [file join $folder gds pfet_pair_f8.gds] pair {ga gx}
} -returnCodes error -match glob -result {*no net labelled gx*}

test probe-pair {a pair of 8 fingers of 2 um reads as built} -body {
    set found [probe_parse [probe [file join $root build test probe gds pfet_pair_f8.gds] pair {ga gb}]]
    lassign [dict get $found centroids ga] x y count
    list [expr {abs($x) < 0.001}] [format %.3f $y] $count [llength [dict get $found rows]]
} -result {1 1.000 8 4}

cleanupTests
