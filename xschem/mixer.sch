v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer: every switch of mimga::mixer_devices, sizes from the cell table} -200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=xm1 L="tcleval([mimga::sch xm1.L])" W="tcleval([mimga::sch xm1.W])" nf="tcleval([mimga::sch xm1.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -80 -30 0 1 {name=l2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=xm2 L="tcleval([mimga::sch xm2.L])" W="tcleval([mimga::sch xm2.W])" nf="tcleval([mimga::sch xm2.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=xm3 L="tcleval([mimga::sch xm3.L])" W="tcleval([mimga::sch xm3.W])" nf="tcleval([mimga::sch xm3.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=xm4 L="tcleval([mimga::sch xm4.L])" W="tcleval([mimga::sch xm4.W])" nf="tcleval([mimga::sch xm4.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 30 0 1 {name=l15 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=in_p}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=in_n}
C {iopin.sym} -200 -180 0 0 {name=p6 lab=lo_p}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=lo_n}
C {iopin.sym} -200 -140 0 0 {name=p8 lab=out_p}
C {iopin.sym} -200 -120 0 0 {name=p9 lab=out_n}
