# ---------------------------------------------------------------------------
# bench.test      gm bench measures, post script and Gm at tt
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing kit.tcl]
source [file join $root benches gm_post.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases bench]
set folder [file join $root build test bench]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# A response of the gm bench's shape, from a small network between in and
# out, written by the same wrdata lines as build/decks/gm.spice
proc response {name network} {
    spice $name [join [list "* $name response" "v1 in 0 0 ac 1" $network \
        .control "set wr_singlescale" "set wr_vecnames" "ac dec 40 1e6 20e9" \
        "let gm_mag = abs(v(out))" "wrdata gm_ac.txt gm_mag" .endc .end] \n]
}

proc band_of {name network} {
    figures [bench::gm::band_lines [response $name $network]]
}

# ---------------------------------------------------------------------------
# Band edge
# ---------------------------------------------------------------------------

test band-one-pole {one pole at 200 MHz: edge by hand within 2 %} -body {
    set pi [expr {acos(-1)}]
    set figures [band_of pole [format "r1 in out 1k\nc1 out 0 %.6e" [expr {1 / (2 * $pi * 1e3 * 200e6)}]]]
    # |H(f)|^2 = 1 / (1 + (f/fp)^2), 3 dB below its value at 10 MHz
    set edge [expr {200 * sqrt(pow(10, 0.3) * (1 + pow(10.0 / 200, 2)) - 1)}]
    # the sweep starts at 1 MHz, where |H| stands above its 10 MHz value
    set rise [expr {10 * log10((1 + pow(10.0 / 200, 2)) / (1 + pow(1.0 / 200, 2)))}]
    list [within [dict get $figures bw_mhz] $edge 0.02] [expr {abs([dict get $figures rise_db] - $rise) < 0.001}]
} -result {1 1}

test band-rise {peak of Q = 2 at 1 GHz: leaves upward, edge and rise by hand} -body {
    set pi [expr {acos(-1)}]
    set inductance 10e-9
    set capacitance [expr {1 / (4 * $pi * $pi * 1e9 * 1e9 * $inductance)}]
    set resistance [expr {sqrt($inductance / $capacitance) / 2}]
    set figures [band_of peak [format "r1 in a %.6f\nl1 a out %.6e\nc1 out 0 %.6e" \
        $resistance $inductance $capacitance]]
    # |H|^2 = 1 / ((1 - u^2)^2 + (u/Q)^2) reaches 10^0.3, u^2 the lower root
    set target [expr {1 / pow(10, 0.3)}]
    set b [expr {2 - 1 / 4.0}]
    set u [expr {sqrt(($b - sqrt($b * $b - 4 * (1 - $target))) / 2)}]
    set peak [expr {20 * log10(2 / sqrt(1 - 1 / 16.0))}]
    list [within [dict get $figures bw_mhz] [expr {1000 * $u}] 0.02] \
        [expr {abs([dict get $figures rise_db] - $peak) < 0.1}]
} -result {1 1}

test band-flat {a flat response never leaves: 20000, a lower bound} -body {
    set lines [bench::gm::band_lines [response flat {r1 in out 1k
r2 out 0 1k}]]
    list [dict get [figures $lines] bw_mhz] [dict get [figures $lines] rise_db] \
        [llength [lsearch -all $lines {*lower bound*}]]
} -result {20000.0 0.000 1}

# A shelf to a final value of depth dB below its low-frequency value
proc shelf {depth} {
    set total 1000.0
    set lower [expr {$total * pow(10, -$depth / 20.0)}]
    format "r1 in out %.6f\nr2 out b %.6f\nc1 b 0 %.6e" [expr {$total - $lower}] $lower \
        [expr {1 / (2 * acos(-1) * $total * 300e6)}]
}

test band-shelf-inside {a shelf 2.9 dB deep stays in the band} -body {
    dict get [band_of shelf_inside [shelf 2.9]] bw_mhz
} -result 20000.0

test band-shelf-outside {a shelf 3.1 dB deep leaves the band} -body {
    expr {[dict get [band_of shelf_outside [shelf 3.1]] bw_mhz] < 20000}
} -result 1

# ---------------------------------------------------------------------------
# Vsd - Vdsat selection
# ---------------------------------------------------------------------------

# A small device table and a listing of ngspice's show with altshow set
set table {
    {xma      pfet {24.0 0.5 2} {d g s s}}
    {xt       pfet {48.0 0.5 4} {s b VDD VDD}}
    {xn1      nfet {8.0 1.0 2}  {n n VSS VSS}}
    {xsu_kick nfet {2.0 0.5 2}  {v s VSS VSS}}
    {rsa      res_high_po_2p85 {1.97 4} {tail sa}}
}

