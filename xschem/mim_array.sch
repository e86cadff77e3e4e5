v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_array: one instance a unit, top plates on the c pins, sizes from the Mimga cell table} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=@NAMES@ model=cap_mim_m3_1 W="tcleval([mimga::sch W])" L="tcleval([mimga::sch L])" MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=@TOPS@}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=@BOTTOM@}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=@PINS@}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=@BOTTOM@}
