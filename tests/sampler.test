# ---------------------------------------------------------------------------
# sampler.test      Sampler limits, schematic, layout, balance and reset wiring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing stage.tcl]

set cases [file join $root tests cases sampler]
set folder [file join $root build test sampler]
file delete -force $folder
file mkdir $folder

set ports {VDD VSS vcm in_p in_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n}
set plates {outa_p outa_n outb_p outb_n}
set samplers [lmap {cell entry} $mimga::cells {
    if {[dict get $entry generator] ne "sampler"} continue
    set cell
}]

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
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

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test sampler-defaults {defaults pass} -body {
    mimga::sampler_check
} -result {phi_w 2.0 phi_l 0.15 phi_fingers 4 reset_w 5.0 reset_l 0.15 reset_fingers 46
        cap_w 16.0 cap_l 28.88 units 16 rows 4 dummies 0 quad_dummies 1}

test sampler-edges {values at the limits pass} -body {
    set low {phi_w 1.5 phi_l 0.15 phi_fingers 2 reset_w 1.5 reset_l 0.15 reset_fingers 2
        cap_w 2 cap_l 2 units 2 rows 4 dummies 0 quad_dummies 0}
    set high {phi_w 10 phi_l 0.5 phi_fingers 16 reset_w 10 reset_l 0.5 reset_fingers 64
        cap_w 30 cap_l 30 units 16 rows 32 dummies 2 quad_dummies 1}
    lmap values [list $low $high] {
        set checked [mimga::sampler_check $values]
        expr {[lsort -stride 2 [dict get $checked]] eq [lsort -stride 2 [dict get $values]]}
    }
} -result {1 1}

