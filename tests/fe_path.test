# ---------------------------------------------------------------------------
# fe_path.test      Path block: parameters, schematic, layout and picture
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root sizing stage.tcl]

set cases [file join $root tests cases fe_path]
set folder [file join $root build test fe_path]
file delete -force $folder
file mkdir $folder

set ports {VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n}
set clocks {lo_p lo_n phi_a phi_b rst_a rst_b}
set parts {gm_stage mixer sampler}

# Edge of the block at which each port is labelled
set sides {
    VDD top VSS top inp top inn top lo_p top lo_n top vcm top
    phi_a bottom phi_b bottom rst_a bottom rst_b bottom
    outa_p right outa_n right outb_p right outb_n right
}

# Nets of each placed cell's ports, in the order of its .subckt
set connections {
    gm_stage {VDD VSS inp inn gm_p gm_n}
    mixer    {VDD VSS vcm gm_p gm_n lo_p lo_n mix_p mix_n}
    sampler  {VDD VSS vcm mix_p mix_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n}
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# Layout probe
# ---------------------------------------------------------------------------

# KLayout reads the block: its box, the top cell's labels with their pin
# boxes and whether metal lies under them, the top cell's own wiring by
# labelled net and metal, the placed cells, the closed tap, li and met1
# rings of the top cell around them with their contacts and net, the
# shapes of each clock net inside the keep-out cell, and each placed cell
# against a reference build. The via3 of a MIM plate lands on capm, so it
# joins no met3.
set probe_script {
import sys

import klayout.db as db

METALS = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20)}
CUTS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
TEXTS = dict((name, (pair[0], 5)) for name, pair in METALS.items())
PINS = dict((name, (pair[0], 16)) for name, pair in METALS.items())
CHAIN = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
TAP, LICON, CAPM = (65, 44), (66, 44), (89, 44)


def fail(message):
    print("probe: " + message, file=sys.stderr)
    sys.exit(1)


def box_text(box):
    return "%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top)


