# ---------------------------------------------------------------------------
# psrr.test      Supply rejection of the extracted stage against a hand split
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing spec.tcl]
source [file join $root sizing kit.tcl]
source [file join $root benches measure.tcl]
source [file join $root tests spice.tcl]

set folder [file join $root build test psrr]
file delete -force $folder
file mkdir $folder

set corner_name tt
set corner [dict get [mimga::sizing::spec_corners [mimga::sizing::read_toml \
    [file join $root signoff mimga.limits.toml]]] $corner_name]

# ---------------------------------------------------------------------------
# A leg made 1 % high
# ---------------------------------------------------------------------------

set leg_model sky130_fd_pr__res_high_po_2p85

# The net of a piece of an extracted net: tail__a_1_2t0 is a piece of tail
proc base_net {net} {
    regsub {__.*$} $net {} net
    return $net
}

# The indices of the lines of the leg units from tail to source, walked
# from the source end: every unit whose chain reaches the source
proc leg_units {lines source} {
    global leg_model
    set units {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 4] eq $leg_model} {
            lappend units [list $index [base_net [lindex $words 1]] [base_net [lindex $words 2]]]
        }
        incr index
    }
    set found {}
    set reached [list $source]
    while {1} {
        set more 0
        foreach unit $units {
            lassign $unit index a b
            if {$index in $found || ($a ni $reached && $b ni $reached)} {
                continue
            }
            lappend found $index
            foreach net [list $a $b] {
                if {$net ni $reached && $net ne "tail"} {
                    lappend reached $net
                }
            }
            set more 1
        }
        if {!$more} {
            break
        }
    }
    set expected [dict get [mimga::cell_params gm_stage] rs_units]
    if {[llength $found] != $expected} {
        error "the leg of $source holds [llength $found] units of $leg_model, not $expected"
    }
    set tail_ends 0
    foreach unit $units {
        lassign $unit index a b
        if {$index in $found && "tail" in [list $a $b]} {
            incr tail_ends
        }
    }
    if {$tail_ends != 1} {
        error "the leg of $source reaches tail through $tail_ends units, not 1"
    }
    return $found
}

# The resistance of one unit of length l at the corner, by a run of the
# unit alone
proc unit_ohms {length} {
    global corner leg_model unit_cache
    if {[info exists unit_cache($length)]} {
        return $unit_cache($length)
    }
    set lines [concat [list "* one leg unit, tests/psrr.test"] [mimga::sizing::model_lines $corner] \
        [list ".temp [dict get $corner temp]" "V1 a 0 1" "X1 a 0 0 $leg_model l=$length" \
            .control op "let ohms = 1 / abs(i(v1))" "print ohms" .endc .end]]
    set name unit_[string map {. p} $length]
    set figures [logged [spice $name [join $lines \n]]]
    if {![dict exists $figures ohms]} {
        error "the unit run printed no ohms"
    }
    set unit_cache($length) [dict get $figures ohms]
}

# A copy of the extracted netlist whose leg to source is 1 % high: each
# unit gets an ideal resistor of 1 % of its own value in series
proc high_leg {source copy} {
    set handle [open [stage_netlist]]
    set lines [split [read $handle] \n]
    close $handle
    foreach index [leg_units $lines $source] {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set name [lindex $words 0]
        if {![regexp {^l=([0-9.]+)$} [lindex $words 5] -> length] || [llength $words] != 6} {
            error "leg unit line not understood: [lindex $lines $index]"
        }
        set ohms [unit_ohms $length]
        lset lines $index "[lindex $words 0] [lindex $words 1] ${name}_high [join [lrange $words 3 end]]\nR${name}_high\
            ${name}_high [lindex $words 2] [format %.6g [expr {0.01 * $ohms}]]"
    }
    set handle [open $copy w]
    puts $handle [join $lines \n]
    close $handle
    return $copy
}

# The psrr deck with the parts of iop - ion and iop + ion printed
proc psrr_deck {name netlist} {
    global corner
    set body [deck_body psrr]
    set end [lsearch -exact $body .endc]
    if {$end < 0 || [lsearch -exact $body "print psrr_db"] < 0} {
        error "build/decks/psrr.spice prints no psrr_db in a control section"
    }
    set extra {"let dre = real(i(vpp) - i(vpn))" "let dim = imag(i(vpp) - i(vpn))"
        "let tre = real(i(vpp) + i(vpn))" "let tim = imag(i(vpp) + i(vpn))" "print dre dim tre tim"}
    list $name [join [concat [list "* psrr bench, $name, tests/psrr.test"] [corner_lines $corner $netlist] \
        [lrange $body 0 $end-1] $extra [lrange $body $end end]] \n]
}