foreach {name params result} {
    phi_w-below          {phi_w 1.49}          {sampler: phi_w 1.49 is below the minimum 1.5}
    phi_w-above          {phi_w 10.01}         {sampler: phi_w 10.01 is above the maximum 10}
    phi_l-below          {phi_l 0.145}         {sampler: phi_l 0.145 is below the minimum 0.15}
    phi_l-above          {phi_l 0.505}         {sampler: phi_l 0.505 is above the maximum 0.5}
    phi_fingers-below    {phi_fingers 1}       {sampler: phi_fingers 1 is below the minimum 2}
    phi_fingers-above    {phi_fingers 17}      {sampler: phi_fingers 17 is above the maximum 16}
    reset_w-below        {reset_w 1.49}        {sampler: reset_w 1.49 is below the minimum 1.5}
    reset_w-above        {reset_w 10.01}       {sampler: reset_w 10.01 is above the maximum 10}
    reset_l-below        {reset_l 0.145}       {sampler: reset_l 0.145 is below the minimum 0.15}
    reset_l-above        {reset_l 0.505}       {sampler: reset_l 0.505 is above the maximum 0.5}
    reset_fingers-below  {reset_fingers 1}     {sampler: reset_fingers 1 is below the minimum 2}
    reset_fingers-above  {reset_fingers 65}    {sampler: reset_fingers 65 is above the maximum 64}
    cap_w-below          {cap_w 1.99}          {sampler: cap_w 1.99 is below the minimum 2}
    cap_w-above          {cap_w 30.01}         {sampler: cap_w 30.01 is above the maximum 30}
    cap_l-below          {cap_l 1.99}          {sampler: cap_l 1.99 is below the minimum 2}
    cap_l-above          {cap_l 30.01}         {sampler: cap_l 30.01 is above the maximum 30}
    units-below          {units 1}             {sampler: units 1 is below the minimum 2}
    units-above          {units 17}            {sampler: units 17 is above the maximum 16}
    rows-below           {rows 3}              {sampler: rows 3 is below the minimum 4}
    rows-above           {rows 33}             {sampler: rows 33 is above the maximum 32}
    dummies-below        {dummies -1}          {sampler: dummies -1 is below the minimum 0}
    dummies-above        {dummies 3}           {sampler: dummies 3 is above the maximum 2}
    quad_dummies-below   {quad_dummies -1}     {sampler: quad_dummies -1 is below the minimum 0}
    quad_dummies-above   {quad_dummies 2}      {sampler: quad_dummies 2 is above the maximum 1}
    phi_l-grid           {phi_l 0.152}         {sampler: phi_l 0.152 is off the 5 nm grid}
    reset_w-grid         {reset_w 5.005}       {sampler: reset_w 5.005 is not a multiple of 0.01 um}
    cap_l-grid           {cap_l 28.885}        {sampler: cap_l 28.885 is not a multiple of 0.01 um}
    rows-shape           {rows 12}             {sampler: rows 12 does not suit 4 capacitors of 16 units; rows must be a multiple of 4 that leaves an even count of columns}
    units-odd            {units 15}            {sampler: units 15 is odd; a common centroid needs every capacitor's units in pairs about the centre}
    garbled              {phi_w 2.0x}          {sampler: phi_w '2.0x' is not a number}
    garbled-count        {reset_fingers four}  {sampler: reset_fingers 'four' is not a whole number}
    not-a-list           {cap_l}               {sampler: parameters are not a key-value list: cap_l}
    unknown              {fingers 4}           {sampler: unknown parameter 'fingers'}
} {
    test sampler-reject-$name "sampler parameters rejected: $params" -body {
        mimga::sampler_check $params
    } -returnCodes error -result $result
}

foreach switch {phi reset} {
    test sampler-odd-$switch "odd $switch fingers fail" -body {
        mimga::sampler_check [list ${switch}_fingers 5]
    } -returnCodes error -match glob -result "sampler: ${switch}_fingers 5 is odd*"
}

test sampler-small-entry {the second size differs from the defaults in cap_l only} -body {
    set small [mimga::cell_params sampler_small]
    dict for {key value} [mimga::sampler_defaults] {
        if {$key ne "cap_l" && [dict get $small $key] ne $value} {
            error "$key is [dict get $small $key]"
        }
    }
    dict get $small cap_l
} -result 18.0

# Parameters of the sampler entry with the path sizing file given, in a
# tclsh of its own: {status output}
proc path_params {path} {
    global root
    set script [format {
        source %s
        set mimga::path_file %s
        if {[catch {mimga::cell_params sampler} message]} {
            puts $message
            exit 1
        }
        puts $message
        exit 0
    } [list [file join $root layout cells.tcl]] [list $path]]
    list [catch {exec [info nameofexecutable] << $script} output] $output
}

test path-taken {the sampler entry takes its sizes from the path sizing file} -body {
    path_params [file join $cases path_other.tcl]
} -result {0 {phi_w 3.00 phi_l 0.15 phi_fingers 6 reset_w 4.00 reset_l 0.15 reset_fingers 40 cap_w 16.00 cap_l 20.00 units 16 rows 4 dummies 0 quad_dummies 1}}

test path-missing {a missing path sizing file fails with its name} -body {
    path_params [file join $folder no_such path.tcl]
} -match glob -result {1 {sampler takes path sizing values, and */no_such/path.tcl is missing; run make build/sizing/path.tcl*}}

test path-no-entry {a path sizing file without a sampler entry fails} -body {
    path_params [file join $cases path_no_sampler.tcl]
} -match glob -result {1 {*path_no_sampler.tcl holds no entry sampler*}}

test path-garbled {a garbled size in the path sizing file fails} -body {
    path_params [file join $cases path_garbled.tcl]
} -match glob -result {1 {sampler: reset_fingers '4b' is not a whole number*}}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

test sampler-devices {eight switches on the vcm body and four plates on VSS} -body {
    join [mimga::sampler_devices [mimga::sampler_check {reset_fingers 8 units 4 cap_l 10.0}]] \n
} -result {xphi_ap nfet {8.0 0.15 4} {outa_p phi_a in_p vcm}
xphi_an nfet {8.0 0.15 4} {outa_n phi_a in_n vcm}
xphi_bp nfet {8.0 0.15 4} {outb_p phi_b in_p vcm}
xphi_bn nfet {8.0 0.15 4} {outb_n phi_b in_n vcm}
xrst_ap nfet {40.0 0.15 8} {outa_p rst_a vcm vcm}
xrst_an nfet {40.0 0.15 8} {outa_n rst_a vcm vcm}
xrst_bp nfet {40.0 0.15 8} {outb_p rst_b vcm vcm}
xrst_bn nfet {40.0 0.15 8} {outb_n rst_b vcm vcm}
xcs_ap cap_mim_m3_1 {16.0 10.0 4} {outa_p VSS}
xcs_an cap_mim_m3_1 {16.0 10.0 4} {outa_n VSS}
xcs_bp cap_mim_m3_1 {16.0 10.0 4} {outb_p VSS}
xcs_bn cap_mim_m3_1 {16.0 10.0 4} {outb_n VSS}}

test sampler-schematic-values {schematic values follow the device list} -body {
    set values [mimga::sampler_schematic [mimga::sampler_check {reset_fingers 8 units 4}]]
    list [dict get $values xrst_bn.W] [dict get $values xrst_bn.nf] [dict get $values xcs_an.MF]
} -result {40.000 8 4}

# The device list as a netlist, for the deck reader
proc device_deck {cell} {
    global ports
    set lines [list ".subckt $cell $ports"]
    foreach device [mimga::sampler_devices [mimga::cell_params $cell]] {
        lassign $device name kind values nets
        if {$kind eq "nfet"} {
            lassign $values w l nf
            lappend lines "X$name $nets sky130_fd_pr__nfet_01v8 L=$l W=[mimga::snap $w] nf=$nf"
        } else {
            lassign $values w l units
            lappend lines "X$name $nets sky130_fd_pr__cap_mim_m3_1 W=$w L=$l m=$units"
        }
    }
    lappend lines .ends
    join $lines \n
}

# ---------------------------------------------------------------------------
# Schematic against the device list
# ---------------------------------------------------------------------------

foreach cell $samplers {
    set netlist [file join $folder $cell.spice]
    set status [catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] $cell \
        $folder 2>@1} output]

    test netlist-written-$cell "xschem netlists $cell into the test's folder" -body {
        list $status [file exists $netlist]
    } -result {0 1}

    test netlist-subckt-$cell "the $cell netlist holds the ports in order and no tcleval" -body {
        set text [read_text $netlist]
        list [regexp -line "^\\.subckt $cell [join $ports { }]\$" $text] [string match *tcleval* $text]
    } -result {1 0}

    test schematic-devices-$cell "the $cell schematic is the device list" -body {
        mimga::sizing::deck_compare [mimga::sizing::deck_read $netlist] \
            [mimga::sizing::deck_devices [device_deck $cell] "$cell device list"]
    } -result {}
}

