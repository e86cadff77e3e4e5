# ---------------------------------------------------------------------------
# mixer.test      Mixer limits, schematic, rings, switches and balance
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing stage.tcl]

set cases [file join $root tests cases mixer]
set folder [file join $root build test mixer]
file delete -force $folder
file mkdir $folder

set ports {VDD VSS vcm in_p in_n lo_p lo_n out_p out_n}
set mixers [lmap {cell entry} $mimga::cells {
    if {[dict get $entry generator] ne "mixer"} continue
    set cell
}]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test mixer-defaults {defaults pass} -body {
    mimga::mixer_check
} -result {w 2.0 l 0.15 fingers 4 dummies 1}

test mixer-edges {values at the limits pass} -body {
    list [mimga::mixer_check {w 1.5 l 0.15 fingers 2 dummies 0}] \
        [mimga::mixer_check {w 10 l 0.5 fingers 16 dummies 1}]
} -result {{w 1.5 l 0.15 fingers 2 dummies 0} {w 10 l 0.5 fingers 16 dummies 1}}

foreach {name params result} {
    w-below       {w 1.49}        {mixer: w 1.49 is below the minimum 1.5}
    w-above       {w 10.01}       {mixer: w 10.01 is above the maximum 10}
    l-below       {l 0.145}       {mixer: l 0.145 is below the minimum 0.15}
    l-above       {l 0.505}       {mixer: l 0.505 is above the maximum 0.5}
    fingers-below {fingers 1}     {mixer: fingers 1 is below the minimum 2}
    fingers-above {fingers 17}    {mixer: fingers 17 is above the maximum 16}
    dummies-below {dummies -1}    {mixer: dummies -1 is below the minimum 0}
    dummies-above {dummies 2}     {mixer: dummies 2 is above the maximum 1}
    w-grid        {w 2.005}       {mixer: w 2.005 is not a multiple of 0.01 um}
    l-grid        {l 0.152}       {mixer: l 0.152 is off the 5 nm grid}
    garbled       {w 2.0x}        {mixer: w '2.0x' is not a number}
    garbled-count {fingers four}  {mixer: fingers 'four' is not a whole number}
    not-a-list    {w}             {mixer: parameters are not a key-value list: w}
    unknown       {width 2.0}     {mixer: unknown parameter 'width'}
} {
    test mixer-reject-$name "mixer parameters rejected: $params" -body {
        mimga::mixer_check $params
    } -returnCodes error -result $result
}

test mixer-odd {odd fingers fail} -body {
    mimga::mixer_check {fingers 3}
} -returnCodes error -match glob -result {mixer: fingers 3 is odd*}

# Parameters of the mixer entry with the path sizing file given, in a
# tclsh of its own: {status output}
proc path_params {path} {
    global root
    set script [format {
        source %s
        set mimga::path_file %s
        if {[catch {mimga::cell_params mixer} message]} {
            puts $message
            exit 1
        }
        puts $message
        exit 0
    } [list [file join $root layout cells.tcl]] [list $path]]
    list [catch {exec [info nameofexecutable] << $script} output] $output
}

test path-taken {the mixer entry takes its sizes from the path sizing file} -body {
    path_params [file join $cases path_other.tcl]
} -result {0 {w 3.00 l 0.15 fingers 6 dummies 1}}

test path-missing {a missing path sizing file fails with its name} -body {
    path_params [file join $folder no_such path.tcl]
} -match glob -result {1 {mixer takes path sizing values, and */no_such/path.tcl is missing; run make build/sizing/path.tcl*}}

test path-no-entry {a path sizing file without a mixer entry fails} -body {
    path_params [file join $cases path_no_mixer.tcl]
} -match glob -result {1 {*path_no_mixer.tcl holds no entry mixer*}}

test path-garbled {a garbled size in the path sizing file fails} -body {
    path_params [file join $cases path_garbled.tcl]
} -match glob -result {1 {mixer: w '2.0x' is not a number*}}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

test mixer-devices {four switches between the right nets on the vcm body} -body {
    mimga::mixer_devices [mimga::mixer_check {w 2.5 fingers 6}]
} -result {{xm1 nfet {15.0 0.15 6} {out_p lo_p in_p vcm}} {xm2 nfet {15.0 0.15 6} {out_n lo_n in_p vcm}} {xm3 nfet {15.0 0.15 6} {out_n lo_p in_n vcm}} {xm4 nfet {15.0 0.15 6} {out_p lo_n in_n vcm}}}