def netlister(layout, cell, taps):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, pair in list(METALS.items()) + list(CUTS.items()):
        layers[name] = l2n.make_layer(layout.layer(*pair), name)
    capm = l2n.make_layer(layout.layer(*CAPM), "capm")
    layers["via3"] = layers["via3"] - capm
    l2n.register(layers["via3"], "via3_free")
    for name in METALS:
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(*TEXTS[name]), "t_" + name))
    for name in CHAIN:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(CHAIN[0::2], CHAIN[1::2], CHAIN[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    if taps:
        layers["tap"] = l2n.make_layer(layout.layer(*TAP), "tap")
        layers["licon"] = l2n.make_layer(layout.layer(*LICON), "licon")
        l2n.connect(layers["tap"])
        l2n.connect(layers["licon"])
        l2n.connect(layers["tap"], layers["licon"])
        l2n.connect(layers["licon"], layers["li"])
    l2n.extract_netlist()
    return l2n, layers


def main(argv):
    if len(argv) < 4:
        fail("usage: probe.py GDS KEEPOUT CLOCKS [CELL=REFERENCE ...]")
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        fail("cannot read %s: %s" % (argv[1], error))
    if len(layout.top_cells()) != 1:
        fail("%s must hold exactly one top cell" % argv[1])
    top = layout.top_cell()
    dbu = layout.dbu
    keepout, clocks = argv[2], [name for name in argv[3].split(",") if name]
    references = {}
    for argument in argv[4:]:
        if "=" not in argument:
            fail("not CELL=REFERENCE: %s" % argument)
        cell, path = argument.split("=", 1)
        references[cell] = path
    print("box " + box_text(top.dbbox()))

    labels = {}
    for name, pair in TEXTS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        pins = layout.find_layer(*PINS[name])
        metal = db.Region(top.begin_shapes_rec(layout.layer(*METALS[name])))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            found = db.DBox(point, point)
            if pins is not None:
                for pin in top.shapes(pins).each():
                    if pin.dbbox().contains(point):
                        found = pin.dbbox()
                        break
            spot = db.Region(db.DBox(point, point).enlarged(dbu, dbu).to_itype(dbu))
            print("label %s %s %s %d" % (text.string, name, box_text(found), 0 if metal.interacting(spot).is_empty() else 1))
            labels[text.string] = (name, point)

    own = db.Layout()
    own.dbu = dbu
    cell = own.create_cell(top.name)
    for pair in list(METALS.values()) + list(CUTS.values()) + list(TEXTS.values()) + [CAPM]:
        index = layout.find_layer(*pair)
        if index is not None:
            cell.shapes(own.layer(*pair)).insert(top.shapes(index))
    l2n, layers = netlister(own, cell, False)
    areas = {}
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        for name in METALS:
            area = l2n.shapes_of_net(net, layers[name], True).area() * dbu * dbu
            if net.name and area > 0:
                areas[(net.name, name)] = areas.get((net.name, name), 0.0) + area
    for (net, name), area in sorted(areas.items()):
        print("route %s %s %.4f" % (net, name, area))

    placed = db.Region()
    found = {}
    for instance in top.each_inst():
        print("instance %s %s %s" % (instance.cell.name, box_text(instance.dbbox()), instance.dcplx_trans.to_s().split()[0]))
        placed.insert(instance.bbox())
        found[instance.cell.name] = instance.dbbox()
    hull = placed.bbox()
    spot = None
    for name, pair in (("tap", TAP), ("li", METALS["li"]), ("m1", METALS["m1"])):
        index = layout.find_layer(*pair)
        rings = []
        if index is not None:
            for polygon in db.Region(top.shapes(index)).merged().each():
                for hole in range(polygon.holes()):
                    inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
                    if hull.inside(inner):
                        rings.append((polygon, inner))
        print("ring %s %d" % (name, len(rings)))
        if name == "tap" and rings:
            polygon, inner = rings[0]
            outer = polygon.bbox()
            print("ringbox " + box_text(outer.to_dtype(dbu)))
            sides = [0, 0, 0, 0]
            for contact in (db.Region(top.shapes(layout.layer(*LICON))) & db.Region(polygon)).each():
                centre = contact.bbox().center()
                if centre.x < inner.left:
                    sides[0] += 1
                elif centre.x > inner.right:
                    sides[1] += 1
                elif centre.y < inner.bottom:
                    sides[2] += 1
                elif centre.y > inner.top:
                    sides[3] += 1
            print("contacts %d %d %d %d" % tuple(sides))
            spot = db.DPoint(outer.center().x * dbu, (outer.top + inner.top) * dbu / 2.0)

    l2h, deep = netlister(layout, top, True)
    if spot is not None:
        net = l2h.probe_net(deep["tap"], spot)
        print("ringnet %s" % (net.name if net is not None and net.name else "-"))
    if keepout not in found:
        fail("no placed cell %s" % keepout)
    guard = db.Region(found[keepout].to_itype(dbu))
    for clock in clocks:
        net = l2h.probe_net(deep[labels[clock][0]], labels[clock][1]) if clock in labels else None
        count = 0
        if net is not None:
            for name in METALS:
                shapes = l2h.shapes_of_net(net, deep[name], True)
                count += shapes.count()
                area = (shapes & guard).area() * dbu * dbu
                if area > 0:
                    print("over %s %s %.4f" % (clock, name, area))
        print("clock %s %d" % (clock, count))

    for name, path in references.items():
        if layout.cell(name) is None:
            print("same %s -1" % name)
            continue
        reference = db.Layout()
        try:
            reference.read(path)
        except Exception as error:
            fail("cannot read %s: %s" % (path, error))
        other = reference.top_cell()
        pairs = set((info.layer, info.datatype) for info in layout.layer_infos())
        pairs |= set((info.layer, info.datatype) for info in reference.layer_infos())
        differ = 0
        for pair in sorted(pairs):
            mine = layout.find_layer(*pair)
            theirs = reference.find_layer(*pair)
            a = db.Region(layout.cell(name).begin_shapes_rec(mine)) if mine is not None else db.Region()
            b = db.Region(other.begin_shapes_rec(theirs)) if theirs is not None else db.Region()
            differ += (a ^ b).count()
        print("same %s %d" % (name, differ))


main(sys.argv)
}

# A copy of a GDS with one box added to, or cut from, a layer of its top
# cell, for the planted faults
set plant_script {
import sys

import klayout.db as db

source, target, layer, datatype = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
x1, y1, x2, y2 = [float(value) for value in sys.argv[5:9]]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
index = layout.layer(layer, datatype)
box = db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)
if sys.argv[9] == "add":
    top.shapes(index).insert(box)
else:
    kept = db.Region(top.shapes(index)) - db.Region(box)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
layout.write(target)
}

write_text [file join $folder probe.py] $probe_script
write_text [file join $folder plant.py] $plant_script

# Probe output of a block, with its placed cells compared with builds of
# their own in folder
proc probe_block {gds} {
    global env folder clocks parts
    set references {}
    foreach part $parts {
        lappend references fe_path_$part=[file join $folder gds $part.gds]
    }
    exec $env(PYTHON_EXE) [file join $folder probe.py] $gds fe_path_gm_stage [join $clocks ,] \
        {*}$references 2>@1
}