# Planted differences on the sized sampler
proc planted {pattern replacement} {
    global folder
    set text [read_text [file join $folder sampler.spice]]
    if {![regsub -line $pattern $text $replacement changed]} {
        error "planted: no line matches $pattern"
    }
    mimga::sizing::deck_devices $changed planted
}

test planted-gate {a reset gate moved to the other branch is reported} -body {
    mimga::sizing::deck_compare [mimga::sizing::deck_devices [device_deck sampler] "device list"] \
        [planted {^Xxrst_an outa_n rst_a } {Xxrst_an outa_n rst_b }]
} -result {{xrst_an nets: outa_n rst_a vcm vcm against outa_n rst_b vcm vcm}}

test planted-units {a plate with one unit fewer is reported} -body {
    set units [dict get [mimga::cell_params sampler] units]
    mimga::sizing::deck_compare [mimga::sizing::deck_devices [device_deck sampler] "device list"] \
        [planted "^(Xxcs_bp .* m=)$units\$" "\\1[expr {$units - 1}]"]
} -match glob -result {{xcs_bp m: 16* against 15*}}

test planted-missing {a plate absent from the schematic is reported} -body {
    mimga::sizing::deck_compare [mimga::sizing::deck_devices [device_deck sampler] "device list"] \
        [planted {^Xxcs_an .*$} {}]
} -result {{xcs_an: missing from the second deck}}

# ---------------------------------------------------------------------------
# Layout readers
# ---------------------------------------------------------------------------

# Port list of the one subcircuit of a netlist, continuation lines joined
proc subckt_ports {spice} {
    set text [string map {"\n+" " "} [read_text $spice]]
    if {![regexp -line {^\.subckt \S+ (.*)$} $text -> ports]} {
        error "no .subckt in $spice"
    }
    regexp -all -inline {\S+} $ports
}

# The switches of an extracted netlist as {{sorted ends} gate body l} with
# the sum of their finger widths and their finger count, shorted dummies
# left out, and the MIM units as {top bottom w l} with their count
proc layout_devices {spice} {
    set text [string map {"\n+" " "} [read_text $spice]]
    set switches {}
    set units {}
    foreach line [regexp -all -inline -line {^X\S* .*$} $text] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 .*\mw=(\S+) l=(\S+)$} \
                $line -> drain gate source body w l]} {
            if {$drain eq $source} {
                continue
            }
            set key [list [lsort [list $drain $source]] $gate $body $l]
            if {![dict exists $switches $key]} {
                dict set switches $key {0.0 0}
            }
            lassign [dict get $switches $key] total count
            dict set switches $key [list [expr {$total + $w}] [incr count]]
        } elseif {[regexp {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} {
            regexp {\mw=(\S+)} $rest -> w
            regexp {\ml=(\S+)} $rest -> l
            dict incr units [list $top $bottom [expr {double($w)}] [expr {double($l)}]]
        } else {
            error "device line not understood: '$line'"
        }
    }
    set found [lmap {key sums} $switches {list {*}$key [mimga::snap [lindex $sums 0]] [lindex $sums 1]}]
    list [lsort -index 0 $found] [lsort -stride 2 -index 0 $units]
}

