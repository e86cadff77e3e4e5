# ---------------------------------------------------------------------------
# sampler_bench.test      Sampler bench readers, deck and hand swing
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches sampler_post.tcl]
source [file join $root benches sampler_deck.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases sampler_bench]
set folder [file join $root build test sampler_bench]
file delete -force $folder
file mkdir $folder

set lsb [mimga::sizing::lsb 0.1 10]
set plates {v(outa_p) v(outa_n) v(outb_p) v(outb_n)}
set times [bench::sampler::read_times [file join $cases times_good.txt]]

# A table of the deck's columns from rows {t a_p a_n b_p b_n}, the mixer
# nodes at 0.2 V and the corner row given
proc synthetic {rows {corner 0}} {
    set table [dict create]
    foreach name {time v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(in_p) v(in_n) v(corner)} {
        dict set table $name {}
    }
    foreach row $rows {
        lassign $row t a_p a_n b_p b_n
        foreach name {time v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(in_p) v(in_n) v(corner)} \
                value [list $t $a_p $a_n $b_p $b_n 0.2 0.2 $corner] {
            dict lappend table $name $value
        }
    }
    return $table
}

# Branch A at 0.35/0.25 V after the full window, residue after the zero
# window of residue volts; B's plates carry the ramp
proc known_run {droop residue {b_top 0.3} {corner 0}} {
    synthetic [list \
        {0        0.2  0.2  0.2  0.2} \
        {30e-9    0.9  0.9  0.2  0.2} \
        {40e-9    0.2  0.2  0.25 0.25} \
        [list 60.5e-9 0.35 0.25 0.2 0.2] \
        [list 70e-9 0.35 0.25 $b_top 0.2] \
        [list 78.425e-9 [expr {0.35 - $droop}] 0.25 0.2 0.2] \
        [list 100.5e-9 [expr {0.2 + $residue}] 0.2 0.2 0.2] \
        [list 101e-9 0.2 0.2 0.2 0.2]] $corner
}

# ---------------------------------------------------------------------------
# Read times
# ---------------------------------------------------------------------------

test sampler-times {read times in order} -body {
    dict get $times t_hold
} -result 7.8425e-08

