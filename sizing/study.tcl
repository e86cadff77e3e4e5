# ---------------------------------------------------------------------------
# study.tcl      Form L against form C at the sized point
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sizing.tcl]
source [file join $here iip3.tcl]

# One form at one corner: the sizing bench and three two-tone runs
proc mimga::sizing::study_point {folder corner design form vout_cm} {
    set stage [mimga::sizing::stage_run $folder $corner $design $form $vout_cm]
    set v_gate [dict get $stage v_gate]
    set v_out [dict get $stage v_out]
    set low [mimga::sizing::iip3_run $folder $corner $design $form $v_gate $v_out 100e6 -10]
    set high [mimga::sizing::iip3_run $folder $corner $design $form $v_gate $v_out 100e6 -4]
    set fast [mimga::sizing::iip3_run $folder $corner $design $form $v_gate $v_out 400e6 -10]
    set margin 1e9
    foreach device [mimga::sizing::stage_devices] {
        set margin [expr {min($margin, [dict get $stage margin_$device])}]
    }
    set gm [expr {[dict get $stage gm_ms] * 1e-3}]
    dict create \
        gm_ms       [dict get $stage gm_ms] \
        in_pa       [dict get $stage in_pa] \
        iip3_100    [dict get $low iip3_dbm] \
        im3_slope   [expr {20 * log10([dict get $high im3] / [dict get $low im3]) / 6.0}] \
        iip3_400    [dict get $fast iip3_dbm] \
        bw_mhz      [dict get $stage bw_mhz] \
        idd_ma      [dict get $stage idd_ma] \
        v_gate      $v_gate \
        margin      $margin \
        v_out       $v_out \
        ripple      [expr {[dict get $stage tail_ripple] / $gm}]
}

# study.tcl FORM CORNER writes one result; study.tcl table prints them all
proc mimga::sizing::study_main {argv} {
    global here
    set root [file dirname $here]
    set folder [file join $root build sizing study]
    source [file join $root build sizing params.tcl]
    set design [dict get $mimga::sized design]
    set vout_cm [dict get $mimga::sized vout_cm]
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set corners [mimga::sizing::spec_corners $spec]

    if {[lindex $argv 0] eq "table"} {
        set forms {L C}
        foreach form $forms {
            puts "Form $form"
            set keys {gm_ms in_pa iip3_100 im3_slope iip3_400 bw_mhz idd_ma v_gate margin v_out ripple}
            puts [format "  %-10s%s" figure [join [lmap key $keys {format %10s $key}] ""]]
            foreach name [dict keys $corners] {
                set path [file join $folder $form $name result.tcl]
                if {![file readable $path]} {
                    error "study: no result for form $form at $name"
                }
                set handle [open $path]
                set result [read $handle]
                close $handle
                puts [format "  %-10s%s" $name [join [lmap key $keys {format %10.4g [dict get $result $key]}] ""]]
            }
        }
        return
    }
    lassign $argv form name
    if {$form ni {L C} || ![dict exists $corners $name]} {
        error "usage: study.tcl L|C CORNER, or study.tcl table"
    }
    set run [file join $folder $form $name]
    set result [mimga::sizing::study_point $run [dict get $corners $name] $design $form $vout_cm]
    set handle [open [file join $run result.tcl] w]
    puts $handle $result
    close $handle
}

if {[catch {mimga::sizing::study_main $argv} message]} {
    puts stderr "study: $message"
    exit 1
}