proc plant {name args} {
    global env folder
    set gds [file join $folder planted_$name.gds]
    exec $env(PYTHON_EXE) [file join $folder plant.py] [file join $folder gds fe_path.gds] $gds {*}$args 2>@1
    return $gds
}

# Probe lines as a dict: box, ringbox, ringnet, contacts, labels
# {NAME {LAYER X1 Y1 X2 Y2 ON}}, routes {NET {LAYER UM2}}, instances
# {CELL {COUNT ...}}, rings {LAYER COUNT}, clocks {NET COUNT}, over
# {{NET LAYER UM2}}, same {CELL COUNT}. A line not understood or a
# missing part fails.
proc probe_read {text} {
    set found [dict create labels {} routes {} instances {} rings {} clocks {} over {} same {}]
    set number {(-?[0-9]+(?:\.[0-9]+)?)}
    set box "$number $number $number $number"
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp "^box $box\$" $line -> x1 y1 x2 y2]} {
            dict set found box [list $x1 $y1 $x2 $y2]
        } elseif {[regexp "^ringbox $box\$" $line -> x1 y1 x2 y2]} {
            dict set found ringbox [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^ringnet (\S+)$} $line -> net]} {
            dict set found ringnet $net
        } elseif {[regexp {^contacts ([0-9]+) ([0-9]+) ([0-9]+) ([0-9]+)$} $line -> left right bottom top]} {
            dict set found contacts [list $left $right $bottom $top]
        } elseif {[regexp "^label (\\S+) (li|m\[1-5\]) $box (0|1)\$" $line -> name layer x1 y1 x2 y2 on]} {
            dict set found labels $name [list $layer $x1 $y1 $x2 $y2 $on]
        } elseif {[regexp "^route (\\S+) (li|m\[1-5\]) $number\$" $line -> net layer area]} {
            dict set found routes $net $layer $area
        } elseif {[regexp "^instance (\\S+) $box (\\S+)\$" $line -> cell x1 y1 x2 y2 trans]} {
            dict update found instances instances {
                dict lappend instances $cell [list $x1 $y1 $x2 $y2 $trans]
            }
        } elseif {[regexp {^ring (tap|li|m1) ([0-9]+)$} $line -> layer count]} {
            dict set found rings $layer $count
        } elseif {[regexp {^clock (\S+) ([0-9]+)$} $line -> net count]} {
            dict set found clocks $net $count
        } elseif {[regexp "^over (\\S+) (li|m\[1-5\]) $number\$" $line -> net layer area]} {
            dict update found over over {
                lappend over [list $net $layer $area]
            }
        } elseif {[regexp {^same (\S+) (-?[0-9]+)$} $line -> cell count]} {
            dict set found same $cell $count
        } else {
            error "probe line not understood: '$line'"
        }
    }
    foreach key {box rings clocks} {
        if {![dict exists $found $key] || [dict size [dict get $found $key]] == 0} {
            error "probe output lacks its $key"
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Judges of the probe output
# ---------------------------------------------------------------------------

# A port's pin box must touch its edge of the block within a grid step,
# lie wholly outside the ring, and sit on metal above the ring's li and
# met1
proc edge_faults {found sides} {
    set faults {}
    lassign [dict get $found box] bx1 by1 bx2 by2
    if {![dict exists $found ringbox]} {
        return [list "no ring box"]
    }
    lassign [dict get $found ringbox] rx1 ry1 rx2 ry2
    dict for {name side} $sides {
        if {![dict exists $found labels $name]} {
            lappend faults "$name: no label in the top cell"
            continue
        }
        lassign [dict get $found labels $name] layer x1 y1 x2 y2 on
        if {!$on} {
            lappend faults "$name: no $layer under its label"
        }
        if {$layer ni {m2 m3 m4 m5}} {
            lappend faults "$name: on $layer, not above the ring"
        }
        switch -- $side {
            top    { set off [expr {$by2 - $y2}]; set clear [expr {$y1 - $ry2}] }
            bottom { set off [expr {$y1 - $by1}]; set clear [expr {$ry1 - $y2}] }
            right  { set off [expr {$bx2 - $x2}]; set clear [expr {$x1 - $rx2}] }
            left   { set off [expr {$x1 - $bx1}]; set clear [expr {$rx1 - $x2}] }
        }
        if {abs($off) > $mimga::grid + 1e-9} {
            lappend faults [format "%s: %.3f um from the %s edge" $name $off $side]
        }
        if {$clear < -1e-9} {
            lappend faults [format "%s: %.3f um into the ring" $name [expr {-$clear}]]
        }
    }
    return $faults
}

# Each net labelled in the top cell on metal
proc label_faults {found nets} {
    set faults {}
    foreach net $nets {
        if {![dict exists $found labels $net]} {
            lappend faults "$net: no label in the top cell"
        } elseif {![lindex [dict get $found labels $net] end]} {
            lappend faults "$net: no metal under its label"
        }
    }
    return $faults
}

# "ok" where two nets of the top cell use the same metals with areas
# within limit of each other, relative to the larger; otherwise the miss
proc route_mismatch {found first second limit} {
    foreach net [list $first $second] {
        if {![dict exists $found routes $net]} {
            error "no wiring of $net in the top cell"
        }
    }
    set a [dict get $found routes $first]
    set b [dict get $found routes $second]
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return "$first on [lsort [dict keys $a]], $second on [lsort [dict keys $b]]"
    }
    set misses {}
    foreach layer [lsort [dict keys $a]] {
        set x [dict get $a $layer]
        set y [dict get $b $layer]
        if {abs($x - $y) > $limit * max($x, $y)} {
            lappend misses [format "%s %.4f um2 against %.4f um2 on %s" $first $x $y $layer]
        }
    }
    expr {$misses eq "" ? "ok" : [join $misses {, }]}
}

# Clock nets found, and none of their shapes inside the keep-out cell
proc clock_faults {found clocks} {
    set faults {}
    foreach clock $clocks {
        if {![dict exists $found clocks $clock] || [dict get $found clocks $clock] == 0} {
            lappend faults "$clock: no shape found"
        }
    }
    foreach entry [dict get $found over] {
        lassign $entry net layer area
        if {$area > 0} {
            lappend faults "$net: $area um2 of $layer over gm_stage"
        }
    }
    return $faults
}

# One closed tap, li and met1 ring around the placed cells, contacted on
# every side and on VSS
proc block_ring_faults {found} {
    set faults {}
    foreach layer {tap li m1} {
        set count [expr {[dict exists $found rings $layer] ? [dict get $found rings $layer] : 0}]
        if {$count != 1} {
            lappend faults "$layer: $count closed rings around the cells, 1 expected"
        }
    }
    if {![dict exists $found contacts]} {
        lappend faults "no contacts counted"
    } else {
        foreach side {left right bottom top} count [dict get $found contacts] {
            if {$count == 0} {
                lappend faults "no licon on the $side side"
            }
        }
    }
    set net [expr {[dict exists $found ringnet] ? [dict get $found ringnet] : "-"}]
    if {$net ne "VSS"} {
        lappend faults "the ring is on $net, not VSS"
    }
    return $faults
}

# Each expected cell placed once and equal to its reference build, and no
# other cell placed
proc cell_faults {found cells} {
    set faults {}
    foreach cell $cells {
        set count [expr {[dict exists $found instances $cell] ? [llength [dict get $found instances $cell]] : 0}]
        if {$count != 1} {
            lappend faults "$cell: placed $count times"
        }
        if {![dict exists $found same $cell]} {
            lappend faults "$cell: not compared with its build"
        } elseif {[dict get $found same $cell] != 0} {
            lappend faults "$cell: [dict get $found same $cell] polygons differ from its build"
        }
    }
    foreach cell [dict keys [dict get $found instances]] {
        if {$cell ni $cells} {
            lappend faults "$cell: placed, not expected"
        }
    }
    return $faults
}

# The values a placed cell was drawn at, from the generator property of
# its view: {GENERATOR PARAMS}
proc view_values {mag} {
    set text [read_text $mag]
    if {![regexp -line {^string generator mimga (\S+) (.*)$} $text -> generator values]} {
        error "no generator property in $mag"
    }
    if {[catch {llength $values} count] || $count != 1 || [catch {dict size [lindex $values 0]}]} {
        error "generator property of $mag is not a key-value list: $values"
    }
    list $generator [lindex $values 0]
}

# ---------------------------------------------------------------------------
# Schematic readers
# ---------------------------------------------------------------------------

# Instances of the one .subckt of a netlist as {NAME {CELL NETS}}; every
# line of it must be an instance of a cell
proc instances {netlist} {
    set inside -1
    set found {}
    foreach line [split [string map {"\n+" " "} [read_text $netlist]] \n] {
        if {[string match {.subckt *} $line]} {
            set inside 1
            continue
        }
        if {[string match {.ends*} $line]} {
            set inside 0
        }
        if {$inside != 1 || [string trim $line] eq "" || [string match {[*]*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^x\S+$} [lindex $words 0]] || [llength $words] < 3 || [string match *=* $line]} {
            error "not a cell instance: '$line'"
        }
        dict set found [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
    }
    if {$inside != 0} {
        error "no whole .subckt in $netlist"
    }
    return $found
}

# Faults of the instances against the connections expected, by cell
proc instance_faults {found connections} {
    set faults {}
    set seen {}
    dict for {name entry} $found {
        lassign $entry cell nets
        dict lappend seen $cell $name
        if {![dict exists $connections $cell]} {
            lappend faults "$name: $cell is not a cell of the block"
        } elseif {$nets ne [dict get $connections $cell]} {
            lappend faults "$name: $cell on $nets, not [dict get $connections $cell]"
        }
    }
    foreach cell [dict keys $connections] {
        set count [expr {[dict exists $seen $cell] ? [llength [dict get $seen $cell]] : 0}]
        if {$count != 1} {
            lappend faults "$cell: $count instances"
        }
    }
    return $faults
}

# Pin names of a symbol's text, in order
proc symbol_pins {text} {
    regexp -all -inline -line {name=(\S+) dir=inout} $text
}

# Pins of each symbol embedded in a schematic, by symbol
proc embedded_pins {schematic} {
    set found {}
    set symbol ""
    set body ""
    foreach line [split [read_text $schematic] \n] {
        if {[regexp {^C \{(\S+)\.sym\} .*embed=true\}$} $line -> name]} {
            set symbol $name
            set body ""
        } elseif {$symbol ne "" && $line eq "\]"} {
            dict set found $symbol [lmap {- pin} [symbol_pins $body] {set pin}]
            set symbol ""
        } elseif {$symbol ne ""} {
            append body $line \n
        }
    }
    return $found
}

# Width and height of a PNG from its header
proc png_size {path} {
    set handle [open $path rb]
    set head [read $handle 24]
    close $handle
    if {[string range $head 1 3] ne "PNG" || ![binary scan $head @16II width height]} {
        error "$path is not a PNG"
    }
    list $width $height
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test params-listed {the block takes the values of the listed cells} -body {
    set params [mimga::fe_path_check]
    lmap part $parts {expr {[dict get $params $part] eq [mimga::cell_params $part]}}
} -result {1 1 1}

test params-merged {values given for a cell are merged over its listed ones} -body {
    set mixer [dict get [mimga::fe_path_check {mixer {w 3.0}}] mixer]
    list [dict get $mixer w] [expr {[dict get $mixer l] eq [mimga::cell_value mixer l]}]
} -result {3.0 1}

foreach {name params result} {
    unknown      {switch {w 2.0}}       {fe_path: unknown parameter 'switch'}
    not-a-list   {mixer}                {fe_path: parameters are not a key-value list: mixer}
    part-list    {sampler units}        {fe_path: sampler values are not a key-value list: units}
    garbled      {mixer {w 2.0x}}       {mixer: w '2.0x' is not a number}
    past-limit   {sampler {units 17}}   {sampler: units 17 is above the maximum 16}
} {
    test params-reject-$name "block parameters rejected: $params" -body {
        mimga::fe_path_check $params
    } -returnCodes error -result $result
}

test ports {ports in the order of the plan} -body {
    mimga::fe_path_ports {}
} -result $ports

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

set netlist [file join $folder fe_path.spice]
set status [catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] fe_path \
    $folder 2>@1} output]

