# Mimga

Mimga is a Tcl library of Magic layout primitives for SKY130 and the
frequency-domain receiver path built from them: a source-degenerated Gm
stage, a four-switch double-balanced passive mixer and a two-branch
integrate-and-reset sampler on MIM capacitors. The path is meant to be tiled
many times on a die shared with switching logic, so every copy comes out of
the generators identical, matched, guarded and signed off.

## 1 Use

Two commands set up and check everything on a fresh machine, from the
project's root:

    make          # netlists, layouts and testbench decks, then sign-off
    make test     # the tcltest suites, closing on "N passed, N failed"

`make` starts with `sizing/sizing.tcl`, which sizes the Gm stage from the
specification and ngspice sweeps of the kit, and writes
`build/sizing/params.tcl` and `build/sizing/report.txt`. The cell table
takes its sized cells from that file. Once gm_stage is built and
extracted, `tclsh sizing/path.tcl switches` reads the output admittance of
the extracted stage, sizes the mixer, phi and reset switches and writes
`build/sizing/path.tcl`, from which the mixer and the sampler take their
switches and the sampler its MIM units. After the mixer and the sampler are
extracted, `tclsh sizing/path.tcl report` writes the budget of the sampling
window to `build/sizing/path_report.txt`, with Cs read from the extracted
plates (`make path` runs both).
`make study` runs the comparison of
the two output forms (about 30 two-tone transients), which is not part of
the flow. `make test` first builds and extracts gm_stage, the mixer, the sampler
and fe_path and runs the path sizing, because some tests characterise them. `.ci/run`
installs what the flow needs,
runs `make test`, builds with `make build` and runs `signoff run
signoff/mimga.toml` once, then prints `signoff/pending` and its own
elapsed time.

## 2 Tools

The flow needs the tools below on PATH, with `PDK_ROOT` pointing at an
open_pdks install that holds sky130A.

| Tool    | Use                                                        |
|---------|------------------------------------------------------------|
| magic   | Cell generators in batch mode, GDS and .mag output         |
| xschem  | Schematics and symbols, netlists for LVS                   |
| klayout | Python module (`$PYTHON_EXE`), layout probes of the tests  |
| tclsh   | Tcl 8.6 with tcltest, the sizing script and the test suites |
| ngspice | Kit sweeps and corner runs of the sizing script            |
| signoff | Sign-off of DRC, LVS, extraction and the specification     |

