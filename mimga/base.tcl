# ---------------------------------------------------------------------------
# base.tcl      Shared geometry and parameter helpers of Mimga
# ---------------------------------------------------------------------------

namespace eval mimga {
    variable grid   0.005
    variable origin {0.0 0.0}
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# A parameter spec is a dict of key -> {kind ?args?}. Kinds: int MIN MAX,
# real MIN MAX, enum CHOICES, name.
proc mimga::merge_params {generator defaults spec overrides} {
    if {[catch {dict size $overrides}]} {
        error "$generator: parameters are not a key-value list: $overrides"
    }
    set params $defaults
    dict for {key value} $overrides {
        if {![dict exists $spec $key]} {
            error "$generator: unknown parameter '$key'"
        }
        dict set params $key $value
    }
    dict for {key rule} $spec {
        if {![dict exists $params $key]} {
            error "$generator: parameter '$key' is missing"
        }
        mimga::check_value $generator $key [dict get $params $key] $rule
    }
    return $params
}

proc mimga::check_value {generator key value rule} {
    set kind [lindex $rule 0]
    switch -- $kind {
        int {
            if {![string is entier -strict $value]} {
                error "$generator: $key '$value' is not a whole number"
            }
            mimga::check_range $generator $key $value {*}[lrange $rule 1 2]
        }
        real {
            if {![string is double -strict $value]} {
                error "$generator: $key '$value' is not a number"
            }
            mimga::check_range $generator $key $value {*}[lrange $rule 1 2]
        }
        enum {
            if {$value ni [lindex $rule 1]} {
                error "$generator: $key '$value' is not one of [join [lindex $rule 1] {, }]"
            }
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$generator: $key '$value' is not a net name"
            }
        }
        default {
            error "$generator: spec of $key has unknown kind '$kind'"
        }
    }
}

proc mimga::check_range {generator key value low high} {
    if {$value < $low} {
        error "$generator: $key $value is below the minimum $low"
    }
    if {$value > $high} {
        error "$generator: $key $value is above the maximum $high"
    }
}

# True where value is a whole multiple of the drawing grid
proc mimga::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    expr {abs($steps - round($steps)) < 1e-6}
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc mimga::snap {value} {
    variable grid
    format %.3f [expr {round($value / $grid) * $grid}]
}

# Schematic values of a device list, {name kind sizes ...} each, by device:
# NAME.W, NAME.L and NAME.nf of a fet, NAME.W, NAME.L and NAME.MF (when
# units are given) of a MIM capacitor, NAME.L, NAME.model and NAME.units
# of a resistor chain
proc mimga::device_values {devices} {
    set values {}
    foreach device $devices {
        lassign $device name kind sizes
        if {$kind in {pfet nfet}} {
            lassign $sizes w l nf
            dict set values $name.W [mimga::snap $w]
            dict set values $name.L $l
            dict set values $name.nf $nf
        } elseif {$kind eq "cap_mim_m3_1"} {
            lassign $sizes w l units
            dict set values $name.W $w
            dict set values $name.L $l
            if {[llength $sizes] > 2} {
                dict set values $name.MF $units
            }
        } else {
            lassign $sizes l units
            dict set values $name.L $l
            dict set values $name.model $kind
            dict set values $name.units $units
        }
    }
    return $values
}

proc mimga::set_box {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    set xl [mimga::snap [expr {min($x1, $x2) + $dx}]]
    set xh [mimga::snap [expr {max($x1, $x2) + $dx}]]
    set yl [mimga::snap [expr {min($y1, $y2) + $dy}]]
    set yh [mimga::snap [expr {max($y1, $y2) + $dy}]]
    magic::box values ${xl}um ${yl}um ${xh}um ${yh}um
}

# Runs script with every shape it draws moved by dx, dy, so that a
# primitive drawn about the origin can be placed elsewhere in a flat cell
proc mimga::shifted {dx dy script} {
    variable origin
    set saved $origin
    lassign $origin x y
    set origin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    catch {uplevel 1 $script} result options
    set origin $saved
    return -options $options $result
}