test mixer-schematic-values {schematic values follow the device list} -body {
    dict get [mimga::mixer_schematic [mimga::mixer_check {w 2.5 fingers 6}]] xm3.W
} -result 15.000

# The device list as a netlist, for the deck reader
proc device_deck {cell} {
    global ports
    set lines [list ".subckt $cell $ports"]
    foreach device [mimga::mixer_devices [mimga::cell_params $cell]] {
        lassign $device name kind values nets
        lassign $values w l nf
        lappend lines "X$name $nets sky130_fd_pr__nfet_01v8 L=$l W=[mimga::snap $w] nf=$nf"
    }
    lappend lines .ends
    join $lines \n
}

# ---------------------------------------------------------------------------
# Schematic against the device list
# ---------------------------------------------------------------------------

foreach cell $mixers {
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

# Planted differences on the sized mixer
proc planted {pattern replacement} {
    global folder
    set text [read_text [file join $folder mixer.spice]]
    if {![regsub -line $pattern $text $replacement changed]} {
        error "planted: no line matches $pattern"
    }
    mimga::sizing::deck_devices $changed planted
}

set width [dict get [mimga::mixer_schematic [mimga::cell_params mixer]] xm2.W]
set wider [mimga::snap [expr {$width + 0.005}]]

test planted-width {a width changed on one switch is reported, both orders} -body {
    set deck [mimga::sizing::deck_devices [device_deck mixer] "device list"]
    set changed [planted "^(Xxm2 .* W=)[string map {. \\.} $width] " "\\1$wider "]
    list [mimga::sizing::deck_compare $deck $changed] [mimga::sizing::deck_compare $changed $deck]
} -result [list [list "xm2 w: $width against $wider"] [list "xm2 w: $wider against $width"]]

test planted-net {a gate moved to the other phase is reported} -body {
    mimga::sizing::deck_compare [mimga::sizing::deck_devices [device_deck mixer] "device list"] \
        [planted {^Xxm3 out_n lo_p } {Xxm3 out_n lo_n }]
} -result {{xm3 nets: out_n lo_p in_n vcm against out_n lo_n in_n vcm}}

test planted-missing {a switch absent from the schematic is reported} -body {
    mimga::sizing::deck_compare [mimga::sizing::deck_devices [device_deck mixer] "device list"] \
        [planted {^Xxm4 .*$} {}]
} -result {{xm4: missing from the second deck}}

# ---------------------------------------------------------------------------
# Built mixers
# ---------------------------------------------------------------------------

# The switches of an extracted netlist as {{sorted ends} gate body} with
# the sum of their finger widths and their finger count, dummies left out
proc switches {devices} {
    set found {}
    foreach line $devices {
        if {![regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 .* w=(\S+) l=(\S+)$} \
                $line -> drain gate source body w l]} {
            error "not a switch finger: '$line'"
        }
        if {$drain eq $source} {
            continue
        }
        set key [list [lsort [list $drain $source]] $gate $body $l]
        if {![dict exists $found $key]} {
            dict set found $key {0.0 0}
        }
        lassign [dict get $found $key] total count
        dict set found $key [list [expr {$total + $w}] [incr count]]
    }
    lsort -index 0 [lmap {key sums} $found {
        list {*}$key [mimga::snap [lindex $sums 0]] [lindex $sums 1]
    }]
}

# The same from the device list
proc listed_switches {params} {
    lsort -index 0 [lmap device [mimga::mixer_devices $params] {
        lassign $device name kind values nets
        lassign $nets drain gate source body
        lassign $values w l nf
        list [lsort [list $drain $source]] $gate $body $l [mimga::snap $w] $nf
    }]
}

# Relative difference of the coupling of net to first and to second, from
# pair_caps; a pair without coupling is an error
proc coupling_mismatch {pairs net first second} {
    set values {}
    foreach other [list $first $second] {
        set key [lsort [list $net $other]]
        if {![dict exists $pairs $key]} {
            error "no coupling between $net and $other"
        }
        lappend values [dict get $pairs $key]
    }
    lassign $values a b
    expr {abs($a - $b) / max($a, $b)}
}

