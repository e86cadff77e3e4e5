# ---------------------------------------------------------------------------
# sampler_deck.tcl      Stimulus and control of the sampler testbench
# ---------------------------------------------------------------------------

set sampler_here [file dirname [file normalize [info script]]]
source [file join [file dirname $sampler_here] sizing path.tcl]

namespace eval mimga::sampler_bench {
    variable defaults {
        -f_lo     500e6
        -skew     nominal
        -periods  3
    }
    variable full_window  2
    variable zero_window  3
    variable discard      2
    variable read_after   0.5e-9
    variable read_before  0.1e-9
    variable flip         10e-12
    variable ramp         1e-9
    variable max_step     10e-12
    variable tolerance    0.02
}

# ---------------------------------------------------------------------------
# Corner rows
# ---------------------------------------------------------------------------

# Nominal MIM area capacitance of the kit, which tells the cap corners apart
proc mimga::sampler_bench::nominal_mim {} {
    global env
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $pdk libs.tech combined continuous parameters_cap_nom.spice]
    if {![file readable $path]} {
        error "sampler bench: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+sw_cap_mim_ca\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)} $text -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "sampler bench: $path gives no sw_cap_mim_ca"
    }
    return $value
}

# One row a corner of the specification, in its order: name, temperature,
# cap corner and the sized drive of build/sizing/path.tcl
proc mimga::sampler_bench::rows {root} {
    set spec [mimga::sizing::read_toml [file join $root signoff mimga.limits.toml]]
    set corners [mimga::sizing::spec_corners $spec]
    set sized [mimga::sizing::read_path [file join $root build sizing path.tcl]]
    set rows {}
    set keys {}
    dict for {name corner} $corners {
        if {![dict exists $sized corners $name]} {
            error "sampler bench: build/sizing/path.tcl has no corner $name"
        }
        set values [dict get $sized corners $name]
        set key [list [dict get $corner temp] [dict get $corner cap]]
        if {$key in $keys} {
            error "sampler bench: two corners share temperature and cap corner $key"
        }
        lappend keys $key
        lappend rows [dict create name $name temp [dict get $corner temp] cap [dict get $corner cap] \
            i_dc [dict get $values i_dc] i_fs [dict get $values i_fs] c_gm [dict get $values c_gm]]
    }
    return $rows
}

# Test of one corner on temper and the ratio of the MIM capacitance to
# its nominal value
proc mimga::sampler_bench::condition {row} {
    variable tolerance
    set temp [format "abs(temper - (%s)) < 0.5" [dict get $row temp]]
    set high [expr {1 + $tolerance}]
    set low [expr {1 - $tolerance}]
    switch -- [dict get $row cap] {
        high    {set cap "cap_ratio > $high"}
        low     {set cap "cap_ratio < $low"}
        typ     -
        nom     {set cap "cap_ratio >= $low && cap_ratio <= $high"}
        default {error "sampler bench: unknown cap corner '[dict get $row cap]'"}
    }
    return "$temp && $cap"
}

# .param lines that pick the row of the corner run, or index -1 and no
# drive at all for a corner that is not in the table. ngspice passes a
# parameter that reads temper on to the devices unevaluated, and a second
# parameter built on it is then undefined, so every line carries the
# whole test. The '?' follows its test without a space, because
# xschem/deck.tcl takes a lone '?' for a value that did not evaluate.
proc mimga::sampler_bench::selection {rows nominal {keys {i_dc i_fs c_gm}}} {
    set lines [list [format ".param cap_ratio = {sw_cap_mim_ca / %.6g}" $nominal]]
    foreach key [list corner_index {*}$keys] {
        set expression [expr {$key eq "corner_index" ? -1 : 0}]
        for {set index [expr {[llength $rows] - 1}]} {$index >= 0} {incr index -1} {
            set row [lindex $rows $index]
            set value [expr {$key eq "corner_index" ? $index : [format %.6g [dict get $row $key]]}]
            set expression "([condition $row])? $value : $expression"
        }
        lappend lines ".param $key = {$expression}"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Timeline
# ---------------------------------------------------------------------------

# Read times of branch A and the end of the signal: the full-scale window
# and the zero window are A's windows of those numbers, counted from 1
proc mimga::sampler_bench::timeline {table} {
    variable full_window
    variable zero_window
    variable discard
    variable read_after
    variable read_before
    set windows [mimga::clocks::windows $table]
    set a [dict get $windows a]
    if {[llength $a] < $zero_window} {
        error "sampler bench: the clock table has [llength $a] of the $zero_window windows\
            of branch A that the bench reads"
    }
    lassign [lindex $a [expr {$full_window - 1}]] - full_end
    lassign [lindex $a [expr {$zero_window - 1}]] zero_start zero_end

    # the hold of A ends where its reset rises before the zero window
    set rises [lmap edge [mimga::clocks::edges $table rst_a] {
        lassign $edge time level
        if {!$level || $time <= $full_end || $time >= $zero_start} continue
        set time
    }]
    if {[llength $rises] != 1} {
        error "sampler bench: rst_a rises [llength $rises] times between the full and the zero window"
    }

    # windows of both branches before the discarded time
    set starts [lsort -real [lmap window [concat $a [dict get $windows b]] {lindex $window 1}]]
    dict create \
        discard  [lindex $starts [expr {$discard - 1}]] \
        signal   $full_end \
        full     [expr {$full_end + $read_after}] \
        hold     [expr {[lindex $rises 0] - $read_before}] \
        residue  [expr {$zero_end + $read_after}] \
        stop     [expr {$zero_end + $read_after + 0.01e-9}]
}

# Unit square wave of the drive, +1 while lo_p conducts. It flips at every
# LO hand-over, the fall of the outgoing phase, so that the charge of the
# gap goes to the plate of the coming phase.
proc mimga::sampler_bench::square {table} {
    variable flip
    set handovers [dict get [mimga::clocks::windows $table] handovers]
    if {[llength $handovers] == 0} {
        error "sampler bench: the clock table holds no LO hand-over"
    }
    set level [expr {[lindex $handovers 0 1] eq "lo_p" ? -1 : 1}]
    set points [list 0 $level]
    foreach handover $handovers {
        lassign $handover time phase
        set next [expr {$phase eq "lo_p" ? 1 : -1}]
        if {$next == $level} {
            error "sampler bench: two hand-overs to $phase in a row"
        }
        lappend points [format %.3fp [expr {($time - $flip / 2) * 1e12}]] $level \
            [format %.3fp [expr {($time + $flip / 2) * 1e12}]] $next
        set level $next
    }
    return $points
}

proc mimga::sampler_bench::pwl_lines {name node points} {
    set lines [list "$name $node 0 PWL("]
    for {set index 0} {$index < [llength $points]} {incr index 8} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 7}]]]"
    }
    lappend lines "+ )"
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

