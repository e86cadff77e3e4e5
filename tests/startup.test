# ---------------------------------------------------------------------------
# startup.test      Start-up bench post script and its sized current
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing kit.tcl]
source [file join $root benches startup_post.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases startup]
set folder [file join $root build test startup]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

# A listing of ngspice's show with altshow set, each device as
# {name kind l_um w_um vgs vds id}
proc listing {path devices} {
    set lines {}
    foreach device $devices {
        lassign $device name kind l w vgs vds id
        lappend lines "m.xdut.$name.msky130_fd_pr__${kind}_01v8:" \
            "    model              = xdut.$name:${kind}_model.5"
        foreach {key value} [list l [expr {$l * 1e-6}] w [expr {$w * 1e-6}] nf 1 m 1 \
                vgs $vgs vds $vds vbs 0 vdsat 0.2 id $id] {
            lappend lines [format "%11s %21s" $key $value]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# The mirror at a branch current, two fingers a branch, one finger
# swapped, with its two dummies and one device of each left-out kind
proc mirror {current} {
    set finger [expr {$current / 2.0}]
    list [list x1 nfet 1 4 0.90 0.90 $finger] [list x2 nfet 1 4 0.005 -0.90 $finger] \
        [list x3 nfet 1 4 0.90 0.65 $finger] [list x4 nfet 1 4 0.25 -0.65 -$finger] \
        {x5 nfet 1 4 0 0 1e-25} {x6 nfet 1 4 -0.0008 -0.0008 1e-17} \
        {x7 pfet 0.5 12 -1.0 -1.0 -5e-5} {x8 nfet 0.5 1 0.9 0.02 1e-13}
}

# A run folder of the base case with the mirror at the currents given, A
proc run {name sized fast slow} {
    global cases folder
    set run [file join $folder $name]
    file delete -force $run
    file copy [file join $cases base] $run
    foreach file {op_devices fast_devices slow_devices} current [list $sized $fast $slow] {
        listing [file join $run $file.txt] [mirror $current]
    }
    return $run
}

proc figures_of {name sized fast slow} {
    set figures [figures [bench::startup::lines [run $name $sized $fast $slow]]]
    list [dict get $figures bias_ua] [dict get $figures bias_ratio]
}

# ---------------------------------------------------------------------------
# Ratio
# ---------------------------------------------------------------------------

test ratio-slow-least {the slow ramp ends lower: its ratio, bias_ua of the slow ramp} -body {
    figures_of slow_least 100e-6 95e-6 85e-6
} -result {85.00 0.8500}

test ratio-fast-least {the fast ramp ends lower: its ratio, bias_ua still of the slow ramp} -body {
    figures_of fast_least 100e-6 85e-6 95e-6
} -result {95.00 0.8500}

test ratio-just-below {a ratio just below 0.8 is printed as it is} -body {
    figures_of just_below 100e-6 99e-6 79.99e-6
} -result {79.99 0.7999}

test ratio-just-above {a ratio just above 0.8 is printed as it is} -body {
    figures_of just_above 100e-6 80.01e-6 99e-6
} -result {99.00 0.8001}

test ratio-off {a core that stays off gives a ratio near zero, not an error} -body {
    figures_of off 100e-6 1e-12 1e-12
} -result {0.00 0.0000}

test least-order {the least ratio and its ramp, in both orders} -body {
    list [bench::startup::least 1.0 {fast 0.75 slow 0.5}] \
        [bench::startup::least 1.0 {fast 0.5 slow 0.75}]
} -result {{0.5 slow} {0.5 fast}}

test least-no-sized {a sized current of zero fails} -body {
    bench::startup::least 0.0 {fast 1e-6 slow 1e-6}
} -returnCodes error -result {the sized current is not positive: 0.0 A}

test mirror-table {the mirror is the only class of its size in gm_stage's table} -body {
    set groups [bench::classes [mimga::gm_stage_devices [mimga::cell_params gm_stage]] \
        $bench::startup::measured $bench::startup::left_out]
    lmap class [dict get $groups measured] {lindex $class 3}
} -result {{xn1 xn2}}

# ---------------------------------------------------------------------------
# Post script inputs
# ---------------------------------------------------------------------------

# Exit status and message of the post script on a run folder
proc post {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches startup_post.tcl] {*}$args} output]
    list $status [lindex [regexp -line -inline {^startup_post: .*$} $output] 0]
}

test post-base {the base case passes, printing both figures} -body {
    set status [catch {exec [info nameofexecutable] [file join $root benches startup_post.tcl] \
        [file join $cases base]} output]
    list $status [dict get [figures [split $output \n]] bias_ua] [dict get [figures [split $output \n]] bias_ratio]
} -result {0 98.00 0.9800}

test post-op-missing {a run folder without op_devices.txt fails} -body {
    post [file join $cases op_missing]
} -match glob -result {1 {startup_post: */op_missing/op_devices.txt: missing}}

