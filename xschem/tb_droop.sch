v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_droop: droop, carry, delivered current, Ro and gap of the path} -440 -260 0 0 0.3 0.3 {}
T {extracted fe_path, RF input at rest, A preloaded by an ideal pulse, clock table with the dump and the skew parameter} -440 -220 0 0 0.2 0.2 {}
C {fe_path.sym} 400 100 0 0 {name=xdut}
C {lab_pin.sym} 320 110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 170 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 190 0 0 {name=l5 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 210 0 0 {name=l6 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 320 230 0 0 {name=l7 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 320 250 0 0 {name=l8 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 320 270 0 0 {name=l9 sig_type=std_logic lab=rst_a}
C {lab_pin.sym} 320 290 0 0 {name=l10 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 320 310 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 330 0 0 {name=l12 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} 320 350 0 0 {name=l13 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 320 370 0 0 {name=l14 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 320 390 0 0 {name=l15 sig_type=std_logic lab=outb_n}
C {code_shown.sym} -440 200 0 0 {name=stimulus only_toplevel=false
value="tcleval([source [file join $mimga_root benches droop_deck.tcl]][mimga::droop_bench::deck_stimulus])"}