# Each device as {name kind l_um w_um nf vds vdsat ?vgs?}, vgs 1 unless
# given and vbs 0
proc listing {name devices} {
    global folder
    set lines {}
    foreach device $devices {
        lassign $device device kind l w nf vds vdsat vgs
        if {$vgs eq ""} {
            set vgs [expr {$vds == 0 ? 0 : 1}]
        }
        lappend lines "m.xdut.$device.msky130_fd_pr__${kind}_01v8:" \
            "    model              = xdut.$device:${kind}_model.5"
        foreach {key value} [list l [expr {$l * 1e-6}] w [expr {$w * 1e-6}] nf $nf m 1 \
                vgs $vgs vds $vds vbs 0 vdsat $vdsat] {
            lappend lines [format "%11s %21s" $key $value]
        }
    }
    set path [file join $folder $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc least {name devices {measured {xma xt xn1}} {left_out {xsu_*}}} {
    global table
    set margin [bench::margin [bench::classes $table $measured $left_out] \
        [bench::read_listing [listing $name $devices]]]
    list [format %.1f [dict get $margin margin_mv]] [lindex [split [dict get $margin device] .] 2]
}

set input {xma pfet 0.5 24 2 0.40 0.25}
set tail  {xt pfet 0.5 48 4 0.30 0.18}
set core  {xn1 nfet 1.0 8 2 0.90 0.28}
set kick  {xsu_kick nfet 0.5 2 2 0.02 0.04}

test margin-order-first {least of unequal margins, least listed first} -body {
    least first [list $tail $input $core $kick]
} -result {120.0 xt}

test margin-order-last {least of unequal margins, least listed last} -body {
    least last [list $kick $core $input $tail]
} -result {120.0 xt}

test margin-left-out {a start-up device in triode does not count} -body {
    least kick [list $input $tail $core {xsu_kick nfet 0.5 2 2 0.01 0.3}]
} -result {120.0 xt}

test margin-dummy {a shorted dummy of the tail's size is left out} -body {
    least dummy [list $input $tail $core {xdummy pfet 0.5 12 1 0 0.09}]
} -result {120.0 xt}

test margin-near-dummy {a finger 11 mV from a dummy counts} -body {
    least near_counts [list {x1 pfet 0.5 12 1 0.40 0.25} {xnear pfet 0.5 12 1 0.011 0.09 0.011} $tail $core]
} -result {-79.0 xnear}

test margin-dummy-edge {a finger 9 mV from a dummy is a dummy} -body {
    least near_dummy [list {x1 pfet 0.5 12 1 0.40 0.25} {xnear pfet 0.5 12 1 0.009 0.09 0.009} $tail $core]
} -returnCodes error -match glob -result {*are 60.00 um wide, not 72.00 um}

test margin-size-inside {a finger 0.8 % wider than the table matches} -body {
    least wide_inside [list {x1 pfet 0.5 12.1 1 0.40 0.25} {x2 pfet 0.5 12 1 0.40 0.25} $tail $core]
} -result {120.0 xt}

test margin-size-outside {a finger 1.7 % wider than the table fails} -body {
    least wide_outside [list {x1 pfet 0.5 12.2 1 0.40 0.25} {x2 pfet 0.5 12 1 0.40 0.25} $tail $core]
} -returnCodes error -match glob -result {*x1* matches no transistor of the table}

test margin-fingers {the input split into single fingers is measured} -body {
    least fingers [list {x1 pfet 0.5 12 1 0.30 0.25} {x2 pfet 0.5 12 1 0.31 0.25} $tail $core]
} -result {50.0 x1}

test margin-no-match {a measured class that no device matches fails} -body {
    least no_match [list $input $tail $kick]
} -returnCodes error -match glob -result {no listed device is a nfet of L 1.0 um*}

test margin-part-width {a measured class listed with part of its width fails} -body {
    least part [list {x1 pfet 0.5 12 1 0.40 0.25} $tail $core]
} -returnCodes error -match glob -result {the listed pfet * are 60.00 um wide, not 72.00 um}

test margin-unknown {a device of no size in the table fails} -body {
    least unknown [list $input $tail $core {xodd pfet 0.5 3 1 0.4 0.2}]
} -returnCodes error -match glob -result {*xodd* matches no transistor of the table}

test margin-ambiguous {a left-out device of a measured size fails} -body {
    least ambiguous [list $input $tail $core] {xma xt xn1} {xsu_* xt}
} -returnCodes error -match glob -result {device xt of the table is in 2 *}

test margin-same-size {a left-out class sharing a measured class fails} -body {
    bench::classes [linsert $table end {xsu_pull pfet {12.0 0.5 1} {a b c c}}] {xma xt xn1} {xsu_*}
} -returnCodes error -match glob -result {selection is ambiguous: *}

test margin-table {the classes of gm_stage's own table are unambiguous} -body {
    set groups [bench::classes [mimga::gm_stage_devices [mimga::cell_params gm_stage]] \
        $bench::gm::measured $bench::gm::left_out]
    set names {}
    foreach class [dict get $groups measured] {
        lappend names {*}[lindex $class 3]
    }
    lsort $names
} -result {xb1 xb2 xma xmb xn1 xn2 xrm xrt xt}

# ---------------------------------------------------------------------------
# Post script inputs
# ---------------------------------------------------------------------------

# Exit status and message of the post script on a run folder
proc post {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches gm_post.tcl] {*}$args} output]
    list $status [lindex [regexp -line -inline {^gm_post: .*$} $output] 0]
}

