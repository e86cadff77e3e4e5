v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe_path: gm_stage, mixer and sampler; the cells are netlisted as their listed cells} -400 -420 0 0 0.3 0.3 {}
T {Each symbol is embedded with a spice_sym_def, so that the LVS netlist names the cells and the sign-off reads them from their own netlists} -400 -380 0 0 0.2 0.2 {}
C {gm_stage.sym} 0 0 0 0 {name=xgm embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="** gm_stage: netlist of the listed cell gm_stage, supplied at sign-off"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 140 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=inp dir=inout}
T {inp} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=inn dir=inout}
T {inn} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=outp dir=inout}
T {outp} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=outn dir=inout}
T {outn} -55 104 0 0 0.2 0.2 {}
]
C {lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 50 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 70 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 90 0 0 {name=l5 sig_type=std_logic lab=gm_p}
C {lab_pin.sym} -80 110 0 0 {name=l6 sig_type=std_logic lab=gm_n}
C {mixer.sym} 400 0 0 0 {name=xmix embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="** mixer: netlist of the listed cell mixer, supplied at sign-off"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 180 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcm dir=inout}
T {vcm} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=in_p dir=inout}
T {in_p} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=in_n dir=inout}
T {in_n} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=lo_p dir=inout}
T {lo_p} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=lo_n dir=inout}
T {lo_n} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=out_p dir=inout}
T {out_p} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=out_n dir=inout}
T {out_n} -55 164 0 0 0.2 0.2 {}
]
C {lab_pin.sym} 320 10 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 70 0 0 {name=l10 sig_type=std_logic lab=gm_p}
C {lab_pin.sym} 320 90 0 0 {name=l11 sig_type=std_logic lab=gm_n}
C {lab_pin.sym} 320 110 0 0 {name=l12 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 130 0 0 {name=l13 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 320 150 0 0 {name=l14 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=mix_n}
C {sampler.sym} 800 0 0 0 {name=xsamp embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_sym_def="** sampler: netlist of the listed cell sampler, supplied at sign-off"
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 270 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcm dir=inout}
T {vcm} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=in_p dir=inout}
T {in_p} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=in_n dir=inout}
T {in_n} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=phi_a dir=inout}
T {phi_a} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=phi_b dir=inout}
T {phi_b} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=rst_a dir=inout}
T {rst_a} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=rst_b dir=inout}
T {rst_b} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=outa_p dir=inout}
T {outa_p} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=outa_n dir=inout}
T {outa_n} -55 204 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=outb_p dir=inout}
T {outb_p} -55 224 0 0 0.2 0.2 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=outb_n dir=inout}
T {outb_n} -55 244 0 0 0.2 0.2 {}
]
C {lab_pin.sym} 720 10 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 50 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 70 0 0 {name=l19 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 720 90 0 0 {name=l20 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 720 110 0 0 {name=l21 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 720 130 0 0 {name=l22 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 720 150 0 0 {name=l23 sig_type=std_logic lab=rst_a}
C {lab_pin.sym} 720 170 0 0 {name=l24 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 720 190 0 0 {name=l25 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} 720 210 0 0 {name=l26 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 720 230 0 0 {name=l27 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 720 250 0 0 {name=l28 sig_type=std_logic lab=outb_n}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=lo_p}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=lo_n}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=phi_a}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=phi_b}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=rst_a}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=rst_b}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=vcm}
C {iopin.sym} -400 -120 0 0 {name=p12 lab=outa_p}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=outa_n}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=outb_p}
C {iopin.sym} -400 -60 0 0 {name=p15 lab=outb_n}
