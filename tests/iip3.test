# ---------------------------------------------------------------------------
# iip3.test      Tone reader, intercept and the static check of the iip3 bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing spec.tcl]
source [file join $root sizing kit.tcl]
source [file join $root benches iip3_post.tcl]
source [file join $root tests spice.tcl]

set folder [file join $root build test iip3]
file delete -force $folder
file mkdir $folder

# ---------------------------------------------------------------------------
# The bench's own code
# ---------------------------------------------------------------------------

# The lines of the iip3 deck's code block: parameters, options and control
proc bench_code {} {
    set lines [deck_body iip3]
    set first [lsearch -exact $lines "**** begin user architecture code"]
    set last [lsearch -exact $lines "**** end user architecture code"]
    if {$first < 0 || $last < $first} {
        error "build/decks/iip3.spice holds no code block"
    }
    lrange $lines $first+1 $last-1
}

# The lines of the iip3 deck ahead of its code block: the stage, sources
# and probes
proc bench_circuit {} {
    set lines [deck_body iip3]
    lrange $lines 0 [lsearch -exact $lines "**** begin user architecture code"]
}

# The code block with each pattern's one line replaced
proc code_with {args} {
    set code [bench_code]
    foreach {pattern replacement} $args {
        set found [lsearch -all -glob $code $pattern]
        if {[llength $found] != 1} {
            error "the iip3 code block holds [llength $found] lines like '$pattern', not 1"
        }
        lset code [lindex $found 0] $replacement
    }
    return $code
}

# The deck's input sources and output probes around a network that drives
# outp and outn from sp - sn, the differential input
proc known_deck {name network code} {
    set lines [list "* $name: known tones, tests/iip3.test" \
        "Vp1 sp sp2 sin(0 {tone/2} {f1})" "Vp2 sp2 0 sin(0 {tone/2} {f2})" \
        "Vn1 sn sn2 sin(0 {-tone/2} {f1})" "Vn2 sn2 0 sin(0 {-tone/2} {f2})" \
        "Vcm cm 0 0" "Vpp outp cm 0" "Vpn outn cm 0"]
    join [concat $lines $network $code .end] \n
}

# A current of expr pushed into outp and drawn from outn: iop - ion is
# twice the expression
proc push {expression} {
    list "Bp cm outp I = 0.5 * ($expression)" "Bn outn cm I = 0.5 * ($expression)"
}

# ---------------------------------------------------------------------------
# A cubic with a known intercept
# ---------------------------------------------------------------------------

# iop - ion = g1 v + g3 v^3 of v = v(sp) - v(sn), whose intercept is
# A^2 = 4/3 g1/|g3|, set at 15 dBm
set g1 0.5e-3
set cubic_dbm 15.0
set g3 [expr {-4.0 / 3.0 * $g1 / [bench::iip3::amplitude $cubic_dbm] ** 2}]

proc cubic_network {} {
    global g1 g3
    push [format "%.6e * v(sp, sn) + %.6e * v(sp, sn) ^ 3" $g1 $g3]
}

# The figures of the cubic at a level by hand: each tone of differential
# amplitude A gives g1 A + 9/4 g3 A^3 at each tone and 3/4 |g3| A^3 at
# each third-order product
proc cubic_figures {level} {
    global g1 g3
    set a [bench::iip3::amplitude $level]
    list [expr {abs($g1 * $a + 9.0 / 4.0 * $g3 * $a ** 3)}] [expr {0.75 * abs($g3) * $a ** 3}]
}

proc cubic_run {} {
    global folder
    set run [file join $folder cubic]
    if {![file exists [file join $run tone_high.txt]]} {
        spice cubic [known_deck cubic [cubic_network] [bench_code]]
    }
    return $run
}

proc post {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root benches iip3_post.tcl] {*}$args} output]
    list $status [lindex [regexp -line -inline {^iip3_post: .*$} $output] 0]
}

proc post_figures {run} {
    global root
    figures [split [exec [info nameofexecutable] [file join $root benches iip3_post.tcl] $run] \n]
}