test netlist-written {xschem netlists fe_path into the test's folder} -body {
    list $status [file exists $netlist]
} -result {0 1}

test netlist-subckt {the netlist holds the ports in order and no tcleval} -body {
    set text [read_text $netlist]
    list [regexp -line "^\\.subckt fe_path [join $ports { }]\$" $text] [string match *tcleval* $text]
} -result {1 0}

test netlist-cells {gm_stage, mixer and sampler are placed once each on the nets of the plan} -body {
    instance_faults [instances $netlist] $connections
} -result {}

# The sign-off reads each cell's subcircuit from the netlist of its
# listed cell, so the block's netlist must define none of them
test netlist-no-definitions {the netlist defines only fe_path} -body {
    regexp -all -inline -line {^\.subckt (\S+)} [read_text $netlist]
} -result [list {.subckt fe_path} fe_path]

test netlist-embedded {the embedded symbols carry the pins of the cells' own symbols} -body {
    set found [embedded_pins [file join $root xschem fe_path.sch]]
    lmap part $parts {
        expr {[dict get $found $part] eq [lmap {- pin} [symbol_pins [read_text \
            [file join $root xschem $part.sym]]] {set pin}]}
    }
} -result {1 1 1}

# The netlists that the sign-off reads for the cells hold them at their
# listed values, as xschem netlists them now
foreach part $parts {
    set own [file join $folder $part.spice]
    set part_status [catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] $part \
        $folder 2>@1} part_output]

    test listed-netlist-$part "build/netlist/$part.spice holds $part at its listed values" -body {
        if {$part_status} {
            error $part_output
        }
        mimga::sizing::deck_compare [mimga::sizing::deck_read $own] \
            [mimga::sizing::deck_read [file join $root build netlist $part.spice]]
    } -result {}
}