# The same from the device list
proc listed_devices {params} {
    set switches {}
    set units {}
    foreach device [mimga::sampler_devices $params] {
        lassign $device name kind values nets
        if {$kind eq "nfet"} {
            lassign $nets drain gate source body
            lassign $values w l nf
            lappend switches [list [lsort [list $drain $source]] $gate $body $l [mimga::snap $w] $nf]
        } else {
            lassign $values w l count
            dict set units [list {*}$nets [expr {double($w)}] [expr {double($l)}]] $count
        }
    }
    list [lsort -index 0 $switches] [lsort -stride 2 -index 0 $units]
}

# Port labels of a built view as {NAME {LAYER X1 Y1 X2 Y2}} in um, and its
# bounding box
proc view_labels {mag} {
    set labels {}
    set box {}
    foreach line [split [read_text $mag] \n] {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$box eq ""} {
                set box [list $x1 $y1 $x2 $y2]
            }
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        } elseif {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]]
        }
    }
    list $labels [lmap v $box {expr {$v * 0.005}}]
}

# Faults of the port labels against the edges they belong to. VSS sits on
# the outer ring's met1, 0.06 um inside the edge.
proc edge_faults {labels box} {
    lassign $box bx1 by1 bx2 by2
    set faults {}
    set expected {
        VDD bottom metal2 VSS bottom metal1 vcm bottom metal4
        in_p left metal3 in_n left metal3
        phi_a top metal3 phi_b top metal3 rst_a top metal3 rst_b top metal3
        outa_p right metal4 outa_n right metal4 outb_p right metal4 outb_n right metal4
    }
    foreach {name edge layer} $expected {
        if {![dict exists $labels $name]} {
            lappend faults "$name: no label"
            continue
        }
        lassign [dict get $labels $name] found x1 y1 x2 y2
        set at [dict get [list left [expr {abs($x1 - $bx1)}] right [expr {abs($x2 - $bx2)}] \
            bottom [expr {abs($y1 - $by1)}] top [expr {abs($y2 - $by2)}]] $edge]
        if {$found ne $layer || $at > 0.1} {
            lappend faults "$name: $found at $x1 $y1 $x2 $y2, not on the $edge edge in $layer"
        }
    }
    return $faults
}

# Wiring capacitance of each plate and the coupling of each pair of nets,
# fF, from an extracted netlist in Magic's units: values above 1 pF come
# in p, which net_caps and pair_caps of lib.tcl do not read
proc plate_caps {spice} {
    set totals {}
    set pairs {}
    foreach line [regexp -all -inline -line {^C.*$} [read_text $spice]] {
        if {![regexp {^C\S* (\S+) (\S+) ([0-9.eE+-]+)([fp])\s*$} $line -> a b value unit]
                || ![string is double -strict $value]} {
            error "capacitor line not understood in $spice: '$line'"
        }
        if {$a eq $b} {
            continue
        }
        set value [expr {$unit eq "p" ? 1000.0 * $value : double($value)}]
        foreach net [list $a $b] {
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $value}]
        }
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $value}]
    }
    if {[dict size $pairs] == 0} {
        error "no coupling capacitance in $spice"
    }
    list $totals $pairs
}

proc coupling {pairs a b} {
    set key [lsort [list $a $b]]
    if {![dict exists $pairs $key]} {
        error "no coupling between $a and $b"
    }
    dict get $pairs $key
}

proc relative {a b} {
    expr {abs($a - $b) / max($a, $b)}
}

# ---------------------------------------------------------------------------
# Reset wiring resistance
# ---------------------------------------------------------------------------