# The three runs at once: the stage as drawn, leg a high and leg b high
proc psrr_runs {} {
    global folder runs_cache
    if {![info exists runs_cache]} {
        set decks [list [psrr_deck drawn [stage_netlist]]]
        foreach side {a b} source {sa sb} {
            lappend decks [psrr_deck high_$side [high_leg $source [file join $folder gm_stage_high_$side.spice]]]
        }
        set runs_cache {}
        foreach run [spice_all $decks] name {drawn high_a high_b} {
            set figures [logged $run]
            foreach key {gm_ms diff_na tail_ratio psrr_db dre dim tre tim} {
                if {![dict exists $figures $key]} {
                    error "the psrr run $name printed no $key"
                }
            }
            dict set runs_cache $name $figures
        }
    }
    return $runs_cache
}

test leg-walk {each leg holds its units, one of them on tail} -body {
    set handle [open [stage_netlist]]
    set lines [split [read $handle] \n]
    close $handle
    set a [leg_units $lines sa]
    set b [leg_units $lines sb]
    list [llength $a] [llength $b] [llength [lsearch -all -exact [concat $a $b] [lindex $a 0]]]
} -result [list [dict get [mimga::cell_params gm_stage] rs_units] [dict get [mimga::cell_params gm_stage] rs_units] 1]

test leg-walk-missing {a source that no leg reaches fails} -body {
    leg_units {"X1 tail mid VSS sky130_fd_pr__res_high_po_2p85 l=5.18"} sa
} -returnCodes error -result "the leg of sa holds 0 units of sky130_fd_pr__res_high_po_2p85, not [dict get [mimga::cell_params gm_stage] rs_units]"

test unit-by-hand {a unit's resistance against the kit's sheet and heads at tt, within 2 %} -body {
    # 324.6 ohm/sq over 5.18 um / 2.85 um, and a head of 71.6 ohm at each
    # end (the sizing report's kit data at tt)
    near ohms [unit_ohms 5.18] [expr {324.6 * 5.18 / 2.85 + 2 * 71.6}] 0.02
} -result ok