test cubic-intercept {a cubic's intercept by hand at the low level, within 0.2 dB} -body {
    set settings [bench::iip3::read_settings [file join [cubic_run] tones.txt] {p_low}]
    set p_low [dict get $settings p_low]
    lassign [cubic_figures $p_low] fundamental product
    near_db iip3_dbm [dict get [post_figures [cubic_run]] iip3_dbm] \
        [bench::iip3::intercept $p_low $fundamental $product] 0.2
} -result ok

test cubic-textbook {a cubic's intercept lies within 0.2 dB of sqrt(4/3 g1/|g3|)} -body {
    near_db iip3_dbm [dict get [post_figures [cubic_run]] iip3_dbm] $cubic_dbm 0.2
} -result ok

test cubic-slope {a cubic's products rise 3 dB per dB within 0.01} -body {
    near_db im3_slope [dict get [post_figures [cubic_run]] im3_slope] 3.0 0.01
} -result ok

test cubic-amplitudes {the tones and products of the cubic's low level by hand, within 0.2 dB} -body {
    set settings [bench::iip3::read_settings [file join [cubic_run] tones.txt] {f1 f2 p_low}]
    lassign [bench::columns [bench::read_table [file join [cubic_run] tone_low.txt]] tone_low.txt \
        time idiff] times values
    lassign [cubic_figures [dict get $settings p_low]] fundamental product
    set read [bench::iip3::tones $times $values \
        [bench::iip3::sides [dict get $settings f1] [dict get $settings f2]]]
    set result {}
    foreach value $read expected [list $fundamental $product $fundamental $product] {
        lappend result [near_db amplitude [expr {20 * log10($value)}] [expr {20 * log10($expected)}] 0.2]
    }
    return $result
} -result {ok ok ok ok}

test cubic-swapped {the tones swapped in the deck give the same figures within 0.01 dB} -body {
    set run [spice swapped [known_deck swapped [cubic_network] \
        [code_with {.param f1=99e6 f2=101e6 *} ".param f1=101e6 f2=99e6 p_low=-16 p_high=-10 p_in=p_low"]]]
    set swapped [post_figures $run]
    set straight [post_figures [cubic_run]]
    list [near_db iip3_dbm [dict get $swapped iip3_dbm] [dict get $straight iip3_dbm] 0.01] \
        [near_db im3_slope [dict get $swapped im3_slope] [dict get $straight im3_slope] 0.01]
} -result {ok ok}

# ---------------------------------------------------------------------------
# Unequal sides, in both orders
# ---------------------------------------------------------------------------

# Tones of 20 uA at the low level rising 1 dB/dB; products of lower and
# upper nA at the low level rising at their own slopes
proc sides_network {lower lower_slope upper upper_slope} {
    set s "(tone / sqrt(2 * 50 * 1e-3 * pow(10, p_low / 10)))"
    set pi [expr {acos(-1)}]
    push [format "20e-6 * $s * (sin(%.10g * time) + sin(%.10g * time)) +\
        %.6e * pow($s, %.6g) * sin(%.10g * time) + %.6e * pow($s, %.6g) * sin(%.10g * time)" \
        [expr {2 * $pi * 99e6}] [expr {2 * $pi * 101e6}] \
        [expr {$lower * 1e-9}] $lower_slope [expr {2 * $pi * 97e6}] \
        [expr {$upper * 1e-9}] $upper_slope [expr {2 * $pi * 103e6}]]
}

proc sides_figures {name args} {
    post_figures [spice $name [known_deck $name [sides_network {*}$args] [bench_code]]]
}

# intercept at -16 dBm of 20 uA against a product in nA
proc sides_intercept {product} {
    expr {-16 + 10 * log10(20e-6 / ($product * 1e-9))}
}

test sides-lower-worse {a larger lower product gives the lower side's intercept; the slope further from 3} -body {
    set result [sides_figures lower_worse 40 3.0 10 3.3]
    list [near_db iip3_dbm [dict get $result iip3_dbm] [sides_intercept 40] 0.01] \
        [near_db im3_slope [dict get $result im3_slope] 3.3 0.01]
} -result {ok ok}

