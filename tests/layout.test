# ---------------------------------------------------------------------------
# layout.test      Built cells: centroids, end dummies and view sizes
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set folder [file join $root build test layout]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Every listed pair, resistor array and MIM array
# ---------------------------------------------------------------------------

dict for {cell entry} $mimga::cells {
    set generator [dict get $entry generator]
    if {$generator ni {pfet_pair res_array mim_array}} {
        continue
    }
    set params [mimga::cell_params $cell]

    test build-$cell "$cell builds" -body {
        lindex [build_cell $cell $folder] 0
    } -result 0

    set gds [file join $folder gds $cell.gds]
    if {$generator eq "pfet_pair"} {
        set probe_args [list pair {ga gb}]
    } elseif {$generator eq "mim_array"} {
        set probe_args [list mim [mimga::mim_array_caps $params]]
    } else {
        set probe_args [list res [lmap leg [mimga::res_array_legs $params] {string cat $leg 1}]]
    }

    test centroid-$cell "$cell devices share one centroid within a grid step" -body {
        set found [probe_parse [probe $gds {*}$probe_args]]
        expr {[centroid_spread [dict get $found centroids]] <= $mimga::grid}
    } -result 1

    test dummies-$cell "$cell has its dummies at both ends of every row" -body {
        set found [probe_parse [probe $gds {*}$probe_args]]
        bad_ends [dict get $found rows] [dict get $params dummies]
    } -result {}

    test mag-size-$cell "$cell view under 50 KB" -body {
        expr {[file size [file join $folder mag $cell.mag]] < 50000}
    } -result 1
}

# ---------------------------------------------------------------------------
# Rejected builds
# ---------------------------------------------------------------------------

foreach {name cell params pattern} {
    l-below     pfet_pair {l 0.145}     {*l 0.145 is below the minimum 0.15*}
    zero        pfet_pair {fingers 0}   {*fingers 0 is below the minimum 4*}
    odd-split   pfet_pair {fingers 6}   {*needs an even count in each half*}
    garbled     pfet_pair {fingers}     {*MIMGA_PARAMS is not a key-value list*}
    odd-units   res_array {units 5}     {*the mirror pattern needs an even*}
    negative    res_array {dummies -1}  {*dummies -1 is below the minimum 0*}
} {
    test reject-$name "a build at $params exits non-zero with the reason" -body {
        lassign [build_cell $cell [file join $folder rejected] $params] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}

test reject-no-gds {a rejected build writes no layout} -body {
    glob -nocomplain -directory [file join $folder rejected gds] *.gds
} -result {}

# ---------------------------------------------------------------------------
# Generator sources
# ---------------------------------------------------------------------------

foreach file [glob -directory [file join $root mimga] *.tcl] {
    test source-size-[file tail $file] "[file tail $file] under 50 KB" -body {
        expr {[file size $file] < 50000}
    } -result 1
}

cleanupTests