`signoff` is the project's sign-off command and is needed to run `make`.
A run is signed off only when the last line that `signoff run
signoff/mimga.toml` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`, which is not a sign-off.

## 3 Cells

The generators live in `mimga/`, one per file, and `layout/cells.tcl`
lists the cells that are built and signed off, each at its default and at
a second size. Parameters are given as a Tcl key-value list.

| Generator  | Parameters (default)                                                                 | Ports                  |
|------------|--------------------------------------------------------------------------------------|------------------------|
| pfet_pair  | w 2.0, l 0.5, fingers 4, dummies 1, mode split                                       | ga gb da db sa sb      |
| pfet_pair  | mode shared                                                                          | ga gb da db s          |
| res_array  | w 1.41, l 4.0, units 4, legs 2, pattern mirror, connect series, dummies 1, body VSS, tie VSS, kind high | a1 a2 b1 b2 VSS |
| guard_ring | kind ptap, width 0.41, spacing 0.5, pitch 2.0, inner_w 6.0, inner_h 4.0, net VSS, well VDD, body body | VSS, VDD or VDD body |
| switch_quad | w 4.0, l 0.15, fingers 4, dummies 1, body body, well VDD                            | ip in op on lo_p lo_n body VDD |
| mim_array  | w 10, l 10, caps 4, units 4, dummies 1, bottom VSS                                   | c1 .. c4 VSS           |
| mos_row    | type pfet, w 2.0, l 0.5, fingers 4, dummies 1                                        | g d s                  |
| mim_pair   | w 5.7, l 5.7                                                                         | t1 b1 t2 b2            |
| mixer      | w 2.0, l 0.15, fingers 4, dummies 1 (sized: build/sizing/path.tcl)                   | VDD VSS vcm in_p in_n lo_p lo_n out_p out_n |
| sampler    | phi_w 2.0, phi_l 0.15, phi_fingers 4, reset_w 5.0, reset_l 0.15, reset_fingers 46, cap_w 16.0, cap_l 28.88, units 16, rows 4, dummies 0, quad_dummies 1 (sized: build/sizing/path.tcl) | VDD VSS vcm in_p in_n phi_a phi_b rst_a rst_b outa_p outa_n outb_p outb_n |
| fe_path    | the listed gm_stage, mixer and sampler, no parameters of its own                      | VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n |

pfet_pair places the two pfet_01v8 devices as A | B B | A. In split mode
each quarter sits in its own n-well with a tap ring on its own source, so
the body of each device follows its source. In shared mode both devices
share one n-well and one source net, for mirror pairs. Dummy gates at each
end of every strip are tied to the body. fingers counts the fingers of one
device and must be a multiple of 4, because every quarter starts and ends
on a source.

guard_ring draws a closed tap ring around a box, contacted to met1 on
every side by contact bars at the given pitch: a p-tap ring on the
substrate net (ptap), an n-tap ring in its own n-well band (nwell), or a
deep n-well under the box with an n-well ring over its edge and a p-tap
ring on the isolated p-well inside (dnw). The other generators call it for
their own rings.

switch_quad places the four nfet_01v8 switches of a double-balanced mixer
(ip to op and in to on on lo_p, ip to on and in to op on lo_n) in two rows
inside one deep n-well. The second row is the first turned by 180 degrees,
so each phase drives one switch in each row and both phases see the same
wiring. The isolated p-well is its own port (body), tied through its p-tap
ring, and the deep n-well ring is on well.

mim_array draws cap_mim_m3_1 units in rows, each capacitor's units placed
in pairs point-symmetric about the array centre, so that every capacitor
has its centroid there. Each top plate reaches its own metal4 track and a
metal5 trunk, all of equal length, and the bottom plates share one metal3
plane on the bottom net. Rings of dummy units, tied to the bottom net,
surround the array.

res_array draws res_high_po units of one of the kit's widths in a row,
ordered a b b a (mirror) or a b a b (alternate), with their units in series
or in parallel and dummy units at both ends tied to the tie net. The array
sits in a p-tap ring on the body net. l is the length that Magic extracts
for one unit. kind xhigh draws res_xhigh_po units in place of res_high_po.
Each unit reaches its track through a met1 stub as wide as its head and a
row of via1 cuts, so that the links of a series chain add little to it.

mos_row draws one pfet_01v8 or nfet_01v8 of an even number of fingers of
width w in one strip, with dummy gates tied to the body at both ends. The
body is the source, tied through a tap ring (an n-tap ring in the device's
own n-well for a pfet, a p-tap ring for an nfet). The gate and source
tracks lie above the ring and the drain track below it, all on metal3.

mim_pair draws two equal cap_mim_m3_1 capacitors side by side, each with
its own bottom plate, for the cross-coupled capacitors of a differential
stage. Top plates reach metal3 tracks above, bottom plates tracks below.

mixer (`layout/mixer.tcl`) draws the four nfet_01v8 switches of the
double-balanced mixer from the rows and rings of the switch quad, in_p to
out_p and in_n to out_n on lo_p, in_p to out_n and in_n to out_p on lo_n.
The isolated p-well is tied to vcm through its p-tap ring, the deep n-well
to VDD through its n-well ring, and an outer p-tap ring on VSS surrounds
both. Every phase shape has an image turned by 180 degrees about the
quad's centre, so that lo_p and lo_n each couple equally to out_p and
out_n. The inputs leave on metal2 at the left edge, facing the Gm stage,
the outputs on metal3 at the right edge, facing the sampler, the phases
on metal3 at the top and vcm, VDD and VSS at the bottom. The switch size
is the mixer entry of `build/sizing/path.tcl`.

sampler (`layout/sampler.tcl`) holds the four Cs of branches A and B in one
MIM array of four capacitors in its common-centroid order, 16 units of
16.00 × 28.88 µm a plate in four rows, with the bottom plates on VSS. Below
the array one band holds the phi and reset switches as two pairs of
switch-quad rows, the phi rows between the reset rows so that each phi
drain meets its own reset drain, in one deep n-well on VDD with the p-well
tied to vcm and an outer p-tap ring on VSS around the cell. The clocks
enter at the top edge on metal2 under the VSS bottom plate and never run
near a top plate. The inputs are on metal3 at the left edge, facing the
mixer, the plates leave at the right edge, and vcm, VDD and VSS are at the
bottom. sampler_small has plates of 18.00 µm units. The sized values are
the sampler entry of `build/sizing/path.tcl`, whose unit length the path
sizing sets from the kit's MIM model so that 16 units make the design's
15 pF at tt.

## 4 Blocks

fe_path (`layout/fe_path.tcl`, `xschem/fe_path.sch`) places one each of
the listed gm_stage, mixer and sampler side by side in the signal's order
and holds nothing of its own but wiring and a p-tap ring on VSS around the
block. gm_stage sits at the left with its ports up, the mixer above its
outputs turned so that its inputs face them, and the sampler at the right,
mirrored top to bottom so that its inputs come out near the mixer. The
routes from outp and outn to the mixer (nets gm_p and gm_n) are mirror
images of each other, 32.8 µm of 0.3 µm metal4 each, because they add to
C_out, which the LO recharges at every edge. The mixer outputs reach the
sampler on mix_p and mix_n, equal in length and layers. The four inner
nets are labelled in the top cell, where the droop bench probes them.
lo_p and lo_n come in from the top edge and the sampler clocks from the
bottom edge, and no clock line runs over gm_stage. The block measures
477.90 × 197.44 µm (94,358 µm²), against the 300 × 300 µm of the plan
(`signoff/pending`), and `make fe-path-png` draws `doc/fe_path.png` from
its GDS.

| Port                           | Function                                 |
|--------------------------------|------------------------------------------|
| VDD, VSS                       | 1.8 V supply and ground                  |
| inp, inn                       | Differential RF input, AC coupled outside |
| lo_p, lo_n                     | Mixer clocks                             |
| phi_a, phi_b, rst_a, rst_b     | Sampler clocks                           |
| vcm                            | Sampler reset level and mixer p-well     |
| outa_p, outa_n, outb_p, outb_n | Held sampler voltages                    |

gm_stage is placed and routed by `layout/gm_stage.tcl` from the primitives
above, at the sizes of `build/sizing/params.tcl`. The input pair, its legs,
the tail, the weak loads, the gate resistors and the neutralization
capacitors form the centre column. The constant-gm core and its start-up
sit on the left, the tail filter and the replica on the right. Each placed
cell is a subcell of its own. Nets between columns run on metal4 trunks in
four channels, joined below the columns where a net uses more than one
channel, and neighbours in a column are joined by metal4 straps. The tail
gate (vbt) is joined above the columns instead, between the tail and the
tail filter at the top of their columns, so that its trunks stay short:
any capacitance from vbt to a net other than VDD turns supply ripple into
tail current. No other
net crosses the input pair or the legs. The block sits in a p-tap ring on
VSS, and its ports are labelled on metal4 at the top edge.

| Port       | Function                                         |
|------------|--------------------------------------------------|
| VDD, VSS   | 1.8 V supply and ground                          |
| inp, inn   | Differential input, biased on chip, AC coupled   |
| outp, outn | Differential output current                      |

The gm bench (`xschem/tb_gm.sch`, netlisted to `build/decks/gm.spice` by
`xschem/deck.tcl`, figures by `benches/gm_post.tcl`) holds the outputs on
ideal sources at vout_cm and prints gm_ms, idd_ma, bw_mhz, rise_db and
vds_margin_mv. The noise bench (`xschem/tb_noise.sch`, figures by
`benches/noise_post.tcl`) holds the outputs in the same way and prints
in_pa, the density of iop − ion at 100 MHz, and fcorner_mhz. `signoff run`
runs every bench on the extracted stage at every corner. The startup bench
(`xschem/tb_startup.sch`, figures by `benches/startup_post.tcl`) ramps VDD
from 0 V in 1 µs and in 100 µs and prints bias_ratio, the smaller end
current of the core over its .op value, and bias_ua.

The iip3 bench (`xschem/tb_iip3.sch`, figures by `benches/iip3_post.tcl`)
drives two tones at 99 and 101 MHz in antiphase, runs two transients at
−16 and −10 dBm a tone (50 Ω reference) and prints iip3_dbm and
im3_slope, the rise of the third-order products in dB per dB. The bench
runs in a short form, 160 ps steps at reltol 1e-5, about 2.5 core-minutes
a corner on the extracted stage. `make iip3-step` reruns the study that
chose it (`sizing/iip3_step.txt`), and `make iip3-fine` runs the 10 ps
form at every corner for characterisation, about 20 core-minutes a
corner.
The psrr bench (`xschem/tb_psrr.sch`) puts AC ripple on VDD with the
inputs held and prints psrr_db = 20·log10(|Gm(20 MHz)|·v_ripple/|iop −
ion|); without mismatch that figure reads only the symmetry of the
layout, and its Monte Carlo rows carry the real one.

The path benches take their clocks from `benches/clocks.tcl`, which holds
the phases of one period of the two sampler branches and the LO (Ti =
20 ns, tr = 2 ns, tg = 125 ps, t_d = 0.4 ns, the LO at 500 MHz and its
first hand-over 0.75 ns after each phi fall), refuses a table that breaks
the rules of Mimga Architecture, Section 1.3, and writes the PWL sources
of lo_p, lo_n, phi_a, phi_b, rst_a and rst_b:

    source benches/clocks.tcl
    set table [mimga::clocks::table -f_lo 250e6 -skew shrink -periods 3]
    puts [mimga::clocks::pwl $table]

The sampler bench (`xschem/tb_sampler.sch`, stimulus by
`benches/sampler_deck.tcl`, figures by `benches/sampler_post.tcl`) joins
the extracted mixer and sampler on that clock table. Ideal square-wave
currents stand for gm_stage, each half's DC current plus the full-scale
signal current of `build/sizing/path.tcl`, each source beside a capacitor
of the stage's part of C_out. The deck picks the row of the corner it runs
at from the temperature and the kit's MIM corner and marks it, and the
post script refuses a run whose row is not that of its corner. The sources
ramp up over 1 ns from .ic levels at vcm, the first two windows are
discarded, and the signal stops at the end of branch A's second window.
The bench prints swing_mv (A after that window), hold_droop_lsb (the change
of A's held level until its reset rises), residue_lsb (A after its next
window, which has no signal) and ramp_v (the highest plate). A variant deck
of the same schematic is made with `tclsh xschem/deck.tcl sampler -as
sampler_lo50 -options "-f_lo 50e6"`, and the [vars] entry sampler_deck of
`signoff/mimga.toml` names the deck that the bench runs.

The droop bench (`xschem/tb_droop.sch`, stimulus by
`benches/droop_deck.tcl`, figures by `benches/droop_post.tcl`) runs the
extracted fe_path on the same clock table with the RF input at rest. Every
node of the sampler path starts at vcm from .ic in A's first reset, and the
first period is discarded. An ideal
pulse just after A's dump puts a full-scale differential charge on A's
plates, raised by the decay that the path sizing expects, and the decay of
A's level over its window gives τ and droop_pct = 1 − (τ/T)(1 − e^(−T/τ)).
B then integrates a window with no input after the hand-over, and its held
level is carry_lsb, with A ending near the full-scale differential. iout_end_ratio is the slope
of B's common mode at the top of its ramp over the slope 1.3 ns into its
window, gap_v the highest gm_stage output from B's last LO period to the end
of the next dump, and gap_margin_mv the collapse level of the corner less
gap_v. After the transient two operating points hold the gm_stage outputs
at the top of B's ramp, moved 10 mV apart each way, and rocs_ns is
Ro = 2·Δv/Δ(iop − ion) times the least extracted plate. The deck parameter
skew moves every clock edge by skew·t_skew, later for a rise, so 1 widens
and −1 shrinks every gap (the rows with `at = {skew = [-1, 1]}`). Options
of the deck (`-f_lo`, `-t_d`, `-read end|handover`, `-discard`,
`-max_step`) make its variants, and its largest step is the one that
`make droop-step` chose (`sizing/droop_step.txt`). `make droop-lo` runs the
bench at 50, 100, 250 and 500 MHz at tt and ff_hot and the carry once with
t_d = 0, outside CI.

`MIMGA_CELL=pfet_pair MIMGA_PARAMS="fingers 8" magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl` builds a
listed cell at other values while designing.

## 5 Repository

| Folder   | Contents                                                      |
|----------|---------------------------------------------------------------|
| mimga/   | Magic Tcl cell generators                                     |
| sizing/  | Sizing scripts of the stage and the path, their equations, the output-form study and the step studies |
| layout/  | Cell table, the Magic build script, the floor plans of gm_stage, the mixer, the sampler and fe_path, and the picture script |
| benches/ | Post scripts that read the testbenches' runs, the clock table |
| xschem/  | Schematics, symbols, testbenches and the netlisting scripts   |
| signoff/ | Sign-off configuration, the locked limits, the pending list   |
| tests/   | tcltest suites, test inputs (cases) and planted faults        |
| doc/     | Sizing study and design review table                          |

The sized point and the choice of the output form are described in
`doc/sizing.rst`, and the findings that shaped the design in
`doc/design_review.rst`.