proc mimga::paint {layer x1 y1 x2 y2} {
    mimga::set_box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Port label on a metal rectangle, numbered in call order. Each label is
# also logged as {name layer x1 y1 x2 y2}, for cells placed in a block.
proc mimga::port {name layer x1 y1 x2 y2} {
    variable port_index
    variable port_log
    if {![info exists port_index]} {
        set port_index 0
    }
    variable origin
    lassign $origin dx dy
    if {$dx != 0 || $dy != 0} {
        lappend port_log [list $name $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    } else {
        lappend port_log [list $name $layer $x1 $y1 $x2 $y2]
    }
    mimga::set_box $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::select area label
    magic::port make [incr port_index]
    magic::port class inout
    magic::port use signal
    magic::select clear
}

proc mimga::reset_ports {} {
    variable port_index
    variable port_log
    set port_index 0
    set port_log {}
}

# ---------------------------------------------------------------------------
# Contacts and vias
# ---------------------------------------------------------------------------

# li-to-met1 contact over a li rectangle, met1 grown by 0.03 and 0.06
proc mimga::mcon {x1 y1 x2 y2 {long x}} {
    mimga::paint mcon $x1 $y1 $x2 $y2
    if {$long eq "x"} {
        mimga::paint m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        mimga::paint m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# met1-to-met2 via centred on (x, y); both metals get 0.03 more along long
proc mimga::via1 {x y {long y}} {
    set half 0.13
    mimga::paint via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    foreach layer {m1 m2} {
        if {$long eq "x"} {
            mimga::paint $layer [expr {$x - $half - 0.03}] [expr {$y - $half}] \
                [expr {$x + $half + 0.03}] [expr {$y + $half}]
        } else {
            mimga::paint $layer [expr {$x - $half}] [expr {$y - $half - 0.03}] \
                [expr {$x + $half}] [expr {$y + $half + 0.03}]
        }
    }
}

# met2-to-met3 via centred on (x, y)
proc mimga::via2 {x y} {
    set half 0.14
    mimga::paint via2 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    mimga::paint m2 [expr {$x - $half - 0.045}] [expr {$y - $half - 0.045}] \
        [expr {$x + $half + 0.045}] [expr {$y + $half + 0.045}]
    mimga::paint m3 [expr {$x - $half - 0.03}] [expr {$y - $half - 0.03}] \
        [expr {$x + $half + 0.03}] [expr {$y + $half + 0.03}]
}

# met3-to-met4 via centred on (x, y); met3 gets 0.03 more along long
proc mimga::via3 {x y {long x}} {
    set half 0.16
    mimga::paint via3 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    if {$long eq "x"} {
        mimga::paint m3 [expr {$x - $half - 0.03}] [expr {$y - $half}] \
            [expr {$x + $half + 0.03}] [expr {$y + $half}]
    } else {
        mimga::paint m3 [expr {$x - $half}] [expr {$y - $half - 0.03}] \
            [expr {$x + $half}] [expr {$y + $half + 0.03}]
    }
    mimga::paint m4 [expr {$x - $half - 0.01}] [expr {$y - $half - 0.01}] \
        [expr {$x + $half + 0.01}] [expr {$y + $half + 0.01}]
}

# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------

# Closed tap ring of the given width outside the box x1 y1 x2 y2, with
# licon and mcon bars at the pitch along every side, or one bar a side
# where no pitch is given, and closed li and met1 bands. kind is n (n-tap)
# or p (p-tap). Returns the outer box.
proc mimga::tap_ring {kind x1 y1 x2 y2 {width 0.41} {pitch ""}} {
    set contact 0.17
    set li_over 0.08
    set m1_width 0.29
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach side [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
            [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]] {
        mimga::paint $diff {*}$side
    }

    # centre line of the ring, and the closed li and met1 bands on it
    set half [expr {$width / 2.0}]
    set cx1 [expr {$x1 - $half}]
    set cy1 [expr {$y1 - $half}]
    set cx2 [expr {$x2 + $half}]
    set cy2 [expr {$y2 + $half}]
    foreach {layer band} [list li [expr {$contact / 2.0 + $li_over}] m1 [expr {$m1_width / 2.0}]] {
        mimga::paint $layer [expr {$cx1 - $band}] [expr {$cy1 - $band}] [expr {$cx2 + $band}] [expr {$cy1 + $band}]
        mimga::paint $layer [expr {$cx1 - $band}] [expr {$cy2 - $band}] [expr {$cx2 + $band}] [expr {$cy2 + $band}]
        mimga::paint $layer [expr {$cx1 - $band}] [expr {$cy1 - $band}] [expr {$cx1 + $band}] [expr {$cy2 + $band}]
        mimga::paint $layer [expr {$cx2 - $band}] [expr {$cy1 - $band}] [expr {$cx2 + $band}] [expr {$cy2 + $band}]
    }

    # contact bars at the pitch along each side, clear of the corners.
    # Magic cuts each bar into licon and mcon squares in the GDS; bars keep
    # the .mag small where single squares would split every plane.
    set gap 0.4
    set h [expr {$contact / 2.0}]
    foreach {ax ay bx by} [list $cx1 $cy1 $cx2 $cy1  $cx1 $cy2 $cx2 $cy2 \
            $cx1 $cy1 $cx1 $cy2  $cx2 $cy1 $cx2 $cy2] {
        set length [expr {hypot($bx - $ax, $by - $ay)}]
        set usable [expr {$length - 2 * 0.4}]
        if {$pitch eq ""} {
            set side_pitch [expr {$usable + $gap}]
        } else {
            set side_pitch $pitch
        }
        set count [expr {max(1, int(floor(($usable + $gap) / $side_pitch)))}]
        set bar [expr {min($side_pitch - $gap, $usable)}]
        set start [expr {($length - ($count * $side_pitch - $gap)) / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set from [expr {$start + $i * $side_pitch}]
            set to [expr {$from + $bar}]
            set dx [expr {($bx - $ax) / $length}]
            set dy [expr {($by - $ay) / $length}]
            set box [list [expr {$ax + $dx * $from - abs($dy) * $h}] [expr {$ay + $dy * $from - abs($dx) * $h}] \
                [expr {$ax + $dx * $to + abs($dy) * $h}] [expr {$ay + $dy * $to + abs($dx) * $h}]]
            mimga::paint $cont {*}$box
            mimga::paint mcon {*}$box
        }
    }
    list $ox1 $oy1 $ox2 $oy2
}
