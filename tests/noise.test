# ---------------------------------------------------------------------------
# noise.test      Noise bench, flicker corner and the hand noise figure
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing spec.tcl]
source [file join $root sizing kit.tcl]
source [file join $root benches noise_post.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases noise]
set folder [file join $root build test noise]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The control section of the noise deck, its output and source swapped for
# those of a test network
proc noise_control {output source} {
    set lines [deck_body noise]
    set first [lsearch -exact $lines .control]
    set last [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        error "build/decks/noise.spice holds no .control section"
    }
    set control [lrange $lines $first $last]
    set swapped [lsearch -all $control {noise v(nd) vsp *}]
    if {[llength $swapped] != 2} {
        error "build/decks/noise.spice holds [llength $swapped] noise lines of v(nd) and vsp, not 2"
    }
    foreach index $swapped {
        lset control $index [string map [list "v(nd) vsp" "$output $source"] [lindex $control $index]]
    }
    return $control
}

# A network run through the noise deck's own sweep and table
proc network {name lines output source} {
    spice $name [join [concat [list "* $name network"] $lines [noise_control $output $source] .end] \n]
}

# ---------------------------------------------------------------------------
# Corner search on tables
# ---------------------------------------------------------------------------

# A noise.txt of the deck's shape in a folder of its own
proc table {name frequencies densities} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run noise.txt] w]
    puts $handle " frequency         onoise_spectrum  "
    foreach frequency $frequencies density $densities {
        puts $handle [format " %.10e  %.10e " $frequency $density]
    }
    close $handle
    return $run
}

# The deck's grid, 30 points a decade from 10 kHz to 1 GHz
proc grid {{start 1e4} {stop 1e9} {points 30}} {
    set frequencies {}
    set count [expr {int(round($points * log10($stop / $start)))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * pow(10, double($i) / $points)}]
    }
    return $frequencies
}

# Densities of 1 pA/sqrt(Hz) with a bump of height times that in log f
# about each centre, half a decade wide at its foot
proc bumps {frequencies args} {
    set densities {}
    foreach frequency $frequencies {
        set density 1.0
        foreach {centre height} $args {
            set distance [expr {abs(log10($frequency / $centre))}]
            if {$distance < 0.25} {
                set density [expr {max($density, $height - ($height - 1) * $distance / 0.25)}]
            }
        }
        lappend densities [expr {$density * 1e-12}]
    }
    return $densities
}

proc corner_of {name frequencies densities} {
    bench::noise::corner_lines [table $name $frequencies $densities]
}

# The upper foot of a bump: where it falls to sqrt(2), above its centre
proc upper_edge {centre height} {
    expr {$centre * pow(10, 0.25 * ($height - sqrt(2)) / ($height - 1))}
}

test search-highest-first {of two crossings the higher is found, the taller one below} -body {
    set lines [corner_of highest_first [grid] [bumps [grid] 50e3 3.0 2e6 1.5]]
    near fcorner_mhz [dict get [figures $lines] fcorner_mhz] [expr {[upper_edge 2e6 1.5] / 1e6}] 0.001
} -result ok

test search-highest-last {of two crossings the higher is found, the taller one above} -body {
    set lines [corner_of highest_last [grid] [bumps [grid] 50e3 1.5 2e6 3.0]]
    near fcorner_mhz [dict get [figures $lines] fcorner_mhz] [expr {[upper_edge 2e6 3.0] / 1e6}] 0.001
} -result ok

test search-just-below {a bump to 0.999 sqrt(2) finds no corner} -body {
    set lines [corner_of just_below [grid] [bumps [grid] 1e6 [expr {0.999 * sqrt(2)}]]]
    list [dict get [figures $lines] fcorner_mhz] [llength [lsearch -all $lines {*below the sweep}]]
} -result {0.01 1}

test search-just-above {a bump to 1.001 sqrt(2) finds its upper foot} -body {
    set height [expr {1.001 * sqrt(2)}]
    set lines [corner_of just_above [grid] [bumps [grid] 1e6 $height]]
    list [near fcorner_mhz [dict get [figures $lines] fcorner_mhz] [expr {[upper_edge 1e6 $height] / 1e6}] 0.001] \
        [llength [lsearch -all $lines {*below the sweep}]]
} -result {ok 0}

test search-off-grid {100 MHz between points: a density linear in log f by hand} -body {
    # 7 points a decade from 12 kHz miss 100 MHz; the density is linear in
    # log f, so interpolation is exact
    set frequencies [grid 12e3 2e9 7]
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {(1 + 0.3 * (9.5 - log10($frequency))) * 1e-12}]
    }
    set threshold [expr {sqrt(2) * (1 + 0.3 * 1.5)}]
    set expected [expr {pow(10, 9.5 - ($threshold - 1) / 0.3) / 1e6}]
    near fcorner_mhz [dict get [bench::flicker_corner $frequencies $densities 100e6 [expr {sqrt(2)}]] \
        corner_mhz] $expected 1e-9
} -result ok

