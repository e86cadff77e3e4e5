v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_sampler: swing, reset residue, hold droop and ramp of the sampler} -440 -260 0 0 0.3 0.3 {}
T {extracted mixer and sampler, ideal square-wave currents with the gm_stage share of C_out, clock table with the dump} -440 -220 0 0 0.2 0.2 {}
C {mixer.sym} 400 -100 0 0 {name=xmix}
C {lab_pin.sym} 320 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 320 -10 0 0 {name=l5 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 320 50 0 0 {name=l8 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 320 70 0 0 {name=l9 sig_type=std_logic lab=mix_n}
C {sampler.sym} 400 200 0 0 {name=xsam}
C {lab_pin.sym} 320 210 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 320 290 0 0 {name=l14 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 320 310 0 0 {name=l15 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 320 330 0 0 {name=l16 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 320 350 0 0 {name=l17 sig_type=std_logic lab=rst_a}
C {lab_pin.sym} 320 370 0 0 {name=l18 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 320 390 0 0 {name=l19 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} 320 410 0 0 {name=l20 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 320 430 0 0 {name=l21 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 320 450 0 0 {name=l22 sig_type=std_logic lab=outb_n}
C {code_shown.sym} -440 200 0 0 {name=stimulus only_toplevel=false
value="tcleval([source [file join $mimga_root benches sampler_deck.tcl]][mimga::sampler_bench::deck_stimulus])"}
