# ---------------------------------------------------------------------------
# sweeps.tcl      Kit data of pfet_01v8 and res_high_po per corner
# ---------------------------------------------------------------------------

namespace eval mimga::sizing {}

# ---------------------------------------------------------------------------
# pfet_01v8
# ---------------------------------------------------------------------------

# DC sweep of one finger with its body on its source, at a fixed Vsd.
# Returns columns vsg id gm gds vdsat cgg cgs cgd per um of width.
proc mimga::sizing::pfet_sweep {folder corner w l vsd} {
    set name pfet_l[string map {. p} $l]
    set table [file join $folder $name.txt]
    set device "@m.xa.msky130_fd_pr__pfet_01v8"
    set save {}
    foreach key {id gm gds vdsat cgg cgs cgd} {
        lappend save "$device\[$key\]"
    }
    set body [string map [list @W $w @L $l @VSD $vsd @SAVE [join $save] @DEV $device @TABLE $table] {
vsource s 0 {vdd}
vdrain d 0 {vdd - @VSD}
vgate g 0 1.0
xa d g s s sky130_fd_pr__pfet_01v8 w=@W l=@L nf=1

.control
save all @SAVE
dc vgate 0.1 1.45 0.005
let vsg = @VSD*0 + (v(s) - v(g))
let id = abs(@DEV[id]) / @W
let gm = @DEV[gm] / @W
let gds = @DEV[gds] / @W
let vdsat = abs(@DEV[vdsat])
let cgg = @DEV[cgg] / @W
let cgs = abs(@DEV[cgs]) / @W
let cgd = abs(@DEV[cgd]) / @W
set wr_singlescale
set wr_vecnames
wrdata @TABLE vsg id gm gds vdsat cgg cgs cgd
let points = length(vsg)
print points
.endc
}]
    set figures [mimga::sizing::spice_run $folder $name $corner $body]
    if {![dict exists $figures points]} {
        error "sweeps: $name printed no point count"
    }
    set table [mimga::sizing::read_table $table]
    if {[llength [dict get $table vsg]] != int([dict get $figures points])} {
        error "sweeps: $name table holds [llength [dict get $table vsg]] of\
            [dict get $figures points] points"
    }
    return $table
}

# Operating point of one finger at a current density (A per um), found on
# the sweep; returns vsg gm_id gds_id vdsat cgs cgd (per um where relevant)
proc mimga::sizing::pfet_point {table density} {
    set ids [dict get $table id]
    set point [dict create density $density]
    foreach key {vsg gm gds vdsat cgg cgs cgd} {
        dict set point $key [mimga::sizing::interpolate $ids [dict get $table $key] $density]
    }
    dict set point gm_id [expr {[dict get $point gm] / $density}]
    return $point
}

# Current density at which gm/I takes a value, on the falling branch
proc mimga::sizing::density_at_gm_id {table gm_id} {
    set densities {}
    set ratios {}
    foreach id [dict get $table id] gm [dict get $table gm] {
        if {$id > 1e-9} {
            lappend densities $id
            lappend ratios [expr {$gm / $id}]
        }
    }
    mimga::sizing::interpolate $ratios $densities $gm_id
}

# ---------------------------------------------------------------------------
# res_high_po
# ---------------------------------------------------------------------------

# Sheet and head resistance from two lengths at a small bias.
# Returns sheet (ohm per square of drawn width) and head (ohm per end).
proc mimga::sizing::res_sweep {folder corner w short long} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set body [string map [list @MODEL $model @SHORT $short @LONG $long] {
xshort a 0 0 @MODEL l=@SHORT
xlong b 0 0 @MODEL l=@LONG
va a 0 0.1
vb b 0 0.1
.control
op
let r_short = 0.1 / abs(i(va))
let r_long = 0.1 / abs(i(vb))
print r_short r_long
.endc
}]
    set figures [mimga::sizing::spice_run $folder res_w[string map {. p} $w] $corner $body]
    foreach key {r_short r_long} {
        if {![dict exists $figures $key]} {
            error "sweeps: res_high_po run printed no $key"
        }
    }
    set r_short [dict get $figures r_short]
    set r_long [dict get $figures r_long]
    set per_um [expr {($r_long - $r_short) / ($long - $short)}]
    if {$per_um <= 0} {
        error "sweeps: res_high_po gives no resistance per length"
    }
    dict create sheet [expr {$per_um * $w}] head [expr {($r_short - $per_um * $short) / 2.0}] \
        per_um $per_um
}

# ---------------------------------------------------------------------------
# cap_mim_m3_1
# ---------------------------------------------------------------------------

# Capacitance per um2 of a square unit, from its admittance at 1 MHz
proc mimga::sizing::mim_sweep {folder corner side} {
    expr {[mimga::sizing::mim_unit_cap $folder $corner $side $side] / ($side * $side)}
}

# Capacitance of one cap_mim_m3_1 unit of capm sides w by l (um), F
proc mimga::sizing::mim_unit_cap {folder corner w l} {
    set body [string map [list @W $w @L $l] {
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=@W l=@L
vt top 0 0 ac 1
.control
ac lin 1 1e6 1e6
let c_unit = abs(imag(i(vt))) / (2 * pi * 1e6)
print c_unit
.endc
}]
    set figures [mimga::sizing::spice_run $folder mim_unit $corner $body]
    if {![dict exists $figures c_unit] || [dict get $figures c_unit] <= 0} {
        error "sweeps: cap_mim_m3_1 run printed no capacitance"
    }
    dict get $figures c_unit
}

# ---------------------------------------------------------------------------
# Channel noise
# ---------------------------------------------------------------------------

# gamma = S_id / (4kT gm) of one finger at a current density, body on its
# source, from the noise of its drain current at 100 MHz
proc mimga::sizing::pfet_gamma {folder corner table w l density} {
    set vsg [dict get [mimga::sizing::pfet_point $table $density] vsg]
    set device "@m.xa.msky130_fd_pr__pfet_01v8"
    set body [string map [list @W $w @L $l @VSG $vsg @DEV $device] {
vsource s 0 {vdd}
vdrain d 0 {vdd - 0.6}
vgate g 0 {vdd - @VSG} ac 1
vprobe d2 d 0
xa d2 g s s sky130_fd_pr__pfet_01v8 w=@W l=@L nf=1
bout n 0 v = i(vprobe)
.control
save all @DEV[gm]
op
let gm_finger = @DEV[gm]
print gm_finger
noise v(n) vgate lin 1 100e6 100e6
let in_finger = onoise_spectrum
print in_finger
.endc
}]
    set figures [mimga::sizing::spice_run $folder gamma $corner $body]
    foreach key {gm_finger in_finger} {
        if {![dict exists $figures $key] || [dict get $figures $key] <= 0} {
            error "sweeps: the noise run printed no $key"
        }
    }
    set kt [expr {1.380649e-23 * ([dict get $corner temp] + 273.15)}]
    expr {[dict get $figures in_finger] ** 2 / (4 * $kt * [dict get $figures gm_finger])}
}