test search-falling-above {a density above the reference does not count} -body {
    set lines [corner_of falling_above [grid] [bumps [grid] 300e6 3.0]]
    dict get [figures $lines] fcorner_mhz
} -result 0.01

test search-ends-at-reference {a sweep that ends at 100 MHz passes} -body {
    set frequencies [grid 1e4 1e8]
    dict get [bench::flicker_corner $frequencies [bumps $frequencies] 100e6 [expr {sqrt(2)}]] bound
} -result 1

test search-misses-reference {a sweep that ends at 99.9 MHz fails} -body {
    set frequencies [lreplace [grid 1e4 1e8] end end 99.9e6]
    bench::flicker_corner $frequencies [bumps $frequencies] 100e6 [expr {sqrt(2)}]
} -returnCodes error -result {the sweep, 10000.0 to 99.9e6 Hz, misses 100e6 Hz}

test search-not-rising {frequencies that do not rise fail} -body {
    bench::flicker_corner {1e4 1e6 1e5 1e9} {1e-12 1e-12 1e-12 1e-12} 100e6 [expr {sqrt(2)}]
} -returnCodes error -result {frequencies do not rise at 1e5 Hz}

test search-zero {a zero density fails} -body {
    bench::flicker_corner {1e4 1e6 1e8 1e9} {1e-12 0.0 1e-12 1e-12} 100e6 [expr {sqrt(2)}]
} -returnCodes error -result {density 0.0 at 1e6 Hz is not positive}

test search-ratio {a ratio of 1 fails} -body {
    bench::flicker_corner {1e4 1e6 1e8 1e9} {1e-12 1e-12 1e-12 1e-12} 100e6 1.0
} -returnCodes error -result {ratio 1.0 is not above 1}

# ---------------------------------------------------------------------------
# Corner search on decks
# ---------------------------------------------------------------------------

set charge 1.602176634e-19
set boltzmann 1.380649e-23

# A diode held at 1 mA: shot noise 2qI and flicker noise KF I / f meet at
# fc = KF / 2q, set to 1 MHz. Its density is rd sqrt(2qI + KF I / f).
set knee 1e6

proc flicker_run {} {
    global charge knee folder
    set run [file join $folder flicker]
    if {![file exists [file join $run noise.txt]]} {
        network flicker [list "i1 0 a dc 1m ac 1" "d1 a 0 dn" \
            [format ".model dn d kf=%.6e af=1" [expr {2 * $charge * $knee}]]] "v(a)" i1
    }
    return $run
}

test deck-flicker {1/f plus shot noise: the corner by hand within 5 %} -body {
    set lines [bench::noise::corner_lines [flicker_run]]
    # 2qI + K/f = 2 (2qI + K/100 MHz)
    set expected [expr {$knee / (1 + 2 * $knee / 100e6) / 1e6}]
    near fcorner_mhz [dict get [figures $lines] fcorner_mhz] $expected 0.05
} -result ok

test deck-in-pa {the deck prints in_pa, 1e12 times the density at 100 MHz, by hand within 1 %} -body {
    set current 1e-3
    set resistance [expr {$boltzmann * 300.15 / $charge / $current}]
    set density [expr {$resistance * sqrt(2 * $charge * $current * (1 + $knee / 100e6))}]
    near in_pa [dict get [logged [flicker_run]] in_pa] [expr {1e12 * $density}] 0.01
} -result ok

test deck-flat {a resistor's flat density: 0.01 and the line below the sweep} -body {
    set lines [bench::noise::corner_lines [network flat {"i1 0 out dc 0 ac 1" "r1 out 0 1k"} "v(out)" i1]]
    list [dict get [figures $lines] fcorner_mhz] [llength [lsearch -all $lines {*corner lies below the sweep}]]
} -result {0.01 1}

# Exit status and message of the post script on a run folder
proc post {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches noise_post.tcl] {*}$args} output]
    list $status [lindex [regexp -line -inline {^noise_post: .*$} $output] 0]
}

test deck-noiseless {a noiseless output writes zero densities, which fail} -body {
    post [network noiseless {"v1 in 0 dc 0 ac 1" "e1 out 0 in 0 1"} "v(out)" v1]
} -match glob -result {1 {noise_post: */noiseless/noise.txt: density 0.0*e+00 at 1.0*e+04 Hz is not positive}}

test deck-failed {a deck whose noise run fails leaves no table, which fails} -body {
    set status [catch {network failed {"i1 0 out dc 0 ac 1" "r1 out 0 1k"} "v(out)" vnone} message]
    list $status [post [file join $::folder failed]]
} -match glob -result {1 {1 {noise_post: */failed/noise.txt: missing}}}

# ---------------------------------------------------------------------------
# Post script inputs
# ---------------------------------------------------------------------------

test post-missing {a run folder without noise.txt fails, naming the file} -body {
    file mkdir [file join $folder empty]
    post [file join $folder empty]
} -match glob -result {1 {noise_post: */empty/noise.txt: missing}}