test post-missing {a run folder without gm_ac.txt fails, naming the file} -body {
    file mkdir [file join $folder empty]
    post [file join $folder empty]
} -match glob -result {1 {gm_post: */empty/gm_ac.txt: missing}}

test post-ac-garbled {a garbled gm_ac.txt fails, naming its line} -body {
    post [file join $cases ac_garbled]
} -match glob -result {1 {gm_post: */gm_ac.txt line 4: 'abc' is not a number}}

test post-ac-short {a short row of gm_ac.txt fails, naming its line} -body {
    post [file join $cases ac_short_row]
} -match glob -result {1 {gm_post: */gm_ac.txt line 3: 1 values for 2 columns}}

test post-listing-missing {a run folder without devices.txt fails} -body {
    post [file join $cases listing_missing]
} -match glob -result {1 {gm_post: */devices.txt: missing}}

test post-listing-garbled {a garbled devices.txt fails, naming its line} -body {
    post [file join $cases listing_garbled]
} -match glob -result {1 {gm_post: */devices.txt line 5: not understood: *}}

test post-listing-no-vdsat {a device listed without vdsat fails} -body {
    post [file join $cases listing_no_vdsat]
} -match glob -result {1 {gm_post: */devices.txt line 1: * has no vdsat}}

test post-no-folder {no run folder fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [post]
    array set env $saved
    return $result
} -result {1 {gm_post: no run folder: give one or set SIGNOFF_DIR}}

# ---------------------------------------------------------------------------
# Gm at tt against gm / (1 + gm Rs)
# ---------------------------------------------------------------------------

# The gm bench at tt, with the levels of the left half printed after .op
proc tt_run {} {
    global root
    exec [info nameofexecutable] [file join $root xschem deck.tcl] gm 2>@1
    set handle [open [file join $root build decks gm.spice]]
    set deck [lrange [split [read $handle] \n] 1 end]
    close $handle
    set at [lsearch -exact $deck op]
    if {$at < 0 || [lsearch -exact [lrange $deck $at+1 end] op] >= 0} {
        error "build/decks/gm.spice holds no single op line"
    }
    set deck [linsert $deck $at+1 "print v(xdut.tail) v(xdut.sa) v(inp) v(outp)"]
    set lines [concat [list "* gm bench at tt, tests/bench.test"] \
        [mimga::sizing::model_lines {process tt res typ cap typ}] \
        [list ".temp 27" ".param vdd=1.8" ".include [stage_netlist]"] $deck]
    spice tt [join $lines \n]
}

# Width, gm and current per half of the input fingers in a run, found by
# their levels, which both halves share. An extracted finger may have drain
# and source swapped, and ngspice gives its levels against the terminal
# named source.
proc input_half {run levels} {
    set source [dict get $levels v(xdut.sa)]
    set vsd [expr {$source - [dict get $levels v(outp)]}]
    set vsg [list [expr {$source - [dict get $levels v(inp)]}] \
        [expr {[dict get $levels v(outp)] - [dict get $levels v(inp)]}]]
    set width 0.0
    set gm 0.0
    set current 0.0
    foreach device [bench::read_listing [file join $run devices.txt] {l w nf m vgs vds vbs vdsat id gm}] {
        set vgs [dict get $device vgs]
        if {[dict get $device kind] eq "pfet" && abs(abs([dict get $device vds]) - $vsd) < 0.01
                && min(abs($vgs - [lindex $vsg 0]), abs($vgs - [lindex $vsg 1])) < 0.01} {
            set width [expr {$width + [dict get $device w] * 1e6 * [dict get $device m] / 2}]
            set gm [expr {$gm + [dict get $device gm] / 2}]
            set current [expr {$current + abs([dict get $device id]) / 2}]
        }
    }
    list $width $gm $current
}

test tt-formula {Gm at 10 MHz within 2 % of gm / (1 + gm Rs) from the .op} -body {
    set run [tt_run]
    set handle [open [file join $run run.log]]
    set levels [figures [split [read $handle] \n]]
    close $handle
    foreach name {v(xdut.tail) v(xdut.sa) v(inp) v(outp) gm_ms} {
        if {![dict exists $levels $name]} {
            error "the tt run printed no $name"
        }
    }
    lassign [input_half $run $levels] width gm current
    set sized [lindex [lsearch -index 0 -inline [mimga::gm_stage_devices [mimga::cell_params gm_stage]] xma] 2 0]
    if {![within $width $sized 0.01]} {
        error "the input fingers found are $width um wide per half, not $sized um"
    }
    set rs [expr {([dict get $levels v(xdut.tail)] - [dict get $levels v(xdut.sa)]) / $current}]
    within [dict get $levels gm_ms] [expr {1000 * $gm / (1 + $gm * $rs)}] 0.02
} -result 1

cleanupTests