test instances-missing {a cell left out and a cell twice are reported} -body {
    instance_faults [instances [file join $cases twice.spice]] $connections
} -result {{xmix2: mixer on VDD VSS vcm gm_n gm_p lo_p lo_n mix_p mix_n, not VDD VSS vcm gm_p gm_n lo_p lo_n mix_p mix_n} {mixer: 2 instances} {sampler: 0 instances}}

test instances-garbled {a device line in the block's netlist fails} -body {
    instances [file join $cases device.spice]
} -returnCodes error -result {not a cell instance: 'Xm1 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1'}

test instances-missing-file {a missing netlist fails} -body {
    instances [file join $cases no_such.spice]
} -returnCodes error -match glob -result {cannot read *no_such.spice}

# ---------------------------------------------------------------------------
# Probe judges on written cases
# ---------------------------------------------------------------------------

set good [read_text [file join $cases probe_good.txt]]

# The case with one line replaced
proc variant {pattern replacement} {
    global good
    if {![regsub -line $pattern $good $replacement changed]} {
        error "variant: no line matches $pattern"
    }
    probe_read $changed
}

test case-good {the written case passes every judge} -body {
    set found [probe_read $good]
    list [edge_faults $found $sides] [label_faults $found [mimga::fe_path_inner]] \
        [route_mismatch $found gm_p gm_n 0.001] [clock_faults $found $clocks] \
        [block_ring_faults $found] [cell_faults $found {fe_path_gm_stage fe_path_mixer fe_path_sampler}]
} -result {{} {} ok {} {} {}}