test post-garbled {a garbled noise.txt fails, naming its line} -body {
    post [file join $cases garbled]
} -match glob -result {1 {noise_post: */noise.txt line 5: 'abc' is not a number}}

test post-nan {a density of nan fails, naming its line} -body {
    post [file join $cases nan]
} -match glob -result {1 {noise_post: */noise.txt line 3: 'nan' is not a number}}

test post-short-row {a short row fails, naming its line} -body {
    post [file join $cases short_row]
} -match glob -result {1 {noise_post: */noise.txt line 4: 1 values for 2 columns}}

test post-other-vector {a table of inoise_spectrum fails} -body {
    post [file join $cases other_vector]
} -match glob -result {1 {noise_post: */noise.txt: no column onoise_spectrum}}

test post-no-folder {no run folder fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [post]
    array set env $saved
    return $result
} -result {1 {noise_post: no run folder: give one or set SIGNOFF_DIR}}

# ---------------------------------------------------------------------------
# Hand figure on the extracted stage
# ---------------------------------------------------------------------------

test report-no-row {a report without the row c fails} -body {
    report_value [file join $cases report_no_c.txt] c ff_hot
} -returnCodes error -match glob -result {*report_no_c.txt: no row c}

test report-garbled {a garbled figure of c fails} -body {
    report_value [file join $cases report_garbled.txt] c ff_hot
} -returnCodes error -match glob -result {*row c, ff_hot: '1.O14' is not a number}

# A copy of a netlist with each res_high_po_2p85 unit of the legs, those
# with a head on tail, sa or sb, repeated in parallel. That halves every
# unit, its heads included, while the extracted wiring stays.
proc halve_legs {netlist copy} {
    set expected [expr {2 * [dict get [mimga::cell_params gm_stage] rs_units]}]
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    set count 0
    foreach line $lines {
        lappend result $line
        set words [regexp -all -inline {\S+} $line]
        set heads 0
        foreach net [lrange $words 1 2] {
            incr heads [regexp {^(tail|sa|sb)(__|$)} $net]
        }
        if {[lindex $words 4] eq "sky130_fd_pr__res_high_po_2p85" && $heads == 1} {
            lappend result "[lindex $words 0]_twin [join [lrange $words 1 end]]"
            incr count
        }
    }
    if {$count != $expected} {
        error "$netlist holds $count leg units on tail, sa or sb, not $expected"
    }
    set handle [open $copy w]
    puts $handle [join $result \n]
    close $handle
    return $copy
}

set corner_name ff_hot
set corner [dict get [mimga::sizing::spec_corners [mimga::sizing::read_toml \
    [file join $root signoff mimga.limits.toml]]] $corner_name]

# A testbench deck on a netlist at the corner, with its printed figures
proc stage_run {name bench netlist} {
    global corner
    set lines [concat [list "* $bench bench at [dict get $corner process], tests/noise.test"] \
        [mimga::sizing::model_lines $corner] \
        [list ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include $netlist"] \
        [deck_body $bench]]
    set figures [logged [spice $name [join $lines \n]]]
    foreach key [dict get {gm gm_ms noise in_pa} $bench] {
        if {![dict exists $figures $key]} {
            error "the $bench run $name printed no $key"
        }
    }
    return $figures
}

# sqrt(2 4kT Gm c) in pA/sqrt(Hz), Gm in mS
proc hand_noise {gm_ms c} {
    global boltzmann corner
    expr {1e12 * sqrt(2 * 4 * $boltzmann * ([dict get $corner temp] + 273.15) * $gm_ms * 1e-3 * $c)}
}

# Gm and in_pa of a netlist by the gm and noise benches, run once a name
proc stage_figures {name netlist} {
    global stage_cache
    if {![info exists stage_cache($name)]} {
        set stage_cache($name) [list \
            [dict get [stage_run gm_$name gm $netlist] gm_ms] \
            [dict get [stage_run noise_$name noise $netlist] in_pa]]
    }
    return $stage_cache($name)
}

proc sized_c {} {
    global root corner_name
    report_value [file join $root build sizing report.txt] c $corner_name
}

test hand-extracted "in_pa at $corner_name within 5 % of sqrt(2 4kT Gm c)" -body {
    lassign [stage_figures extracted [stage_netlist]] gm noise
    near in_pa $noise [hand_noise $gm [sized_c]] 0.05
} -result ok

# The factor by which in_pa moves is checked as well as the figure, because
# c and the temperature cancel in it
test hand-halved "legs at Rs/2 move in_pa at $corner_name as sqrt(2 4kT Gm c) does, within 5 %" -body {
    lassign [stage_figures extracted [stage_netlist]] gm noise
    set copy [halve_legs [stage_netlist] [file join $folder gm_stage_halved.spice]]
    lassign [stage_figures halved $copy] halved_gm halved_noise
    list [near in_pa $halved_noise [hand_noise $halved_gm [sized_c]] 0.05] \
        [near "in_pa factor" [expr {$halved_noise / $noise}] [expr {sqrt($halved_gm / $gm)}] 0.05]
} -result {ok ok}

cleanupTests
