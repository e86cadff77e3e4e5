v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet_pair_shared: sizes from the Mimga cell table} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MA L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=pfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=ga}
C {lab_pin.sym} -80 -30 0 1 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=da}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MB L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=pfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=gb}
C {lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=db}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=s}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=ga}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=gb}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=da}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=db}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=s}