test sides-upper-worse {a larger upper product gives the upper side's intercept; the slope further from 3} -body {
    set result [sides_figures upper_worse 10 2.8 40 3.0]
    list [near_db iip3_dbm [dict get $result iip3_dbm] [sides_intercept 40] 0.01] \
        [near_db im3_slope [dict get $result im3_slope] 2.8 0.01]
} -result {ok ok}

# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

# A copy of the cubic's run folder with one file replaced by text, or
# deleted when text is empty
proc spoiled {name file text} {
    global folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    foreach path [glob -directory [cubic_run] *.txt] {
        file copy $path $run
    }
    file delete [file join $run $file]
    if {$text ne ""} {
        set handle [open [file join $run $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $run
}

proc file_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test output-missing-table {a run without tone_high.txt fails, naming it} -body {
    post [spoiled no_high tone_high.txt ""]
} -match glob -result {1 {iip3_post: */no_high/tone_high.txt: missing}}

test output-missing-tones {a run without tones.txt fails, naming it} -body {
    post [spoiled no_tones tones.txt ""]
} -match glob -result {1 {iip3_post: */no_tones/tones.txt: missing}}

test output-garbled-table {a garbled table fails, naming its line} -body {
    set lines [split [file_text [file join [cubic_run] tone_low.txt]] \n]
    lset lines 4 " 2.04e-07 1.2x-05 "
    post [spoiled garbled tone_low.txt [join $lines \n]]
} -match glob -result {1 {iip3_post: */garbled/tone_low.txt line 5: '1.2x-05' is not a number}}

test output-garbled-tones {a garbled level fails, naming its line} -body {
    post [spoiled garbled_tones tones.txt "f1 = 9.9e+07\nf2 = 1.01e+08\np_low = -16\np_high = six\n"]
} -match glob -result {1 {iip3_post: */garbled_tones/tones.txt line 4: not understood: 'p_high = six'}}

test output-no-level {tones.txt without p_high fails} -body {
    post [spoiled no_level tones.txt "f1 = 9.9e+07\nf2 = 1.01e+08\np_low = -16\n"]
} -match glob -result {1 {iip3_post: */no_level/tones.txt: no p_high}}

test output-levels-reversed {p_high at or below p_low fails} -body {
    post [spoiled reversed tones.txt "f1 = 9.9e+07\nf2 = 1.01e+08\np_low = -10\np_high = -10\n"]
} -match glob -result {1 {iip3_post: */reversed: p_high -10 dBm is not above p_low -10 dBm}}

test output-short-window {a table one row short of the window fails: the tones no longer fit it} -body {
    set lines [split [string trimright [file_text [file join [cubic_run] tone_low.txt]]] \n]
    post [spoiled short tone_low.txt [join [lrange $lines 0 end-1] \n]]
} -match glob -result {1 {iip3_post: */short: 9.9e+07 Hz does not fit the window of * s a whole number of times}}

test output-off-grid {a row off the time grid fails} -body {
    set lines [split [file_text [file join [cubic_run] tone_high.txt]] \n]
    lset lines 100 " 2.0001e-07 1.0e-05 "
    post [spoiled off_grid tone_high.txt [join $lines \n]]
} -match glob -result {1 {iip3_post: */off_grid: time 2.0001e-07 s is off the grid of * s steps from * s}}

test output-no-product {a product of zero has no intercept} -body {
    bench::iip3::intercept -16 1e-5 0.0
} -returnCodes error -result {a tone of 1e-5 and a product of 0.0 have no intercept}

test output-one-tone {equal tones fail} -body {
    bench::iip3::sides 99e6 99e6
} -returnCodes error -result {tones 99e6 and 99e6 Hz are not two positive frequencies}

# ---------------------------------------------------------------------------
# The extracted stage at tt: tones at 10 MHz against the static curve
# ---------------------------------------------------------------------------

set corner [dict get [mimga::sizing::spec_corners [mimga::sizing::read_toml \
    [file join $root signoff mimga.limits.toml]]] tt]

# The bench with its tones at 9.9 and 10.1 MHz and its times ten times
# longer, so that 10 us hold one period of the 0.1 MHz grid of the tones
# and products. The step is the bench's own, ten times longer too, which
# keeps its points a period of the tones and its reltol. The two levels
# run at once, each in a copy of the deck, and the high one's table joins
# the low one's folder.
proc slow_tones {} {
    global folder corner
    set run [file join $folder tones_10mhz_low]
    if {[file exists [file join $run tone_high.txt]]} {
        return $run
    }
    set code [code_with {.param f1=99e6 f2=101e6 *} ".param f1=9.9e6 f2=10.1e6 p_low=-16 p_high=-10 p_in=p_low"]
    set trans [lsearch -all -regexp $code {^tran [0-9]+p 1\.05u 50n [0-9]+p$}]
    set steps [lsort -unique [lmap index $trans {lindex $code $index 1}]]
    if {[llength $trans] != 2 || [llength $steps] != 1 || [lindex [lindex $code [lindex $trans 0]] 4] ne $steps} {
        error "the iip3 code block does not hold two transients of one step"
    }
    set slow "[expr {10 * [string trimright $steps p]}]p"
    foreach index $trans {
        lset code $index "tran $slow 10.5u 0.5u $slow"
    }
    set first [lsearch -glob $code {alterparam p_in = *p_low}]
    set second [lsearch -glob $code {alterparam p_in = *p_high}]
    set end [lsearch -exact $code .endc]
    if {$first < 0 || $second < $first || $end < $second || [lindex $trans 0] < $first
            || [lindex $trans 1] < $second} {
        error "the iip3 code block does not hold the two levels' transients as expected"
    }
    set head [lrange $code 0 $first-1]
    set tail [lrange $code $end end]
    set header [concat [list "* iip3 bench at 10 MHz, tests/iip3.test"] [corner_lines $corner [stage_netlist]]]
    set circuit [bench_circuit]
    lassign [spice_all [list \
        [list tones_10mhz_low [join [concat $header $circuit $head [lrange $code $first $second-1] $tail .end] \n]] \
        [list tones_10mhz_high [join [concat $header $circuit $head [lrange $code $second $end-1] $tail .end] \n]]]] \
        low high
    file copy -force [file join $high tone_high.txt] $low
    return $low
}

# The bias of the inputs in the bench: its operating point
proc input_bias {} {
    global corner
    set circuit [bench_circuit]
    set lines [concat [list "* iip3 bench operating point, tests/iip3.test"] \
        [corner_lines $corner [stage_netlist]] $circuit \
        [list ".param tone=0 f1=99e6 f2=101e6" .control op "let vb = v(inp)" "let vbn = v(inn)" \
            "print vb vbn" .endc .end]]
    set figures [logged [spice input_bias [join $lines \n]]]
    foreach key {vb vbn} {
        if {![dict exists $figures $key]} {
            error "the operating point printed no $key"
        }
    }
    return $figures
}

# The bench's source of the output level
proc output_level {} {
    set found [lsearch -all -inline -glob [deck_body iip3] {Vcm cm 0 *}]
    if {[llength $found] != 1} {
        error "build/decks/iip3.spice holds [llength $found] sources Vcm from cm to 0, not 1"
    }
    lindex $found 0
}

# iop - ion over a DC sweep of the differential input about the inputs'
# own bias, as {volts currents}
proc static_curve {span step} {
    global corner
    set bias [input_bias]
    set lines [concat [list "* static transfer curve, tests/iip3.test"] \
        [corner_lines $corner [stage_netlist]] [list \
        "xdut VDD VSS inp inn outp outn gm_stage" "Vdd VDD 0 {vdd}" "Vss VSS 0 0" \
        "Vbp bp 0 [dict get $bias vb]" "Vbn bn 0 [dict get $bias vbn]" "Vd d 0 0" \
        "Ep inp bp d 0 0.5" "En inn bn d 0 -0.5" \
        "Vpp outp cm 0" "Vpn outn cm 0" \
        [output_level] \
        .control "set wr_singlescale" "set wr_vecnames" "dc vd -$span $span $step" \
        "let idiff = i(vpp) - i(vpn)" "wrdata curve.txt idiff" .endc .end]]
    set run [spice static [join $lines \n]]
    set path [file join $run curve.txt]
    bench::columns [bench::read_table $path] $path v-sweep idiff
}

# Least-squares coefficients of a polynomial of degree in x
proc polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    set matrix {}
    set vector [lrepeat $size 0.0]
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat $size 0.0]
    }
    foreach x $xs y $ys {
        set powers {}
        for {set k 0} {$k < $size} {incr k} {
            lappend powers [expr {$x ** $k}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    # Gauss elimination with partial pivoting
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $r
            }
        }
        if {[lindex $matrix $pivot $i] == 0} {
            error "polyfit: singular system"
        }
        foreach name {matrix vector} {
            set row [lindex [set $name] $i]
            lset $name $i [lindex [set $name] $pivot]
            lset $name $pivot $row
        }
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $matrix $r $i] / [lindex $matrix $i $i]}]
            for {set c $i} {$c < $size} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $i $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] - $factor * [lindex $vector $i]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set c [expr {$i + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - [lindex $matrix $i $c] * [lindex $coefficients $c]}]
        }
        lset coefficients $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $coefficients
}