test edge-inside-step {a pin a grid step inside the edge passes} -body {
    edge_faults [variant {^label VSS .*$} {label VSS m2 -29.905 39.205 -29.505 39.505 1}] {VSS top}
} -result {}

test edge-past-step {a pin just past a grid step inside the edge fails} -body {
    edge_faults [variant {^label VSS .*$} {label VSS m2 -29.905 39.2 -29.505 39.5 1}] {VSS top}
} -result {{VSS: 0.010 um from the top edge}}

test edge-into-ring {a pin that reaches into the ring fails} -body {
    edge_faults [variant {^label phi_a .*$} {label phi_a m3 237.905 -157.935 238.245 -157.325 1}] {phi_a bottom}
} -result {{phi_a: 0.010 um into the ring}}

test edge-low-metal {a pin on met1, or with no metal under it, fails} -body {
    edge_faults [variant {^label outa_p .*$} {label outa_p m1 387.295 -42.755 387.595 -41.255 0}] {outa_p right}
} -result {{outa_p: no m1 under its label} {outa_p: on m1, not above the ring}}

test edge-missing {a port with no label fails} -body {
    edge_faults [variant {^label inn .*$} {}] {inn top}
} -result {{inn: no label in the top cell}}

test label-missing {an inner net with no label, or none on metal, fails} -body {
    set found [probe_read [string map {"label gm_p m4 -16.552 3.060 -16.552 3.060 1" \
        "label gm_p m4 -16.552 3.060 -16.552 3.060 0"} [regsub -line {^label mix_n .*$} $good {}]]]
    label_faults $found [mimga::fe_path_inner]
} -result {{gm_p: no metal under its label} {mix_n: no label in the top cell}}

test edge-no-ring {port edges cannot be judged without the ring} -body {
    edge_faults [variant {^ringbox .*$} {}] {VSS top}
} -result {{no ring box}}

# gm_p has 10.0987 um2 of met4 in the case
foreach {name area result} {
    inside-first  10.1088 ok
    past-first    10.1099 {gm_p 10.1099 um2 against 10.0987 um2 on m4}
    inside-second 10.0887 ok
    past-second   10.0875 {gm_p 10.0875 um2 against 10.0987 um2 on m4}
} {
    test route-$name "gm_p met4 of $area um2 against 10.0987 within 0.1 %" -body {
        route_mismatch [variant {^route gm_p m4 .*$} "route gm_p m4 $area"] gm_p gm_n 0.001
    } -result $result
}

test route-layers {routes on different metals fail} -body {
    route_mismatch [variant {^route gm_n m2 .*$} {route gm_n m1 0.5626}] gm_p gm_n 0.001
} -result {gm_p on m2 m3 m4, gm_n on m1 m3 m4}

test route-missing {a net with no wiring fails} -body {
    set found [probe_read [regsub -all -line {^route mix_n .*$} $good {}]]
    route_mismatch $found mix_p mix_n 0.001
} -returnCodes error -result {no wiring of mix_n in the top cell}

