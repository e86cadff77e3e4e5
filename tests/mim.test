# ---------------------------------------------------------------------------
# mim.test      MIM unit array: limits, order, schematic and views
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root mimga mim_array.tcl]

set folder [file join $root build test mim]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Builds the array with a Magic driver of its own, because build.tcl takes
# only cells of the cell table. patch is Tcl run after the generator is
# sourced. Returns {exit-code output}.
proc build_mim {name params {patch ""} {gds 1}} {
    global env root folder
    set script [file join $folder $name.tcl]
    set handle [open $script w]
    puts $handle [string map [list @ROOT@ $root @FOLDER@ $folder @NAME@ $name \
        @PARAMS@ [list $params] @PATCH@ $patch @GDS@ $gds] {
source [file join @ROOT@ mimga mimga.tcl]
source [file join @ROOT@ mimga mim_array.tcl]
@PATCH@
if {[catch {
    set params [mimga::mim_array_check @PARAMS@]
    file mkdir [file join @FOLDER@ mag] [file join @FOLDER@ gds]
    cd [file join @FOLDER@ mag]
    load @NAME@ -silent
    cellname delete @NAME@
    load @NAME@ -silent
    edit
    tech unlock *
    mimga::mim_array_draw $params
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    save @NAME@
    if {@GDS@} {
        gds write [file join @FOLDER@ gds @NAME@.gds]
    }
    extract all
    ext2spice lvs
    ext2spice
    puts "built @NAME@: Magic DRC count $count"
} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
}]
    close $handle
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]
    list $status $output
}

proc drc_count {output} {
    if {![regexp {Magic DRC count ([0-9]+)} $output -> count]} {
        return "no count"
    }
    return $count
}

# Ports and a count of capacitors by {top bottom W L} in a SPICE netlist of
# Magic (w=, l=) or xschem (W=, L=)
proc mim_devices {spice} {
    set handle [open $spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt \S+ (.*)$} $text -> ports]} {
        error "no .subckt in $spice"
    }
    set counts {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} {
            regexp -nocase {\mw=(\S+)} $rest -> w
            regexp -nocase {\ml=(\S+)} $rest -> l
            dict incr counts "$top $bottom $w $l"
        }
    }
    list [string trim $ports] [lsort -stride 2 -index 0 $counts]
}

# xschem netlist of mim_array.sch at the given values, written the way
# netlist.tcl does with a cell-table entry of its own
proc mim_netlist {cell params} {
    global env root folder
    set work [file join $folder xschem]
    set out [file join $folder netlist]
    file mkdir [file join $work home .xschem] $out
    set rcfile [file join $work $cell.xschemrc]
    set handle [open $rcfile w]
    puts $handle [list source [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]]
    puts $handle [list append XSCHEM_LIBRARY_PATH :[file join $root xschem]]
    puts $handle [list source [file join $root layout cells.tcl]]
    puts $handle [list source [file join $root mimga mim_array.tcl]]
    puts $handle [list dict set mimga::cells $cell \
        [list generator mim_array schematic mim_array params $params]]
    puts $handle {set bespice_listen_port {}}
    close $handle

    set handle [open [file join $root xschem mim_array.sch]]
    set text [read $handle]
    close $handle
    set text [string map [mimga::mim_array_schematic_map [mimga::mim_array_check $params]] $text]
    set handle [open [file join $work $cell.sch] w]
    puts -nonewline $handle $text
    close $handle

    set home $env(HOME)
    set env(HOME) [file join $work home]
    set status [catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set lvs_netlist 1; set top_subckt 1; set undo_type memory} \
        -o $out -N $cell.spice [file join $work $cell.sch] 2>@1} output]
    set env(HOME) $home
    if {$status != 0} {
        error "xschem failed on $cell: $output"
    }
    file join $out $cell.spice
}

# Faults of an order against the arrangement: a unit whose point mirror
# belongs to another owner, a dummy off the ring or a unit on it, a row
# that is not one up-going and one down-going capacitor, a wrong count
proc order_faults {order caps units dummies} {
    set faults {}
    set rows [llength $order]
    set cols [llength [lindex $order 0]]
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        set held {}
        for {set col 0} {$col < $cols} {incr col} {
            set owner [lindex $order $row $col]
            set mirror [lindex $order end-$row end-$col]
            if {$owner ne $mirror} {
                lappend faults "$row,$col: $owner against $mirror"
            }
            set ring [expr {$row < $dummies || $col < $dummies
                || $row >= $rows - $dummies || $col >= $cols - $dummies}]
            if {$ring != ($owner eq "dummy")} {
                lappend faults "$row,$col: $owner"
            }
            if {$owner ne "dummy"} {
                dict incr counts $owner
                dict set held $owner 1
            }
        }
        if {[dict size $held] > 0 && [lsort [dict keys $held]] ni {{c1 c2} {c3 c4}}} {
            lappend faults "row $row holds [lsort [dict keys $held]]"
        }
    }
    foreach name [lrange {c1 c2 c3 c4} 0 $caps-1] {
        if {![dict exists $counts $name] || [dict get $counts $name] != $units} {
            lappend faults "$name is not $units units"
        }
    }
    return $faults
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test mim-defaults {defaults pass} -body {
    dict get [mimga::mim_array_check] caps
} -result 4