test polyfit-known {polyfit finds the coefficients of a known polynomial} -body {
    set xs {}
    set ys {}
    for {set i -20} {$i <= 20} {incr i} {
        set x [expr {$i / 100.0}]
        lappend xs $x
        lappend ys [expr {1e-6 + 5e-4 * $x - 2e-5 * $x ** 2 - 3e-4 * $x ** 3 + 1e-3 * $x ** 5}]
    }
    set result {}
    foreach value [polyfit $xs $ys 5] expected {1e-6 5e-4 -2e-5 -3e-4 0.0 1e-3} {
        lappend result [expr {abs($value - $expected) < 1e-9}]
    }
    return $result
} -result {1 1 1 1 1 1}

# The intercept of the static curve's third-order fit: 4/3 |a1/a3| is the
# square of the intercept's differential amplitude. The fit spans +-0.2 V,
# twice the peak of the two tones at -10 dBm, with terms to the seventh.
proc static_intercept {} {
    lassign [static_curve 0.2 0.002] volts currents
    set coefficients [polyfit $volts $currents 7]
    set a1 [lindex $coefficients 1]
    set a3 [lindex $coefficients 3]
    dict create a1 $a1 a3 $a3 iip3_dbm [bench::iip3::dbm [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}]]
}

test stage-static "the bench at 9.9 and 10.1 MHz against the static curve's third-order fit at tt, within 1 dB" -body {
    set tones [post_figures [slow_tones]]
    set static [static_intercept]
    list [near_db iip3_dbm [dict get $tones iip3_dbm] [dict get $static iip3_dbm] 1.0] \
        [expr {[dict get $static a1] * [dict get $static a3] < 0}]
} -result {ok 1}

# P_in + (P_fund - P_im3) / 2 from the printed amplitudes of each side at
# the low level; the lesser is the printed intercept
test stage-by-hand {the intercept worked by hand from the printed tones at the low level} -body {
    global root
    set lines [split [exec [info nameofexecutable] [file join $root benches iip3_post.tcl] [slow_tones]] \n]
    set sides [lsearch -all -inline -regexp $lines {^(lower|upper) side:}]
    if {[llength $sides] != 2} {
        error "the post script printed [llength $sides] side lines, not 2"
    }
    set hand {}
    foreach line $sides {
        if {![regexp {tone at \S+ MHz (\S+) uA and \S+ uA, product at \S+ MHz (\S+) nA and \S+ nA at (\S+) and} \
                $line -> tone product level]} {
            error "side line not understood: $line"
        }
        set p_fund [expr {10 * log10(($tone * 1e-6) ** 2)}]
        set p_im3 [expr {10 * log10(($product * 1e-9) ** 2)}]
        lappend hand [expr {$level + ($p_fund - $p_im3) / 2}]
    }
    near_db iip3_dbm [dict get [figures $lines] iip3_dbm] [tcl::mathfunc::min {*}$hand] 0.01
} -result ok

cleanupTests