foreach cell $mixers {
    set gds [file join $folder gds $cell.gds]
    set mag [file join $folder mag $cell.mag]

    test build-$cell "$cell builds with no Magic DRC error" -body {
        lassign [build_cell $cell $folder] status output
        if {![regexp "built $cell: Magic DRC count (\[0-9\]+)" $output -> count]} {
            error "no DRC count in the build of $cell: $output"
        }
        list $status $count
    } -result {0 0}

    # The probe counts the p-well tap ring, the n-well ring and the outer
    # p-tap ring as three closed tap, li and met1 rings around the centre
    test rings-$cell "$cell rings are closed and contacted on every side" -body {
        ring_faults [ring_probe $gds 0 [expr {-$mimga::quad::row_gap / 2.0}]] \
            {tap 3 li 3 m1 3 nwell 1 under_dnwell 1}
    } -result {}

    test switches-$cell "$cell extracts to its ports and the four switches" -body {
        lassign [extract_cell $mag [file join $folder $cell.ext.spice]] found devices
        list [expr {$found eq $ports}] \
            [expr {[switches $devices] eq [listed_switches [mimga::cell_params $cell]]}]
    } -result {1 1}

    set env(MIMGA_CAPS) 1
    set caps_status [catch {extract_cell $mag [file join $folder $cell.caps.spice]} caps_message]
    unset env(MIMGA_CAPS)

    test lo-balance-$cell "$cell couples each phase equally to both outputs" -body {
        if {$caps_status} {
            error $caps_message
        }
        set pairs [pair_caps [file join $folder $cell.caps.spice]]
        lmap net {lo_p lo_n} {
            expr {[coupling_mismatch $pairs $net out_p out_n] < 0.01}
        }
    } -result {1 1}

    test load-$cell "$cell loads both phases and each signal pair equally" -body {
        if {$caps_status} {
            error $caps_message
        }
        set caps [net_caps [file join $folder $cell.caps.spice]]
        lmap pair {{lo_p lo_n} {in_p in_n} {out_p out_n}} {
            expr {[cap_mismatch $caps {*}$pair] < 0.01}
        }
    } -result {1 1 1}

    test size-$cell "$cell view under 50 KB" -body {
        expr {[file size $mag] < 50000}
    } -result 1
}

# ---------------------------------------------------------------------------
# Coupling judge
# ---------------------------------------------------------------------------

test coupling-equal {equal coupling gives no mismatch} -body {
    coupling_mismatch {{lo_p out_p} 0.4 {lo_p out_n} 0.4} lo_p out_p out_n
} -result 0.0

test coupling-inside {a mismatch just under 1 % passes} -body {
    expr {[coupling_mismatch {{lo_p out_p} 1.0 {lo_p out_n} 1.0098} lo_p out_p out_n] < 0.01}
} -result 1

test coupling-past {a mismatch just past 1 % fails} -body {
    expr {[coupling_mismatch {{lo_p out_p} 1.0 {lo_p out_n} 1.0102} lo_p out_p out_n] < 0.01}
} -result 0

test coupling-order {the mismatch is the same in both orders} -body {
    set pairs {{lo_n out_p} 1.02 {lo_n out_n} 1.0}
    list [format %.4f [coupling_mismatch $pairs lo_n out_p out_n]] \
        [format %.4f [coupling_mismatch $pairs lo_n out_n out_p]]
} -result {0.0196 0.0196}

test coupling-missing {a pair without coupling fails} -body {
    coupling_mismatch {{lo_p out_p} 0.4} lo_p out_p out_n
} -returnCodes error -result {no coupling between lo_p and out_n}

test pair-caps-sorted {coupling is summed by pair whatever the order of the nets} -body {
    set path [file join $folder pairs.spice]
    set handle [open $path w]
    puts $handle ".subckt x a b c\nC0 b a 0.25f\nC1 a b 0.5f\nC2 c VSS 1.0f\nC3 a a 2.0f\n.ends"
    close $handle
    pair_caps $path
} -result {{a b} 0.75 {VSS c} 1.0}

test pair-caps-garbled {a capacitor line not understood fails} -body {
    pair_caps [file join $cases caps_garbled.spice]
} -returnCodes error -match glob -result {capacitor line not understood in *caps_garbled.spice: 'C1 lo_p out_n 0.4O733f'}

test pair-caps-none {a netlist without capacitance fails} -body {
    pair_caps [file join $root tests cases probe_garbled.txt]
} -returnCodes error -match glob -result {no coupling capacitance in *}

test pair-caps-missing {a missing netlist fails} -body {
    pair_caps [file join $cases no_such.spice]
} -returnCodes error -match glob -result {cannot read *no_such.spice}

cleanupTests
