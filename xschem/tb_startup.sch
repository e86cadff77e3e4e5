v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_startup: bias core current of gm_stage after a VDD ramp from 0 V} -440 -260 0 0 0.3 0.3 {}
T {VDD ramps from 0 V in 1 us and in 100 us, every node starting at 0 V} -440 -220 0 0 0.2 0.2 {}
T {Ecm holds the outputs at the fraction vout_cm/vdd of VDD, so that they never drive the drains above a low supply} -440 -190 0 0 0.2 0.2 {}
T {Cinp and Cinn are 10 pF, so that the inputs reach their on-chip bias within the run} -440 -160 0 0 0.2 0.2 {}
C {gm_stage.sym} 400 -100 0 0 {name=xdut}
C {lab_pin.sym} 320 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -10 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 10 0 0 {name=l6 sig_type=std_logic lab=outn}
C {vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 \{tramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -400 30 0 0 {name=l8 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {gnd.sym} -300 30 0 0 {name=l10 lab=0}
C {capa.sym} -200 0 0 0 {name=Cinp m=1 value=10p footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=sp}
C {vsource.sym} -200 100 0 0 {name=Vsp value=0 savecurrent=false}
C {lab_pin.sym} -200 70 0 0 {name=l13 sig_type=std_logic lab=sp}
C {gnd.sym} -200 130 0 0 {name=l14 lab=0}
C {capa.sym} -100 0 0 0 {name=Cinn m=1 value=10p footprint=1206 device="ideal capacitor"}
C {lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=sn}
C {vsource.sym} -100 100 0 0 {name=Vsn value=0 savecurrent=false}
C {lab_pin.sym} -100 70 0 0 {name=l17 sig_type=std_logic lab=sn}
C {gnd.sym} -100 130 0 0 {name=l18 lab=0}
C {ammeter.sym} 0 0 0 0 {name=Vpp savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l20 sig_type=std_logic lab=cm}
C {ammeter.sym} 100 0 0 0 {name=Vpn savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 30 0 0 {name=l22 sig_type=std_logic lab=cm}
C {vcvs.sym} 240 100 0 0 {name=Ecm value="tcleval(\{[source $mimga::sized_file; dict get $mimga::sized vout_cm] / vdd\})"}
C {lab_pin.sym} 240 70 0 0 {name=l23 sig_type=std_logic lab=cm}
C {gnd.sym} 240 130 0 0 {name=l24 lab=0}
C {lab_pin.sym} 200 80 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 120 0 0 {name=l26 lab=0}
C {code_shown.sym} -440 200 0 0 {name=nodeset only_toplevel=false
value="tcleval(.nodeset v(xdut.vbp)=[source $mimga::sized_file; dict get $mimga::sized design vbp_guess])"}
C {code_shown.sym} -440 260 0 0 {name=control only_toplevel=false
value=".param tramp=1u
.control
set wr_singlescale
set wr_vecnames
set altshow
op
show m : l w nf m vgs vds vbs vdsat id > op_devices.txt
tran 50n 60u uic
show m : l w nf m vgs vds vbs vdsat id > fast_devices.txt
let idd = -i(vdd)
wrdata fast_supply.txt v(vdd) idd
alterparam tramp=100u
reset
tran 100n 1m 0 1u uic
show m : l w nf m vgs vds vbs vdsat id > slow_devices.txt
let idd = -i(vdd)
wrdata slow_supply.txt v(vdd) idd
.endc
"}
