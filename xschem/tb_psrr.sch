v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_psrr: supply rejection of gm_stage at 20 MHz} -440 -260 0 0 0.3 0.3 {}
T {inputs held through ideal capacitors on their sources, outputs on ideal sources at vout_cm behind 0 V probes; first Gm from the inputs, then ripple on VDD} -440 -220 0 0 0.2 0.2 {}
C {gm_stage.sym} 400 -100 0 0 {name=xdut}
C {lab_pin.sym} 320 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -10 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=outn}
C {vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\} ac 0" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -400 30 0 0 {name=l8 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {gnd.sym} -300 30 0 0 {name=l10 lab=0}
C {capa.sym} -200 0 0 0 {name=Cinp m=1 value=1 footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=sp}
C {vsource.sym} -200 100 0 0 {name=Vsp value="0 ac 0.5" savecurrent=false}
C {lab_pin.sym} -200 70 0 0 {name=l13 sig_type=std_logic lab=sp}
C {gnd.sym} -200 130 0 0 {name=l14 lab=0}
C {capa.sym} -100 0 0 0 {name=Cinn m=1 value=1 footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=sn}
C {vsource.sym} -100 100 0 0 {name=Vsn value="0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -100 70 0 0 {name=l17 sig_type=std_logic lab=sn}
C {gnd.sym} -100 130 0 0 {name=l18 lab=0}
C {ammeter.sym} 0 0 0 0 {name=Vpp savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l20 sig_type=std_logic lab=cm}
C {ammeter.sym} 100 0 0 0 {name=Vpn savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 30 0 0 {name=l22 sig_type=std_logic lab=cm}
C {vsource.sym} 200 100 0 0 {name=Vcm value="tcleval([source $mimga::sized_file; dict get $mimga::sized vout_cm])" savecurrent=false}
C {lab_pin.sym} 200 70 0 0 {name=l23 sig_type=std_logic lab=cm}
C {gnd.sym} 200 130 0 0 {name=l24 lab=0}
C {code_shown.sym} -440 200 0 0 {name=control only_toplevel=false
value=".control
set wr_singlescale
set wr_vecnames
op
* Gm at 20 MHz from the differential input, VDD quiet
ac lin 1 20e6 20e6
let gm20 = abs((i(vpp) - i(vpn)) / (v(inp) - v(inn)))
* inputs held, 1 V of ripple on VDD
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac lin 1 20e6 20e6
let ripple = abs(v(vdd))
let diff = abs(i(vpp) - i(vpn))
let tail = abs(i(vpp) + i(vpn))
let gm_ms = 1000 * ac1.gm20
let diff_na = 1e9 * diff
let tail_ratio = tail / (ac1.gm20 * ripple)
let psrr_db = 20 * log10(ac1.gm20 * ripple / diff)
print gm_ms diff_na tail_ratio
print psrr_db
.endc
"}
