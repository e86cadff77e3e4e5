v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_iip3: two-tone third-order intercept of gm_stage} -440 -300 0 0 0.3 0.3 {}
T {two tones at f1 and f2 of differential peak amplitude tone each drive inp and inn in antiphase through ideal capacitors} -440 -260 0 0 0.2 0.2 {}
T {outputs on an ideal source at vout_cm behind 0 V probes, never on a capacitor (finding R8 of the design review)} -440 -230 0 0 0.2 0.2 {}
T {two transients at input levels p_low and p_high, 6 dB apart; each sine carries its DC inside sin()} -440 -200 0 0 0.2 0.2 {}
C {gm_stage.sym} 400 -100 0 0 {name=xdut}
C {lab_pin.sym} 320 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -10 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=outn}
C {vsource.sym} -400 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -400 30 0 0 {name=l8 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {gnd.sym} -300 30 0 0 {name=l10 lab=0}
C {capa.sym} -200 0 0 0 {name=Cinp m=1 value=1 footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=sp}
C {vsource.sym} -200 100 0 0 {name=Vp1 value="sin(0 \{tone/2\} \{f1\})" savecurrent=false}
C {lab_pin.sym} -200 70 0 0 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} -200 130 0 0 {name=l14 sig_type=std_logic lab=sp2}
C {vsource.sym} -200 200 0 0 {name=Vp2 value="sin(0 \{tone/2\} \{f2\})" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l15 sig_type=std_logic lab=sp2}
C {gnd.sym} -200 230 0 0 {name=l16 lab=0}
C {capa.sym} -100 0 0 0 {name=Cinn m=1 value=1 footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -100 -30 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 30 0 0 {name=l18 sig_type=std_logic lab=sn}
C {vsource.sym} -100 100 0 0 {name=Vn1 value="sin(0 \{-tone/2\} \{f1\})" savecurrent=false}
C {lab_pin.sym} -100 70 0 0 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} -100 130 0 0 {name=l20 sig_type=std_logic lab=sn2}
C {vsource.sym} -100 200 0 0 {name=Vn2 value="sin(0 \{-tone/2\} \{f2\})" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l21 sig_type=std_logic lab=sn2}
C {gnd.sym} -100 230 0 0 {name=l22 lab=0}
C {ammeter.sym} 0 0 0 0 {name=Vpp savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l24 sig_type=std_logic lab=cm}
C {ammeter.sym} 100 0 0 0 {name=Vpn savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 30 0 0 {name=l26 sig_type=std_logic lab=cm}
C {vsource.sym} 200 100 0 0 {name=Vcm value="tcleval([source $mimga::sized_file; dict get $mimga::sized vout_cm])" savecurrent=false}
C {lab_pin.sym} 200 70 0 0 {name=l27 sig_type=std_logic lab=cm}
C {gnd.sym} 200 130 0 0 {name=l28 lab=0}
C {code_shown.sym} -440 300 0 0 {name=control only_toplevel=false
value="* tones in Hz, levels in dBm of each tone on 50 ohm; tone is the
* differential peak amplitude of one tone, A with A^2/(2 50 ohm) = P
.param f1=99e6 f2=101e6 p_low=-16 p_high=-10 p_in=p_low
.param tone=\{sqrt(2 * 50 * 1e-3 * pow(10, p_in / 10))\}
.csparam f1=f1
.csparam f2=f2
.csparam p_low=p_low
.csparam p_high=p_high
* short form: a 160 ps step at reltol 1e-5, the cheapest setting that keeps
* both figures at tt and ss_cold within 0.1 dB and 0.05 dB/dB of a 10 ps
* step at reltol 1e-6 (sizing/iip3_step.txt); make iip3-fine runs that.
* The output is written every step from 50 ns, a settling time, over 1 us,
* one period of the 1 MHz
* grid of the tones and of their third-order products. Gear integration:
* the trapezoidal rule rings on the extracted wiring and takes four times
* the Newton iterations. KLU solves the wiring's large sparse matrix.
.options reltol=1e-5 interp method=gear klu
.control
set wr_singlescale
set wr_vecnames
echo \\"f1 = $&f1\\" > tones.txt
echo \\"f2 = $&f2\\" >> tones.txt
echo \\"p_low = $&p_low\\" >> tones.txt
echo \\"p_high = $&p_high\\" >> tones.txt
* only the output currents are kept, since every node of the extracted
* wiring over 100,000 points would take gigabytes; reset clears a save
alterparam p_in = $&p_low
reset
save i(vpp) i(vpn)
tran 160p 1.05u 50n 160p
let idiff = i(vpp) - i(vpn)
wrdata tone_low.txt idiff
alterparam p_in = $&p_high
reset
save i(vpp) i(vpn)
tran 160p 1.05u 50n 160p
let idiff = i(vpp) - i(vpn)
wrdata tone_high.txt idiff
.endc
"}