test clock-over {a clock shape of any area over gm_stage fails} -body {
    clock_faults [probe_read "$good\nover lo_n m3 0.0001"] $clocks
} -result {{lo_n: 0.0001 um2 of m3 over gm_stage}}

test clock-unfound {a clock net whose shapes were not found fails} -body {
    clock_faults [variant {^clock rst_b .*$} {clock rst_b 0}] $clocks
} -result {{rst_b: no shape found}}

test ring-open {a ring cut on met1 and a side without contacts fail} -body {
    set open [regsub -line {^contacts ([0-9]+) [0-9]+ } [string map {"ring m1 1" "ring m1 0"} $good] {contacts \1 0 }]
    block_ring_faults [probe_read $open]
} -result {{m1: 0 closed rings around the cells, 1 expected} {no licon on the right side}}

test ring-twice {two closed tap rings around the cells fail} -body {
    block_ring_faults [variant {^ring tap 1$} {ring tap 2}]
} -result {{tap: 2 closed rings around the cells, 1 expected}}

test ring-net {a ring on another net fails} -body {
    block_ring_faults [variant {^ringnet .*$} {ringnet vcm}]
} -result {{the ring is on vcm, not VSS}}

test cells-twice {a cell placed twice, another changed and a stranger fail} -body {
    set found [probe_read [string map {"same fe_path_sampler 0" "same fe_path_sampler 1"} \
        "$good\ninstance fe_path_mixer 0 0 1 1 r0\ninstance pad 0 0 1 1 r0"]]
    cell_faults $found {fe_path_gm_stage fe_path_mixer fe_path_sampler}
} -result {{fe_path_mixer: placed 2 times} {fe_path_sampler: 1 polygons differ from its build} {pad: placed, not expected}}

test cells-missing {a cell left out fails} -body {
    cell_faults [variant {^instance fe_path_mixer .*$} {}] {fe_path_gm_stage fe_path_mixer fe_path_sampler}
} -result {{fe_path_mixer: placed 0 times}}

test probe-garbled {a probe line not understood fails} -body {
    probe_read "$good\nroute gm_p m4 ten"
} -returnCodes error -result {probe line not understood: 'route gm_p m4 ten'}

test probe-partial {probe output without clocks fails} -body {
    probe_read [regsub -all -line {^clock .*$} $good {}]
} -returnCodes error -result {probe output lacks its clocks}

test values-read {the generator property of a view gives its values} -body {
    view_values [file join $cases mixer_values.mag]
} -result {mixer {w 2.00 l 0.15 fingers 4 dummies 1}}

test values-missing {a view without the property fails} -body {
    view_values [file join $cases no_values.mag]
} -returnCodes error -match glob -result {no generator property in *no_values.mag}

test values-garbled {a property that is not a key-value list fails} -body {
    view_values [file join $cases garbled_values.mag]
} -returnCodes error -match glob -result {generator property of *garbled_values.mag is not a key-value list: {w 2.00 l}}

# ---------------------------------------------------------------------------
# Built block
# ---------------------------------------------------------------------------

test build {fe_path builds with no Magic DRC error} -body {
    lassign [build_cell fe_path $folder] status output
    if {![regexp {built fe_path: Magic DRC count ([0-9]+)} $output -> count]} {
        error "no DRC count in the build of fe_path: $output"
    }
    list $status $count
} -result {0 0}

foreach part $parts {
    test build-$part "$part builds on its own for the comparison" -body {
        lindex [build_cell $part $folder] 0
    } -result 0
}

set probe_status [catch {probe_block [file join $folder gds fe_path.gds]} probe_output]
if {!$probe_status} {
    set block [probe_read $probe_output]
    lassign [dict get $block box] x1 y1 x2 y2
    puts [format "fe_path block %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    dict for {cell placed} [dict get $block instances] {
        foreach entry $placed {
            lassign $entry cx1 cy1 cx2 cy2 trans
            puts [format "fe_path %s %.2f x %.2f um, %s" $cell [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}] $trans]
        }
    }
}

proc built {} {
    global probe_status probe_output block
    if {$probe_status} {
        error "probe of the built block failed: $probe_output"
    }
    return $block
}

test edges {every port is labelled on metal at its edge, outside the ring} -body {
    edge_faults [built] $sides
} -result {}

test inner-labels {gm_p, gm_n, mix_p and mix_n are labelled in the top cell} -body {
    label_faults [built] [mimga::fe_path_inner]
} -result {}

test gm-routes {gm_p and gm_n take the same metals with equal areas} -body {
    route_mismatch [built] gm_p gm_n 0.001
} -result ok