# The split that a leg 1 % high gives, by hand. With DF' = gm Rs, each
# half's admittance from the tail is gm / (1 + DF'), so Rs 1 % high cuts
# that half's by r = 0.01 DF' / (1 + 1.01 DF'), and the tail divides as
# (i_n - i_p) / i_t = r / 2. The half then also carries that much less
# DC current, and its gm falls by alpha times as much, alpha = d ln gm /
# d ln I, which cuts its admittance by another alpha split / (1 + DF'):
# the split is (r / 2) / (1 - alpha / (1 + DF')). alpha comes from the
# device's gm/Id through the EKV relation gm/Id = 2 / (n UT (1 +
# sqrt(1 + 4 IC))), with n = 1.3 (a square law would give 1/2).
proc hand_split {} {
    global root corner corner_name
    set report [file join $root build sizing report.txt]
    set df [report_value $report df $corner_name]
    set gm_id [report_value $report gm_id $corner_name]
    set ut [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
    set g [expr {$gm_id * 1.3 * $ut}]
    if {$g <= 0 || $g >= 1} {
        error "gm/Id of $gm_id /V lies outside the EKV range"
    }
    set s [expr {2 / $g - 1}]
    set ic [expr {($s ** 2 - 1) / 4}]
    set alpha [expr {1 - 2 * $ic / $s / ($s + 1)}]
    set r [expr {0.01 * $df / (1 + 1.01 * $df)}]
    expr {$r / 2 / (1 - $alpha / (1 + $df))}
}

test hand-alpha {alpha of the EKV relation: 1 in weak inversion, near 1/2 in strong} -body {
    list [expr {abs([alpha_of 0.999] - 1) < 0.01}] [expr {abs([alpha_of 0.01] - 0.5) < 0.01}]
} -setup {
    proc alpha_of {g} {
        set s [expr {2 / $g - 1}]
        set ic [expr {($s ** 2 - 1) / 4}]
        expr {1 - 2 * $ic / $s / ($s + 1)}
    }
} -result {1 1}

# Two copies, leg a and leg b high, cancel the drawn layout's own
# asymmetry: half their difference is the part that the 1 % gives.
test hand-split "psrr at $corner_name, one leg 1 % high: the ripple current by hand within 1 dB" -body {
    set runs [psrr_runs]
    set a [dict get $runs high_a]
    set b [dict get $runs high_b]
    set tail [expr {hypot([dict get $a tre], [dict get $a tim])}]
    set part [expr {hypot([dict get $a dre] - [dict get $b dre], [dict get $a dim] - [dict get $b dim]) / 2}]
    near_db "ripple current" [expr {20 * log10($part)}] [expr {20 * log10($tail * [hand_split])}] 1.0
} -result ok

test hand-psrr "psrr_db of the copy with leg a 1 % high against the drawn stage's ripple current and the hand split, within 1 dB" -body {
    set runs [psrr_runs]
    set drawn [dict get $runs drawn]
    set a [dict get $runs high_a]
    # leg a high takes a share of the tail current smaller by the split
    set hand_re [expr {[dict get $drawn dre] - [hand_split] * [dict get $a tre]}]
    set hand_im [expr {[dict get $drawn dim] - [hand_split] * [dict get $a tim]}]
    set hand [expr {20 * log10([dict get $a gm_ms] * 1e-3 / hypot($hand_re, $hand_im))}]
    near_db psrr_db [dict get $a psrr_db] $hand 1.0
} -result ok

test psrr-is-the-formula {psrr_db is 20 log10(|Gm| 1 V / |iop - ion|) of the run's own figures} -body {
    set drawn [dict get [psrr_runs] drawn]
    near_db psrr_db [dict get $drawn psrr_db] \
        [expr {20 * log10([dict get $drawn gm_ms] * 1e-3 / hypot([dict get $drawn dre], [dict get $drawn dim]))}] 0.01
} -result ok

# ---------------------------------------------------------------------------
# Tail share of the schematic by hand
# ---------------------------------------------------------------------------

# The bench on the schematic with the tail's operating point and the
# ripple that reaches its gate. By hand the tail ripple current per volt
# is gds + gm (1 - k), k the part of the ripple on VDD that the filter
# passes to the gate. k is read from the same run, not worked from the
# capacitances, because those that the models report at vbt do not
# account for its whole fall below 1.
proc schematic_tail {} {
    global root corner
    set body [deck_body psrr]
    set end [lsearch -exact $body .endc]
    set device @m.xdut.xxt.msky130_fd_pr__pfet_01v8
    set extra [list "print $device\[gm\] $device\[gds\]" \
        "let kre = real(v(xdut.vbt) / v(vdd))" "let kim = imag(v(xdut.vbt) / v(vdd))" "print kre kim"]
    set run [spice schematic_tail [join [concat [list "* psrr bench, schematic, tests/psrr.test"] \
        [corner_lines $corner [file join $root build netlist gm_stage.spice]] \
        [lrange $body 0 $end-1] $extra [lrange $body $end end]] \n]]
    set handle [open [file join $run run.log]]
    set text [read $handle]
    close $handle
    set figures [logged $run]
    foreach key {gm gds} {
        if {![regexp -line "^$device\\\[$key\\\] = (\\S+)\$" $text -> value]} {
            error "the schematic run printed no $key of xt"
        }
        dict set figures $key $value
    }
    foreach key {gm_ms tail_ratio kre kim} {
        if {![dict exists $figures $key]} {
            error "the schematic run printed no $key"
        }
    }
    return $figures
}

test tail-share-hand "tail share at $corner_name on the schematic: the tail's gds and gm through the filter's divider, within 1 dB" -body {
    set run [schematic_tail]
    set gm [dict get $run gm]
    set real [expr {[dict get $run gds] + $gm * (1 - [dict get $run kre])}]
    set imaginary [expr {-$gm * [dict get $run kim]}]
    set hand [expr {hypot($real, $imaginary) / ([dict get $run gm_ms] * 1e-3)}]
    list [near_db tail_share [expr {20 * log10([dict get $run tail_ratio])}] [expr {20 * log10($hand)}] 1.0] \
        [expr {[dict get $run kre] < 1}]
} -result {ok 1}

cleanupTests
