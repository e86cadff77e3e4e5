v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_array: one instance a unit, sizes from the Mimga cell table} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 0 0 0 {name=@A_NAME@ L="tcleval([mimga::sch L])" model="tcleval([mimga::sch model])" mult=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=@A_TOP@}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=@A_BOTTOM@}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=@B_NAME@ L="tcleval([mimga::sch L])" model="tcleval([mimga::sch model])" mult=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=@B_TOP@}
C {lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=@B_BOTTOM@}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=a1}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=a2}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=b1}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=b2}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
