v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_quad: sizes from the Mimga cell table} -200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M1 L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -80 -30 0 1 {name=l2 sig_type=std_logic lab=op}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=ip}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=ip}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 L="tcleval([mimga::sch L])" W="tcleval([mimga::sch W])" nf="tcleval([mimga::sch nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 30 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=body}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=ip}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=in}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=op}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=on}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=lo_p}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=lo_n}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=body}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=VDD}