test mim-edges {sizes at both limits pass} -body {
    set params [mimga::mim_array_check {w 2 l 30}]
    list [dict get $params w] [dict get $params l]
} -result {2 30}

foreach {name overrides message} {
    w-below       {w 1.99}      {mim_array: w 1.99 is below the minimum 2}
    w-above       {w 30.01}     {mim_array: w 30.01 is above the maximum 30}
    l-below       {l 1.99}      {mim_array: l 1.99 is below the minimum 2}
    l-above       {l 30.01}     {mim_array: l 30.01 is above the maximum 30}
    w-off-grid    {w 10.005}    {mim_array: w 10.005 is not a multiple of 0.01 um}
    l-off-grid    {l 8.002}     {mim_array: l 8.002 is not a multiple of 0.01 um}
    caps-below    {caps 1}      {mim_array: caps '1' is not one of 2, 4}
    caps-between  {caps 3}      {mim_array: caps '3' is not one of 2, 4}
    caps-above    {caps 5}      {mim_array: caps '5' is not one of 2, 4}
    units-below   {units 1}     {mim_array: units 1 is below the minimum 2}
    units-above   {units 17}    {mim_array: units 17 is above the maximum 16}
    dummies-below {dummies -1}  {mim_array: dummies -1 is below the minimum 0}
    dummies-above {dummies 3}   {mim_array: dummies 3 is above the maximum 2}
    units-garbled {units 4x}    {mim_array: units '4x' is not a whole number}
    w-garbled     {w ten}       {mim_array: w 'ten' is not a number}
    bottom-name   {bottom 9net} {mim_array: bottom '9net' is not a net name}
    garbled-list  {units}       {mim_array: parameters are not a key-value list: units}
    unknown       {unit 4}      {mim_array: unknown parameter 'unit'}
    port-clash    {bottom c2}   {mim_array: port names clash: c1 c2 c3 c4 c2}
    units-odd     {units 5}     {mim_array: units 5 is odd; a common centroid needs every capacitor's units in pairs about the centre}
    units-odd-two {caps 2 units 3} {mim_array: units 3 is odd; a common centroid needs every capacitor's units in pairs about the centre}
} {
    test mim-$name "rejects $overrides" -body {
        mimga::mim_array_check $overrides
    } -returnCodes error -result $message
}

test mim-missing {a parameter missing from the defaults} -setup {
    rename mimga::mim_array_defaults saved_defaults
    proc mimga::mim_array_defaults {} {
        dict remove [saved_defaults] dummies
    }
} -body {
    mimga::mim_array_check
} -cleanup {
    rename mimga::mim_array_defaults {}
    rename saved_defaults mimga::mim_array_defaults
} -returnCodes error -result {mim_array: parameter 'dummies' is missing}

test mim-ports {top plates in order, then the bottom net} -body {
    mimga::mim_array_ports [mimga::mim_array_check {caps 2 bottom GND}]
} -result {c1 c2 GND}

# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

test mim-order-default {the default order, top row first} -body {
    join [mimga::mim_array_order [mimga::mim_array_check]] \n
} -result {dummy dummy dummy dummy dummy dummy
dummy c1 c2 c1 c2 dummy
dummy c3 c4 c3 c4 dummy
dummy c4 c3 c4 c3 dummy
dummy c2 c1 c2 c1 dummy
dummy dummy dummy dummy dummy dummy}

foreach {caps units shape} {
    2 2 {2 2}    2 4 {2 4}    2 8 {4 4}    2 14 {2 14}
    4 2 {4 2}    4 4 {4 4}    4 6 {4 6}    4 16 {8 8}
} {
    test mim-grid-$caps-$units "$caps capacitors of $units units take rows and columns $shape" -body {
        mimga::mim_array_grid [mimga::mim_array_check [list caps $caps units $units]]
    } -result $shape
}

foreach {caps units rows shape} {
    4 16 4 {4 16}    4 16 8 {8 8}    2 8 2 {2 8}    4 4 0 {4 4}
} {
    test mim-rows-$caps-$units-$rows "$caps capacitors of $units units in rows $rows take $shape" -body {
        mimga::mim_array_grid [mimga::mim_array_check [list caps $caps units $units rows $rows]]
    } -result $shape
}

foreach {name overrides message} {
    rows-shape   {caps 4 units 16 rows 12}  {mim_array: rows 12 does not suit 4 capacitors of 16 units; rows must be a multiple of 4 that leaves an even count of columns}
    rows-step    {caps 4 units 4 rows 2}    {mim_array: rows 2 does not suit 4 capacitors of 4 units; rows must be a multiple of 4 that leaves an even count of columns}
    rows-odd-col {caps 2 units 2 rows 4}    {mim_array: rows 4 does not suit 2 capacitors of 2 units; rows must be a multiple of 2 that leaves an even count of columns}
    rows-above   {rows 33}                  {mim_array: rows 33 is above the maximum 32}
    rows-garbled {rows four}                {mim_array: rows 'four' is not a whole number}
} {
    test mim-$name "rejects $overrides" -body {
        mimga::mim_array_check $overrides
    } -returnCodes error -result $message
}

test mim-order-rows {arrangements in given rows are point-symmetric and counted} -body {
    set faults {}
    foreach {caps units rows} {4 16 4 4 16 8 4 8 4 2 8 2 2 16 4} {
        set params [mimga::mim_array_check [list caps $caps units $units rows $rows dummies 0]]
        foreach fault [order_faults [mimga::mim_array_order $params] $caps $units 0] {
            lappend faults "caps $caps units $units rows $rows: $fault"
        }
    }
    return $faults
} -result {}

test mim-order-all {every allowed arrangement is point-symmetric, ringed and counted} -body {
    set faults {}
    foreach caps {2 4} {
        for {set units 2} {$units <= 16} {incr units 2} {
            foreach dummies {0 1 2} {
                set params [mimga::mim_array_check [list caps $caps units $units dummies $dummies]]
                foreach fault [order_faults [mimga::mim_array_order $params] $caps $units $dummies] {
                    lappend faults "caps $caps units $units dummies $dummies: $fault"
                }
            }
        }
    }
    return $faults
} -result {}

test mim-order-judge {the arrangement judge finds a swapped pair of units} -body {
    set order [mimga::mim_array_order [mimga::mim_array_check]]
    lset order 1 1 c2
    lset order 1 2 c1
    order_faults $order 4 4 1
} -result {{1,1: c2 against c1} {1,2: c1 against c2} {4,3: c2 against c1} {4,4: c1 against c2}}

test mim-order-judge-ring {the arrangement judge finds a unit on the ring} -body {
    set order [mimga::mim_array_order [mimga::mim_array_check {caps 2 units 2}]]
    lset order 0 0 c1
    lset order end end c1
    order_faults $order 2 2 1
} -result {{0,0: c1} {row 0 holds c1} {3,3: c1} {row 3 holds c1} {c1 is not 2 units}}

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

test mim-schematic {W and L are the unit's} -body {
    mimga::mim_array_schematic [mimga::mim_array_check {w 8 l 12.5}]
} -result {W 8 L 12.5}

test mim-map-four {four capacitors of four units} -body {
    mimga::mim_array_schematic_map [mimga::mim_array_check]
} -result {@NAMES@ {C1[3:0],C2[3:0],C3[3:0],C4[3:0]} @TOPS@ c1*4,c2*4,c3*4,c4*4 @PINS@ c1,c2,c3,c4 @BOTTOM@ VSS}

test mim-map-two {two capacitors of eight units name no c3 or c4} -body {
    mimga::mim_array_schematic_map [mimga::mim_array_check {caps 2 units 8 bottom GND}]
} -result {@NAMES@ {C1[7:0],C2[7:0]} @TOPS@ c1*8,c2*8 @PINS@ c1,c2 @BOTTOM@ GND}

test mim-copy-two {the schematic copy for two capacitors keeps no placeholder, c3 or c4} -body {
    set handle [open [file join $root xschem mim_array.sch]]
    set text [read $handle]
    close $handle
    set text [string map [mimga::mim_array_schematic_map [mimga::mim_array_check {caps 2}]] $text]
    list [regexp {@[A-Z_]+@} $text] [regexp -nocase {\mc[34]\M} $text]
} -result {0 0}

test mim-netlist-four {xschem netlists one instance a unit, top plate first} -body {
    mim_devices [mim_netlist mim_array {}]
} -result {{c1 c2 c3 c4 VSS} {{c1 VSS 10 10} 4 {c2 VSS 10 10} 4 {c3 VSS 10 10} 4 {c4 VSS 10 10} 4}}

test mim-netlist-two {xschem netlists two capacitors with no c3 or c4} -body {
    mim_devices [mim_netlist mim_array_c2 {caps 2 units 8 w 8 l 8}]
} -result {{c1 c2 VSS} {{c1 VSS 8 8} 8 {c2 VSS 8 8} 8}}

# ---------------------------------------------------------------------------
# Built views
# ---------------------------------------------------------------------------

foreach {cell params} {
    mim_array    {}
    mim_array_c2 {caps 2 units 8 w 8 l 8}
} {
    set checked [mimga::mim_array_check $params]
    set names [mimga::mim_array_caps $checked]
    set units [dict get $checked units]
    set gds [file join $folder gds $cell.gds]
    set spice [file join $folder mag $cell.spice]

    test mim-build-$cell "$cell builds with no Magic DRC error" -body {
        lassign [build_mim $cell $params] status output
        list $status [drc_count $output]
    } -result {0 0}

    test mim-extract-$cell "$cell extracts its units on their nets and dummies on the bottom net" -body {
        lassign [mim_devices $spice] ports counts
        set expected {}
        foreach name $names {
            dict set expected "$name VSS [dict get $checked w] [dict get $checked l]" $units
        }
        set dummies [expr {[llength [join [mimga::mim_array_order $checked]]] - [llength $names] * $units}]
        dict set expected "VSS VSS [dict get $checked w] [dict get $checked l]" $dummies
        list [expr {$ports eq [mimga::mim_array_ports $checked]}] \
            [expr {$counts eq [lsort -stride 2 -index 0 $expected]}]
    } -result {1 1}

    test mim-match-$cell "$cell layout devices, dummies left out, are the schematic's" -body {
        set layout [dict filter [lindex [mim_devices $spice] 1] script {key value} {
            expr {[lindex $key 0] ne "VSS"}
        }]
        expr {$layout eq [lindex [mim_devices [mim_netlist $cell $params]] 1]}
    } -result 1

    test mim-centroid-$cell "$cell capacitors share one centroid at the centre within a grid step" -body {
        set found [probe_parse [probe $gds mim $names]]
        set centroids [dict get $found centroids]
        set off 0
        dict for {name values} $centroids {
            lassign $values x y count
            if {hypot($x, $y) > $mimga::grid || $count != $units} {
                incr off
            }
        }
        list [expr {[centroid_spread $centroids] <= $mimga::grid}] $off
    } -result {1 0}

    test mim-dummies-$cell "$cell has its dummy ring at both ends of every row and column" -body {
        set found [probe_parse [probe $gds mim $names]]
        bad_ends [dict get $found rows] [dict get $checked dummies]
    } -result {}

    test mim-mag-size-$cell "$cell view under 50 KB" -body {
        expr {[file size [file join $folder mag $cell.mag]] < 50000}
    } -result 1
}

test mim-mag-size-largest {the largest allowed array keeps its view under 50 KB} -body {
    lassign [build_mim mim_largest {caps 4 units 16 w 30 l 30 dummies 2} "" 0] status output
    list $status [drc_count $output] \
        [expr {[file size [file join $folder mag mim_largest.mag]] < 50000}]
} -result {0 0 1}

# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

test mim-probe-no-net {a top plate with no label fails} -body {
    probe [file join $folder gds mim_array.gds] mim {c1 c5}
} -returnCodes error -match glob -result {*no net labelled c5*}

test mim-probe-swapped {the centroid judge fails an array with two units swapped} -body {
    set patch {
        rename mimga::mim_array_order mimga::mim_array_order_kept
        proc mimga::mim_array_order {params} {
            set order [mimga::mim_array_order_kept $params]
            lset order 1 1 c2
            lset order 1 2 c1
            return $order
        }
    }
    lassign [build_mim mim_swapped {} $patch] status output
    set found [probe_parse [probe [file join $folder gds mim_swapped.gds] mim {c1 c2 c3 c4}]]
    list $status [expr {[centroid_spread [dict get $found centroids]] <= $mimga::grid}]
} -result {0 0}

test mim-probe-no-ring {the dummy judge fails an array built without its ring} -body {
    lassign [build_mim mim_bare {caps 2 units 2 w 2 l 2 dummies 0}] status output
    set found [probe_parse [probe [file join $folder gds mim_bare.gds] mim {c1 c2}]]
    list $status [drc_count $output] [bad_ends [dict get $found rows] 0] \
        [llength [bad_ends [dict get $found rows] 1]]
} -result {0 0 {} 4}

# ---------------------------------------------------------------------------
# Generator source
# ---------------------------------------------------------------------------

test mim-source-size {mim_array.tcl under 50 KB} -body {
    expr {[file size [file join $root mimga mim_array.tcl]] < 50000}
} -result 1

cleanupTests