test post-devices-missing {a run folder without fast_devices.txt fails} -body {
    post [file join $cases fast_devices_missing]
} -match glob -result {1 {startup_post: */fast_devices.txt: missing}}

test post-supply-missing {a run folder without slow_supply.txt fails} -body {
    post [file join $cases slow_supply_missing]
} -match glob -result {1 {startup_post: */slow_supply.txt: missing}}

test post-listing-garbled {a garbled listing fails, naming its line} -body {
    post [file join $cases listing_garbled]
} -match glob -result {1 {startup_post: */slow_devices.txt line 89: not understood: *}}

test post-supply-garbled {a garbled supply table fails, naming its line} -body {
    post [file join $cases supply_garbled]
} -match glob -result {1 {startup_post: */fast_supply.txt line 5: 'abc' is not a number}}

test post-supply-short {a short row of a supply table fails, naming its line} -body {
    post [file join $cases supply_short_row]
} -match glob -result {1 {startup_post: */slow_supply.txt line 8: 2 values for 3 columns}}

test post-op-off {an operating point with the core off fails} -body {
    post [file join $cases op_off]
} -match glob -result {1 {startup_post: */op_devices.txt: the conducting nfet * are 8.00 um wide, not 16.00 um, *}}

test post-finger-missing {a mirror finger of the operating point missing after a ramp fails} -body {
    post [file join $cases finger_missing]
} -match glob -result {1 {startup_post: */slow_devices.txt: no device m.xdut.x1.* of the operating point}}

test post-unsettled {a supply current still moving at the end fails} -body {
    post [file join $cases unsettled]
} -match glob -result {1 {startup_post: */slow_supply.txt: the supply current still moves by 19.1 uA *}}

test post-late {VDD reaching its level within the judged end of the run fails} -body {
    post [file join $cases late_supply]
} -match glob -result {1 {startup_post: */fast_supply.txt: VDD reaches its final level at 50 us, *}}

test post-not-from-zero {VDD not starting from 0 V fails} -body {
    post [file join $cases supply_not_from_zero]
} -match glob -result {1 {startup_post: */slow_supply.txt: VDD starts at 0.5 V, not from 0 V}}

test post-no-folder {no run folder fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [post]
    array set env $saved
    return $result
} -result {1 {startup_post: no run folder: give one or set SIGNOFF_DIR}}

# ---------------------------------------------------------------------------
# Sized current at tt
# ---------------------------------------------------------------------------

# The operating point of build/decks/startup.spice on the extracted stage
# at tt: the deck up to its first listing, without the ramps
proc tt_op {} {
    global root
    set netlist [file join $root build extracted gm_stage.spice]
    if {![file readable $netlist]} {
        error "no $netlist: run make build/extracted/gm_stage.spice"
    }
    exec [info nameofexecutable] [file join $root xschem deck.tcl] startup 2>@1
    set handle [open [file join $root build decks startup.spice]]
    set deck [lrange [split [read $handle] \n] 1 end]
    close $handle
    set at [lsearch -glob $deck {show m : * > op_devices.txt}]
    if {$at < 0 || [lsearch -exact [lrange $deck 0 $at] op] < 0} {
        error "build/decks/startup.spice lists no operating point into op_devices.txt"
    }
    set deck [concat [lrange $deck 0 $at] [list .endc .end]]
    set lines [concat [list "* startup bench operating point at tt, tests/startup.test"] \
        [mimga::sizing::model_lines {process tt res typ cap typ}] \
        [list ".temp 27" ".param vdd=1.8" ".include $netlist"] $deck]
    spice tt [join $lines \n]
}

# The current of xb1 in the sizing's own run of the schematic at tt
proc sizing_core {} {
    global root
    set path [file join $root build sizing run tt stage_C.log]
    if {![file readable $path]} {
        error "no $path: run make sizing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^id_core = (\S+)$} $text -> current] || ![bench::finite $current]} {
        error "$path holds no id_core"
    }
    return $current
}

test sized-source {the sized current is the operating point's, within 3 % of the sizing's xb1 at tt} -body {
    set run [tt_op]
    foreach ramp {fast slow} {
        file copy -force [file join $run op_devices.txt] [file join $run ${ramp}_devices.txt]
        file copy -force [file join $cases base ${ramp}_supply.txt] $run
    }
    set lines [bench::startup::lines $run]
    if {![regexp {^sized current (\S+) uA, from the operating point of the same netlist \(op_devices.txt\)$} \
            [lindex $lines 0] -> sized]} {
        error "the post names no sized current from the operating point: [lindex $lines 0]"
    }
    set reference [expr {[sizing_core] * 1e6}]
    list [expr {abs($sized / $reference - 1) <= 0.03}] [dict get [figures $lines] bias_ratio]
} -result {1 1.0000}

cleanupTests