foreach {name file message} {
    missing  times_none.txt     {*times_none.txt: missing}
    no-hold  times_no_hold.txt  {*times_no_hold.txt: no t_hold}
    garbled  times_garbled.txt  {*line 3: not understood: t_hold = 7.8425e-08 ns}
    order    times_order.txt    {*t_hold is not after the time before it}
    twice    times_twice.txt    {*line 3: t_full given twice}
    unknown  times_unknown.txt  {*line 5: unknown time t_extra}
    zero     times_zero.txt     {*line 1: t_discard '0' is not a positive number}
} {
    test sampler-times-$name "read times fail: $name" -body {
        bench::sampler::read_times [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# ---------------------------------------------------------------------------
# Figures on tables with known answers
# ---------------------------------------------------------------------------

test sampler-figures-known {swing, droop, residue and ramp by hand} -body {
    set figures [bench::sampler::figures [known_run 0.0001 0.0002] table $times 0 $lsb]
    list [format %.4f [dict get $figures swing_mv]] [format %.4f [dict get $figures hold_droop_lsb]] \
        [format %.4f [dict get $figures residue_lsb]] [format %.3f [dict get $figures ramp_v]]
} -result {100.0000 0.2560 0.5120 0.350}

test sampler-figures-residue-limit {residue just inside and just past 0.5 LSB} -body {
    lmap lsbs {0.49 0.51} {
        set run [known_run 0 [expr {$lsbs * $lsb}]]
        format %.3f [dict get [bench::sampler::figures $run table $times 0 $lsb] residue_lsb]
    }
} -result {0.490 0.510}

test sampler-figures-droop-limit {hold droop just inside and just past 0.5 LSB, either sense} -body {
    lmap lsbs {0.49 0.51 -0.51} {
        set run [known_run [expr {$lsbs * $lsb}] 0]
        format %.3f [dict get [bench::sampler::figures $run table $times 0 $lsb] hold_droop_lsb]
    }
} -result {0.490 0.510 0.510}

test sampler-figures-negative-residue {a residue of either sign reads as its size} -body {
    set run [known_run 0 [expr {-0.3 * $lsb}]]
    format %.3f [dict get [bench::sampler::figures $run table $times 0 $lsb] residue_lsb]
} -result 0.300

test sampler-figures-ramp-orders {the highest plate, on A or on B} -body {
    list [dict get [bench::sampler::figures [known_run 0 0 0.3] table $times 0 $lsb] ramp_v] \
        [dict get [bench::sampler::figures [known_run 0 0 0.45] table $times 0 $lsb] ramp_v]
} -result {0.35 0.45}

test sampler-figures-discard {levels before the discarded windows do not count} -body {
    # known_run holds 0.9 V on A at 30 ns, inside the discarded windows
    dict get [bench::sampler::figures [known_run 0 0] table $times 0 $lsb] ramp_v
} -result 0.35

test sampler-figures-corner {a deck that drove another corner's row fails} -body {
    bench::sampler::figures [known_run 0 0 0.3 2] table $times 0 $lsb
} -returnCodes error -result {table: the deck drove corner row 2, not row 0 of this corner}

test sampler-figures-short {a run that ends before a read fails} -body {
    set short [dict replace $times t_residue 2e-7]
    bench::sampler::figures [known_run 0 0] table $short 0 $lsb
} -returnCodes error -match glob -result {table: the run ends at * s, before the read at 2e-7 s}

test sampler-figures-no-corner {a table without the corner column fails} -body {
    set path [file join $cases table_no_corner.txt]
    bench::sampler::figures [bench::read_table $path] $path $times 0 $lsb
} -returnCodes error -match glob -result {*table_no_corner.txt: no column v(corner)}

test sampler-figures-garbled {a table with a value that is no number fails} -body {
    bench::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*table_nan.txt line 3: 'nan' is not a number}

test sampler-corner-index {corners in the specification's order} -body {
    list [bench::sampler::corner_index $root tt] [bench::sampler::corner_index $root ff_cold]
} -result {0 4}

test sampler-corner-unknown {a corner not in the specification fails} -body {
    bench::sampler::corner_index $root nokit_corner
} -returnCodes error -result {no corner 'nokit_corner' in the specification}

# ---------------------------------------------------------------------------
# Deck stimulus
# ---------------------------------------------------------------------------

set table [mimga::clocks::table -periods 3]

test sampler-timeline {read times of the default clock table} -body {
    set line [mimga::sampler_bench::timeline $table]
    lmap key {discard signal full hold residue stop} {format %.4f [expr {[dict get $line $key] * 1e9}]}
} -result {40.0000 60.0000 60.5000 78.4250 100.5000 100.5100}

test sampler-timeline-short {a table of too few windows fails} -body {
    mimga::sampler_bench::timeline [mimga::clocks::table -periods 1]
} -returnCodes error -result {sampler bench: the clock table has 1 of the 3 windows of branch A that the bench reads}

test sampler-square {the square wave starts on lo_n and flips at every hand-over} -body {
    set points [mimga::sampler_bench::square $table]
    set handovers [dict get [mimga::clocks::windows $table] handovers]
    list [lrange $points 0 5] [expr {([llength $points] - 2) / 4 == [llength $handovers]}] \
        [lindex $handovers 0]
} -result {{0 -1 745.000p -1 755.000p 1} 1 {7.5e-10 lo_p}}

test sampler-square-50 {at a 50 MHz LO the flips follow its hand-overs} -body {
    set points [mimga::sampler_bench::square [mimga::clocks::table -f_lo 50e6 -periods 3]]
    lrange $points 2 9
} -result {745.000p -1 755.000p 1 10745.000p 1 10755.000p -1}

test sampler-condition-unknown {an unknown cap corner fails} -body {
    mimga::sampler_bench::condition {temp 27 cap medium}
} -returnCodes error -result {sampler bench: unknown cap corner 'medium'}

test sampler-options {an unknown option or a lone name fails} -body {
    list [catch {mimga::sampler_bench::options {-f_lo}} first] $first \
        [catch {mimga::sampler_bench::options {-lo 50e6}} second] $second
} -result {1 {sampler bench: options are not name-value pairs: -f_lo} 1 {sampler bench: unknown option '-lo'}}

# The deck's own selection lines run at every corner of the specification
# pick that corner's row and drive
test sampler-selection-corners {the deck picks the row of each corner} -body {
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set corners [mimga::sizing::spec_corners $spec]
    set rows [mimga::sampler_bench::rows $root]
    set lines [mimga::sampler_bench::selection $rows [mimga::sampler_bench::nominal_mim]]
    set decks {}
    dict for {name corner} $corners {
        lappend decks [list select_$name [join [concat [list "* selection at $name"] \
            [mimga::sizing::model_lines $corner] [list ".temp [dict get $corner temp]"] $lines \
            [list "bindex index 0 v = {corner_index}" "bdrive drive 0 v = {i_dc * 1e6}" "rload index 0 1k" \
                "rload2 drive 0 1k" .control op "print v(index) v(drive)" .endc .end]] \n]]
    }
    set found {}
    foreach run [spice_all $decks] row $rows {
        set printed [logged $run]
        lappend found [expr {round([dict get $printed v(index)])}] \
            [expr {abs([dict get $printed v(drive)] - 1e6 * [dict get $row i_dc]) < 1e-3}]
    }
    set found
} -result {0 1 1 1 2 1 3 1 4 1}

# ---------------------------------------------------------------------------
# Swing on the extracted mixer and sampler
# ---------------------------------------------------------------------------

# A run of a built sampler deck at tt with the extracted cells, its
# signal sense reversed when sign is -1
proc sampler_run {name deck {sign 1} {cells ""}} {
    global root
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set corner [dict get [mimga::sizing::spec_corners $spec] tt]
    set path [file join $root build decks $deck.spice]
    if {![file readable $path]} {
        error "no $path: run make decks"
    }
    set handle [open $path]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set index [lsearch -exact $body ".param signal_sign = 1"]
    if {$index < 0} {
        error "$path holds no signal_sign line"
    }
    lset body $index ".param signal_sign = $sign"
    set netlists $cells
    if {$cells eq ""} {
        foreach cell {mixer sampler} {
            set netlist [file join $root build extracted $cell.spice]
            if {![file readable $netlist]} {
                error "no $netlist: run make $netlist"
            }
            lappend netlists ".include $netlist"
        }
    }
    list $name [join [concat [list "* $name"] [mimga::sizing::model_lines $corner] \
        [list ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] $netlists $body] \n]
}

proc swing_of {run} {
    global lsb
    set times [bench::sampler::read_times [file join $run sampler_times.txt]]
    set path [file join $run sampler.txt]
    dict get [bench::sampler::figures [bench::read_table $path] $path $times 0 $lsb] swing_mv
}

# Id T/Cs (tau/T)(1 - e^(-T/tau)) + Id R_rst e^(-T/tau) at tt, in mV, with
# tau = Cs/(4 f_LO C_out), C_out the source capacitor and the extracted
# mixer input, Cs the least extracted plate and R_rst of the report
proc hand_swing {f_lo {series 0}} {
    global root
    set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
    set report [file join $root build sizing path_report.txt]
    set tt [dict get $sized corners tt]
    set id [expr {2 * [dict get $tt i_fs]}]
    set t [dict get $sized timing t]
    set cs [expr {[report_value $report cs tt] * 1e-12}]
    set c_out [expr {[dict get $tt c_gm] + [report_value $report c_mix tt] * 1e-15}]
    set r_rst [report_value $report r_rst tt]
    set tau [expr {$cs / (4 * $f_lo * $c_out)}]
    set x [expr {$t / $tau}]
    expr {1e3 * ($id * $t / $cs * (1 - exp(-$x)) / $x * (1 - $series * $cs / $tau)
        + $id * $r_rst * exp(-$x))}
}

# The path with ideal switches of the report's Ron and R_rst at tt, the
# extracted mixer input and the least extracted plate as ideal capacitors
proc ideal_cells {} {
    global root
    set report [file join $root build sizing path_report.txt]
    set ron [report_value $report ron tt]
    set lines [list \
        [format ".model switch_on sw vt=0.9 vh=0.01 ron=%g roff=1e12" $ron] \
        [format ".model switch_reset sw vt=0.9 vh=0.01 ron=%g roff=1e12" [report_value $report r_rst tt]] \
        ".subckt mixer VDD VSS vcm in_p in_n lo_p lo_n out_p out_n" \
        "s1 in_p out_p lo_p 0 switch_on" "s2 in_p out_n lo_n 0 switch_on" \
        "s3 in_n out_n lo_p 0 switch_on" "s4 in_n out_p lo_n 0 switch_on" \
        [format "c1 in_p 0 %gf" [report_value $report c_mix tt]] \
        [format "c2 in_n 0 %gf" [report_value $report c_mix tt]] ".ends" \
        ".subckt sampler VDD VSS vcm in_p in_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n"]
    set index 0
    foreach {plate input phase branch} {outa_p in_p phi_a rst_a outa_n in_n phi_a rst_a
            outb_p in_p phi_b rst_b outb_n in_n phi_b rst_b} {
        incr index
        lappend lines "sphi$index $input $plate $phase 0 switch_on" \
            "sreset$index $plate vcm $branch 0 switch_reset" \
            [format "cplate$index $plate 0 %gp" [report_value $report cs tt]]
    }
    lappend lines ".ends"
    list "$ron" $lines
}

lassign [ideal_cells] ron ideal
set swing_runs [spice_all [list [sampler_run lo500 sampler] [sampler_run lo50 sampler_lo50] \
    [sampler_run reversed sampler -1] [sampler_run ideal500 sampler 1 $ideal] \
    [sampler_run ideal50 sampler_lo50 1 $ideal]]]
lassign [lmap run $swing_runs {swing_of $run}] swing_500 swing_50 swing_reversed ideal_500 ideal_50
set series [expr {2 * $ron}]
foreach {label extracted ideal f_lo} [list 500 $swing_500 $ideal_500 500e6 50 $swing_50 $ideal_50 50e6] {
    puts [format "swing at tt, %s MHz: extracted %.3f mV, ideal switches %.3f mV, hand %.3f mV,\
        hand with the series switches %.3f mV" $label $extracted $ideal [hand_swing $f_lo] \
        [hand_swing $f_lo $series]]
}
puts [format "swing at tt, 500 MHz, signal reversed: %.3f mV" $swing_reversed]

test sampler-swing-500 {swing at tt and a 500 MHz LO against the hand figure within 2 %} -body {
    listed_miss sampler_swing_500 [near "swing at 500 MHz" $swing_500 [hand_swing 500e6] 0.02]
} -result ok

test sampler-swing-50 {swing at tt and a 50 MHz LO against the hand figure within 2 %} -body {
    listed_miss sampler_swing_50 [near "swing at 50 MHz" $swing_50 [hand_swing 50e6] 0.02]
} -result ok

# Each LO hand-over also moves the drop of the signal current across the
# mixer and phi switches from one plate to the other, which the hand
# figure above leaves out: a loss of 4 f_LO C_out R of the signal, with R
# the two switches in series. With ideal switches the figure that holds it
# must agree.
test sampler-swing-ideal {ideal switches against the hand figure with the series switches, within 3 %} -body {
    list [near "ideal swing at 500 MHz" $ideal_500 [hand_swing 500e6 $series] 0.03] \
        [near "ideal swing at 50 MHz" $ideal_50 [hand_swing 50e6 $series] 0.03]
} -result {ok ok}

test sampler-swing-reversed {the reversed signal current reverses the swing} -body {
    list [expr {$swing_reversed < 0}] [near "reversed swing" [expr {-$swing_reversed}] $swing_500 0.02]
} -result {1 ok}

cleanupTests