proc mimga::sampler_bench::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        error "sampler bench: options are not name-value pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "sampler bench: unknown option '$name'"
        }
        dict set options $name $value
    }
    return $options
}

# Everything of the deck but the two cells: the corner's drive, supplies,
# clocks, the square-wave sources with their share of C_out, the starting
# levels and the control block
proc mimga::sampler_bench::stimulus {args} {
    variable flip
    variable ramp
    variable max_step
    global mimga_root
    set options [options $args]
    set table [mimga::clocks::table -f_lo [dict get $options -f_lo] -skew [dict get $options -skew] \
        -periods [dict get $options -periods]]
    set times [timeline $table]
    set sized [mimga::sizing::read_path [file join $mimga_root build sizing path.tcl]]
    set vcm [dict get $sized vcm]
    set stop [dict get $times stop]
    set end [dict get $times signal]

    set lines [list [format "* written by benches/sampler_deck.tcl: LO %g MHz, skew %s" \
        [expr {[dict get $options -f_lo] / 1e6}] [dict get $options -skew]]]
    lappend lines {*}[selection [rows $mimga_root] [nominal_mim]]
    lappend lines ".param signal_sign = 1"
    lappend lines "Vvdd VDD 0 {vdd}" "Vvss VSS 0 0" [format "Vvcm vcm 0 %.4f" $vcm]
    lappend lines [mimga::clocks::pwl $table]

    # drive of gm_stage: each half's DC current, ramped up, and the
    # full-scale signal current up to the end of the full-scale window
    lappend lines {*}[pwl_lines Vsquare square [square $table]]
    lappend lines {*}[pwl_lines Venvelope envelope [list 0 1 \
        [format %.3fp [expr {($end - $flip / 2) * 1e12}]] 1 \
        [format %.3fp [expr {($end + $flip / 2) * 1e12}]] 0]]
    lappend lines [format "Vramp ramp 0 PWL(0 0 %.3fn 1)" [expr {$ramp * 1e9}]]
    lappend lines "Bsource_p 0 in_p I = {i_dc} * v(ramp) + {signal_sign * i_fs} * v(ramp) * v(envelope) * v(square)"
    lappend lines "Bsource_n 0 in_n I = {i_dc} * v(ramp) - {signal_sign * i_fs} * v(ramp) * v(envelope) * v(square)"
    lappend lines "Cgm_p in_p 0 {c_gm}" "Cgm_n in_n 0 {c_gm}"
    lappend lines "Bcorner corner 0 V = {corner_index}"

    # the sources have no DC path, so every node of the path starts at vcm
    set nodes {in_p in_n mix_p mix_n outa_p outa_n outb_p outb_n}
    lappend lines ".ic [join [lmap node $nodes {format "v(%s)=%.4f" $node $vcm}]]"

    lappend lines ".options method=gear klu"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "save v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(in_p) v(in_n) v(corner)"
    lappend lines [format "tran %.3fp %.4fn 0 %.3fp" [expr {$max_step * 1e12}] [expr {$stop * 1e9}] \
        [expr {$max_step * 1e12}]]
    lappend lines "wrdata sampler.txt v(outa_p) v(outa_n) v(outb_p) v(outb_n) v(in_p) v(in_n) v(corner)"
    set first 1
    foreach key {discard full hold residue} {
        lappend lines [format {echo "t_%s = %.6g" %s sampler_times.txt} $key [dict get $times $key] \
            [expr {$first ? ">" : ">>"}]]
        set first 0
    }
    lappend lines ".endc"
    join $lines \n
}

# Stimulus of the deck that xschem netlists, with the options that
# xschem/deck.tcl passes for a variant deck
proc mimga::sampler_bench::deck_stimulus {} {
    global mimga_deck_options
    set options [expr {[info exists mimga_deck_options] ? $mimga_deck_options : {}}]
    stimulus {*}$options
}