# Resistance of a plate's wiring to vcm through its reset switch, from a
# resistance extraction: every unit of the plate is fed an equal share of
# 1 A into vcm, each reset finger stands as a resistor of 1 kOhm, and the
# mean level of the units, less the fingers in parallel, is the wiring's.
# Nodes are NET__SUFFIX as signoff writes them; the vcm port is ground.
proc reset_wiring {spice plate gate run} {
    global folder
    set nets [list $plate vcm]
    set names [dict create vcm 0]
    set lines [list "* wiring of $plate to vcm"]
    set units {}
    set fingers 0
    foreach line [split [string map {"\n+" " "} [read_text $spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match R* [lindex $words 0]]} {
            lassign $words name a b value
            if {[base_net $a] in $nets && [base_net $b] in $nets} {
                lappend lines "R[llength $lines] [node_name names $a] [node_name names $b] $value"
            }
        } elseif {[lsearch $words sky130_fd_pr__nfet_01v8] == 5} {
            lassign $words name drain gate_net source
            if {[base_net $gate_net] eq $gate && [lsort [list [base_net $drain] [base_net $source]]] eq [lsort $nets]} {
                lappend lines "R[llength $lines] [node_name names $drain] [node_name names $source] 1000"
                incr fingers
            }
        } elseif {[lsearch $words sky130_fd_pr__cap_mim_m3_1] == 3 && [base_net [lindex $words 1]] eq $plate} {
            lappend units [node_name names [lindex $words 1]]
        }
    }
    if {$fingers == 0 || [llength $units] == 0} {
        error "no reset finger or unit of $plate in $spice"
    }
    foreach node $units {
        lappend lines "I[llength $lines] 0 $node [expr {1.0 / [llength $units]}]"
    }
    set mean [join [lmap node $units {string cat "v($node)"}] +]
    lappend lines .control op "let wiring = ($mean) / [llength $units] - 1000 / $fingers" \
        "echo wiring = \$&wiring" .endc .end
    set path [file join $folder $run.sp]
    write_text $path [join $lines \n]\n
    set output [exec ngspice -b $path 2>@1]
    if {![regexp -line {^wiring = (\S+)$} $output -> wiring] || ![string is double -strict $wiring]} {
        error "ngspice printed no wiring for $plate: $output"
    }
    return $wiring
}

proc base_net {node} {
    regsub {__.*$} $node {}
}

# A safe ngspice name for an extracted node, kept in the dict variable
proc node_name {var node} {
    upvar 1 $var names
    if {![dict exists $names $node]} {
        dict set names $node n[dict size $names]
    }
    dict get $names $node
}

test wiring-reader {the wiring reader gives the hand figures of a small network} -body {
    set spice [file join $cases rc_small.spice]
    lmap plate {outa_p outa_n} {
        format %.4f [reset_wiring $spice $plate rst_a small_$plate]
    }
} -result {1.7500 1.2500}

test wiring-reader-empty {a plate with no reset finger fails} -body {
    reset_wiring [file join $cases rc_small.spice] outb_p rst_b small_outb_p
} -returnCodes error -match glob -result {no reset finger or unit of outb_p in *}

# ---------------------------------------------------------------------------
# Built samplers
# ---------------------------------------------------------------------------

