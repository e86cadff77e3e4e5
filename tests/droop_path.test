# ---------------------------------------------------------------------------
# droop_path.test      Droop bench on the extracted fe_path against hand
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches droop_post.tcl]
source [file join $root tests spice.tcl]

set folder [file join $root build test droop_path]
file delete -force $folder
file mkdir $folder

set lsb [mimga::sizing::lsb 0.1 10]
set report [file join $root build sizing path_report.txt]
set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
set tt [dict get [mimga::sizing::spec_corners $spec] tt]

proc path_netlist {} {
    global root
    set netlist [file join $root build extracted fe_path.spice]
    if {![file readable $netlist]} {
        error "no $netlist: run make $netlist"
    }
    return $netlist
}

# A run of a built droop deck at tt on the extracted fe_path
proc droop_run {deck} {
    global root tt
    set path [file join $root build decks $deck.spice]
    if {![file readable $path]} {
        error "no $path: run make decks"
    }
    set handle [open $path]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    list $deck [join [concat [list "* $deck"] [corner_lines $tt [path_netlist]] $body] \n]
}

proc droop_figures {run} {
    global root lsb sized report
    set values [dict get $sized corners tt]
    set cs [expr {[report_value $report cs tt] * 1e-12}]
    set fs [expr {[dict get $values i_fs] * [dict get $sized timing t] / $cs}]
    set path [file join $run droop.txt]
    bench::droop::figures [bench::read_table $path] $path \
        [bench::droop::read_times [file join $run droop_times.txt]] \
        [bench::droop::read_ro [file join $run droop_ro.txt]] 0 $fs $cs $lsb [dict get $values collapse]
}

# C_out and the mixer output capacitance C_mo per side at tt, from the
# admittance of the extracted fe_path with every switch open, each pair of
# nodes driven differentially at 100 MHz about the mid-ramp level while
# the other pair is held
proc caps_deck {name driven held} {
    global tt
    set level 0.3
    set lines [list "* $name"]
    lappend lines {*}[corner_lines $tt [path_netlist]]
    lappend lines "xdut VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n fe_path"
    lappend lines "Vvdd VDD 0 {vdd}" "Vvss VSS 0 0" "Vvcm vcm 0 0.2"
    foreach clock {lo_p lo_n phi_a phi_b rst_a rst_b} {
        lappend lines "V$clock $clock 0 0"
    }
    lappend lines "Cin_p inp 0 1u" "Cin_n inn 0 1u"
    foreach plate {outa_p outa_n outb_p outb_n} {
        lappend lines "R$plate $plate vcm 1g"
    }
    lappend lines "Vdrive_p xdut.${driven}_p 0 DC $level AC 0.5" "Vdrive_n xdut.${driven}_n 0 DC $level AC 0.5 180"
    lappend lines "Vheld_p xdut.${held}_p 0 DC $level" "Vheld_n xdut.${held}_n 0 DC $level"
    lappend lines ".control" "ac lin 1 100e6 100e6" \
        "let cap = -imag(i(vdrive_p)) / (2 * pi * 100e6 * 0.5)" "print cap" ".endc" ".end"
    list $name [join $lines \n]
}

proc path_caps {} {
    set caps {}
    foreach run [spice_all [list [caps_deck caps_out gm mix] [caps_deck caps_mo mix gm]]] {
        set printed [logged $run]
        if {![dict exists $printed cap]} {
            error "$run printed no capacitance"
        }
        lappend caps [dict get $printed cap]
    }
    return $caps
}

set runs [spice_all [list [droop_run droop] [droop_run droop_lo250] [droop_run droop_td0]]]
lassign [lmap run $runs {droop_figures $run}] at_500 at_250 no_dump
lassign [path_caps] c_out c_mo
set cs [expr {[report_value $report cs tt] * 1e-12}]
set ro [dict get $sized corners tt ro]
set t [dict get $sized timing t]

# the sizing script's leak figure with C_out of the extracted fe_path
proc hand_droop {f_lo} {
    global ro cs t c_out
    expr {100 * [mimga::sizing::leak_loss $t [mimga::sizing::leak_tau $ro \
        [mimga::sizing::lo_leak_resistance $f_lo $c_out] $cs]]}
}

set carry_hand [expr {1e3 * ($c_out + $c_mo) * [dict get $no_dump v_a_mv] * 1e-3 / $cs}]
set r_rst [report_value $report r_rst tt]
set t_d [dict get $sized timing t_d]
set fs [expr {[dict get $sized corners tt i_fs] * $t / $cs}]
set dump_hand [expr {($c_out + $c_mo) * 2 * $fs / $cs / $lsb * exp(-$t_d / ($r_rst * $cs))
    * exp(-$t / ([dict get $at_500 tau_ns] * 1e-9))}]
puts [format "fe_path at tt: C_out %.1f fF, C_mo %.1f fF a side; droop %.3f %% at 500 MHz (hand %.3f %%),\
    %.3f %% at 250 MHz (hand %.3f %%); carry with t_d = 0 %.4f mV (hand %.4f mV); carry with the dump\
    %.4f LSB (hand %.4f LSB)" [expr {$c_out * 1e15}] [expr {$c_mo * 1e15}] [dict get $at_500 droop_pct] \
    [hand_droop 500e6] [dict get $at_250 droop_pct] [hand_droop 250e6] [dict get $no_dump carry_mv] \
    $carry_hand [dict get $at_500 carry_lsb] $dump_hand]

test droop-path-500 {droop at tt and 500 MHz against the leak figure within 20 %} -body {
    near "droop at 500 MHz" [dict get $at_500 droop_pct] [hand_droop 500e6] 0.2
} -result ok

test droop-path-250 {droop at tt and 250 MHz against the leak figure within 20 %} -body {
    near "droop at 250 MHz" [dict get $at_250 droop_pct] [hand_droop 250e6] 0.2
} -result ok

test droop-path-carry-no-dump {carry just after a hand-over with no dump against (C_out + C_mo) v_A / Cs within 30 %} -body {
    listed_miss droop_carry_no_dump [near "carry with t_d = 0" [expr {abs([dict get $no_dump carry_mv])}] \
        $carry_hand 0.3]
} -result ok

test droop-path-carry-dump {carry with the dump against the hand figure within 30 %, or below it under 0.05 LSB} -body {
    set carry [dict get $at_500 carry_lsb]
    if {$carry < 0.05 && $carry <= $dump_hand} {
        set result ok
    } else {
        set result [near "carry with the dump" $carry $dump_hand 0.3]
    }
    listed_miss droop_carry_dump $result
} -result ok

test droop-path-limit {the droop row holds the limit that the path sizing states} -body {
    set handle [open [file join $root signoff mimga.toml]]
    set text [read $handle]
    close $handle
    regexp {name\s+=\s+"droop"\s+cell\s+=\s+"fe_path"\s+figure\s+=\s+"droop.droop_pct"\s+max\s+=\s+(\S+)} \
        $text -> row
    set handle [open $report]
    regexp -line {^droop_pct limit: ([0-9.]+) %} [read $handle] -> stated
    close $handle
    expr {abs($row - $stated) < 0.005}
} -result 1

cleanupTests
