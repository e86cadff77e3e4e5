# ---------------------------------------------------------------------------
# iip3.tcl      Two-tone IIP3 of the sized stage for the form study
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {}

# Two tones at centre -+ 1 MHz, read over 1 us after 0.2 us of settling,
# so that both tones and the lower third-order product complete whole
# periods. Each is read by a single-frequency DFT, because ngspice's fft pads
# to a power of two and smears the bins. Gates are driven at their bias
# level, outputs held at their own DC level.
proc mimga::sizing::iip3_bench {design form v_gate v_out centre p_dbm} {
    set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($p_dbm / 10.0))}]
    set half [expr {$amplitude / 2.0}]
    set f1 [expr {$centre - 1e6}]
    set f2 [expr {$centre + 1e6}]
    set lines [list [mimga::sizing::stage_netlist $design $form]]
    lappend lines "vdd VDD 0 {vdd}" "vss VSS 0 0"
    lappend lines "xdut VDD VSS inp inn outp outn gm_core"
    lappend lines "va1 inp pa sin($v_gate $half $f1)" "va2 pa 0 sin(0 $half $f2)"
    lappend lines "vb1 inn pb sin($v_gate -$half $f1)" "vb2 pb 0 sin(0 -$half $f2)"
    lappend lines "vpp outp cm 0" "vpn outn cm 0" "vcm cm 0 $v_out"
    lappend lines ".nodeset v(xdut.vbp)=[dict get $design vbp_guess] v(xdut.vbt)=[dict get $design vbp_guess]"
    lappend lines ".options reltol=1e-6 abstol=1e-15 method=trap"
    set bin [expr {int(round($centre / 1e6))}]
    set f3 [expr {2 * $f1 - $f2}]
    lappend lines ".control" \
        "tran 10p 1.2u 0.2u 10p" \
        "let diff = i(vpp) - i(vpn)" \
        "linearize diff" \
        "let tone = 2 * sqrt(mean(diff * cos(2 * pi * $f1 * time)) ^ 2 + mean(diff * sin(2 * pi * $f1 * time)) ^ 2)" \
        "let im3 = 2 * sqrt(mean(diff * cos(2 * pi * $f3 * time)) ^ 2 + mean(diff * sin(2 * pi * $f3 * time)) ^ 2)" \
        "print tone im3" ".endc"
    join $lines \n
}

proc mimga::sizing::iip3_run {folder corner design form v_gate v_out centre p_dbm} {
    set name iip3_${form}_[expr {int($centre / 1e6)}]_[string map {- m . p} $p_dbm]
    set figures [mimga::sizing::spice_run $folder $name $corner \
        [mimga::sizing::iip3_bench $design $form $v_gate $v_out $centre $p_dbm]]
    foreach key {tone im3} {
        if {![dict exists $figures $key] || [dict get $figures $key] <= 0} {
            error "iip3: $name printed no $key"
        }
    }
    set tone [dict get $figures tone]
    set im3 [dict get $figures im3]
    dict create tone $tone im3 $im3 \
        iip3_dbm [expr {$p_dbm + 10 * log10($tone / $im3)}]
}