foreach cell $samplers {
    set params [mimga::cell_params $cell]
    set gds [file join $folder gds $cell.gds]
    set mag [file join $folder mag $cell.mag]

    test build-$cell "$cell builds with no Magic DRC error" -body {
        lassign [build_cell $cell $folder] status output
        if {![regexp "built $cell: Magic DRC count (\[0-9\]+)" $output -> count]} {
            error "no DRC count in the build of $cell: $output"
        }
        list $status $count
    } -result {0 0}

    test devices-$cell "$cell extracts to its ports, switches and units" -body {
        set spice [file join $folder $cell.ext.spice]
        extract_cell $mag $spice
        list [expr {[subckt_ports $spice] eq $ports}] \
            [expr {[layout_devices $spice] eq [listed_devices $params]}]
    } -result {1 1}

    test edges-$cell "$cell labels each port on its metal at its own edge" -body {
        edge_faults {*}[view_labels $mag]
    } -result {}

    # The probe counts the p-well tap ring on vcm, the n-well ring on VDD
    # and the outer p-tap ring on VSS as three closed tap, li and met1 rings
    # around the quad centre
    test rings-$cell "$cell rings are closed and contacted on every side" -body {
        ring_faults [ring_probe $gds 0 [dict get [mimga::samp::band $params] yc]] \
            {tap 3 li 3 m1 3 nwell 1 under_dnwell 1}
    } -result {}

    test centroid-$cell "$cell plates share one centroid at the array centre" -body {
        set found [probe_parse [probe $gds mim $plates]]
        set off {}
        dict for {name values} [dict get $found centroids] {
            lassign $values x y count
            if {hypot($x, $y) > $mimga::grid || $count != [dict get $params units]} {
                lappend off $name
            }
        }
        list [expr {[centroid_spread [dict get $found centroids]] <= $mimga::grid}] $off
    } -result {1 {}}

    set env(MIMGA_CAPS) 1
    set caps_status [catch {extract_cell $mag [file join $folder $cell.caps.spice]} caps_message]
    unset env(MIMGA_CAPS)

    # Measured on the built cells: p against n 0.13 and 0.19 % (sampler),
    # 0.17 and 0.25 % (sampler_small), A against B under 0.1 %, of about
    # 1057 and 799 fF of wiring per plate
    test plates-$cell "$cell plates carry equal wiring capacitance, p with n and A with B" -body {
        if {$caps_status} {
            error $caps_message
        }
        lassign [plate_caps [file join $folder $cell.caps.spice]] totals pairs
        foreach plate $plates {
            set $plate [dict get $totals $plate]
        }
        list [expr {[relative $outa_p $outa_n] < 0.005}] [expr {[relative $outb_p $outb_n] < 0.005}] \
            [expr {[relative [expr {$outa_p + $outa_n}] [expr {$outb_p + $outb_n}]] < 0.005}]
    } -result {1 1 1}

    # The couplings to the other branch are about 0.5 fF, where 0.05 fF
    # kicks a 15 pF plate by 6 uV for a 1.8 V edge, so a difference passes
    # under 1 % or under 0.05 fF
    test clocks-$cell "$cell couples each clock equally to the p and n plates of either branch" -body {
        if {$caps_status} {
            error $caps_message
        }
        lassign [plate_caps [file join $folder $cell.caps.spice]] totals pairs
        set faults {}
        foreach clock {phi_a phi_b rst_a rst_b} {
            foreach branch {a b} {
                set p [coupling $pairs $clock out${branch}_p]
                set n [coupling $pairs $clock out${branch}_n]
                if {[relative $p $n] >= 0.01 && abs($p - $n) >= 0.05} {
                    lappend faults "$clock: out${branch}_p $p fF, out${branch}_n $n fF"
                }
            }
        }
        return $faults
    } -result {}

    # Measured 23.32 against 23.28 fF on both sizes
    test inputs-$cell "$cell loads in_p and in_n equally" -body {
        if {$caps_status} {
            error $caps_message
        }
        lassign [plate_caps [file join $folder $cell.caps.spice]] totals pairs
        expr {[relative [dict get $totals in_p] [dict get $totals in_n]] < 0.01}
    } -result 1
}

# Sized sampler as signoff extracts it, which make test builds first
test reset-wiring {the wiring from each plate to vcm through its reset switch stays within 1 Ohm} -body {
    set spice [file join $root build extracted sampler.spice]
    if {![file readable $spice]} {
        error "no $spice: run make build/extracted/sampler.spice"
    }
    set misses {}
    foreach plate $plates gate {rst_a rst_a rst_b rst_b} {
        set wiring [reset_wiring $spice $plate $gate wiring_$plate]
        if {$wiring > 1.0} {
            lappend misses [format "%s %.2f Ohm" $plate $wiring]
        }
    }
    listed_miss sampler_reset_wiring [expr {$misses eq "" ? "ok" : [join $misses {, }]}]
} -result ok

# ---------------------------------------------------------------------------
# Capacitance reader
# ---------------------------------------------------------------------------

test caps-units {values in fF and pF are summed by net and by pair} -body {
    lassign [plate_caps [file join $cases caps_units.spice]] totals pairs
    list [dict get $totals outa_p] [dict get $totals outa_n] [coupling $pairs outa_n outa_p]
} -result {842.0 841.5 2.0}

test caps-garbled {a capacitance in another unit fails} -body {
    plate_caps [file join $cases caps_garbled.spice]
} -returnCodes error -match glob -result {capacitor line not understood in *caps_garbled.spice: 'C0 outa_p VSS 0.84u'}

test caps-no-pair {a coupling absent from the netlist fails} -body {
    lassign [plate_caps [file join $cases caps_units.spice]] totals pairs
    coupling $pairs outa_p in_p
} -returnCodes error -result {no coupling between outa_p and in_p}

cleanupTests