test mix-routes {mix_p and mix_n take the same metals with equal areas} -body {
    route_mismatch [built] mix_p mix_n 0.001
} -result ok

test input-routes {inp and inn take the same metals with equal areas} -body {
    route_mismatch [built] inp inn 0.001
} -result ok

test clocks-off-gm {no clock net has a shape over gm_stage} -body {
    clock_faults [built] $clocks
} -result {}

test ring {one closed p-tap ring on VSS holds the block} -body {
    block_ring_faults [built]
} -result {}

test cells {the three cells are placed once each, as built on their own} -body {
    cell_faults [built] {fe_path_gm_stage fe_path_mixer fe_path_sampler}
} -result {}

test cell-values {each placed cell was drawn at the values of its listed cell} -body {
    lmap part $parts {
        lassign [view_values [file join $folder mag fe_path_$part.mag]] generator values
        list $generator [expr {$values eq [mimga::cell_params $part]}]
    }
} -result {{gm_stage 1} {mixer 1} {sampler 1}}

test view-size {the block's own view stays under 50 KB} -body {
    expr {[file size [file join $folder mag fe_path.mag]] < 50000}
} -result 1

# ---------------------------------------------------------------------------
# Planted faults on the built block
# ---------------------------------------------------------------------------

# lo_n's riser stretched down into gm_stage's top band, above its met3
test planted-clock {a clock wire over gm_stage is found} -body {
    lassign [dict get [built] labels lo_n] - x1 - x2
    set gds [plant clock 70 20 $x1 1.0 $x2 7.0 add]
    set faults [clock_faults [probe_read [probe_block $gds]] $clocks]
    list [llength $faults] [string match {lo_n: * um2 of m3 over gm_stage} [lindex $faults 0]]
} -result {1 1}

# gm_p's route 0.2 um longer on met4, about 0.6 % of its area
test planted-route {a longer gm_p route is found} -body {
    set gds [plant route 71 20 -31.655 3.035 -31.355 3.5 add]
    route_mismatch [probe_read [probe_block $gds]] gm_p gm_n 0.001
} -match glob -result {gm_p * um2 against * um2 on m4}

# the ring cut through its tap, li and met1 on the left side
test planted-ring {a cut ring is found} -body {
    set gds [plant ring_tap 65 44 -91 -10 -88.5 -9 cut]
    file rename -force $gds [file join $folder planted_ring_step.gds]
    set step [file join $folder planted_ring_step.gds]
    foreach {name layer} {li 67 m1 68} {
        exec $env(PYTHON_EXE) [file join $folder plant.py] $step [file join $folder planted_ring_$name.gds] \
            $layer 20 -91 -10 -88.5 -9 cut
        set step [file join $folder planted_ring_$name.gds]
    }
    block_ring_faults [probe_read [probe_block $step]]
} -result {{tap: 0 closed rings around the cells, 1 expected} {li: 0 closed rings around the cells, 1 expected} {m1: 0 closed rings around the cells, 1 expected} {no contacts counted} {the ring is on -, not VSS}}

test probe-missing {a missing GDS fails the probe} -body {
    probe_block [file join $folder no_such.gds]
} -returnCodes error -match glob -result {probe: cannot read *no_such.gds*}

# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

set render [file join $root layout render.py]

test picture {the picture is at most 1000 x 800 pixels and 200 KB} -body {
    set png [file join $folder fe_path.png]
    exec $env(PYTHON_EXE) $render [file join $folder gds fe_path.gds] $png
    lassign [png_size $png] width height
    list [expr {$width <= 1000 && $height <= 800}] [expr {[file size $png] <= 200000}]
} -result {1 1}

test picture-past {a picture one pixel wider than 1000 is refused} -body {
    exec $env(PYTHON_EXE) $render [file join $folder gds fe_path.gds] [file join $folder wide.png] 1001 800
} -returnCodes error -result {render: a picture is at most 1000 by 800 pixels}

test picture-missing {a missing GDS is refused} -body {
    exec $env(PYTHON_EXE) $render [file join $folder no_such.gds] [file join $folder none.png]
} -returnCodes error -match glob -result {render: cannot read *no_such.gds*}

test picture-garbled {a file that is not a PNG fails} -body {
    png_size [file join $cases probe_good.txt]
} -returnCodes error -match glob -result {*probe_good.txt is not a PNG}

test picture-doc {doc/fe_path.png is at most 1000 x 800 pixels and 200 KB} -body {
    set png [file join $root doc fe_path.png]
    if {![file readable $png]} {
        error "no $png: run make fe-path-png"
    }
    lassign [png_size $png] width height
    list [expr {$width <= 1000 && $height <= 800}] [expr {[file size $png] <= 200000}]
} -result {1 1}

cleanupTests
