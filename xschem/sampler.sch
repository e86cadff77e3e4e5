v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: every device of mimga::sampler_devices, sizes from the cell table} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=xphi_ap L="tcleval([mimga::sch xphi_ap.L])" W="tcleval([mimga::sch xphi_ap.W])" nf="tcleval([mimga::sch xphi_ap.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} -80 -30 0 1 {name=l2 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -80 0 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=xphi_an L="tcleval([mimga::sch xphi_an.L])" W="tcleval([mimga::sch xphi_an.W])" nf="tcleval([mimga::sch xphi_an.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=phi_a}
C {lab_pin.sym} 120 -30 0 1 {name=l6 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=xphi_bp L="tcleval([mimga::sch xphi_bp.L])" W="tcleval([mimga::sch xphi_bp.W])" nf="tcleval([mimga::sch xphi_bp.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=xphi_bn L="tcleval([mimga::sch xphi_bn.L])" W="tcleval([mimga::sch xphi_bn.W])" nf="tcleval([mimga::sch xphi_bn.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 520 -30 0 1 {name=l14 sig_type=std_logic lab=outb_n}
C {lab_pin.sym} 520 30 0 1 {name=l15 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=xrst_ap L="tcleval([mimga::sch xrst_ap.L])" W="tcleval([mimga::sch xrst_ap.W])" nf="tcleval([mimga::sch xrst_ap.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} -120 200 0 0 {name=l17 sig_type=std_logic lab=rst_a}
C {lab_pin.sym} -80 170 0 1 {name=l18 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} -80 230 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 200 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=xrst_an L="tcleval([mimga::sch xrst_an.L])" W="tcleval([mimga::sch xrst_an.W])" nf="tcleval([mimga::sch xrst_an.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 80 200 0 0 {name=l21 sig_type=std_logic lab=rst_a}
C {lab_pin.sym} 120 170 0 1 {name=l22 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 120 230 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 200 0 1 {name=l24 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=xrst_bp L="tcleval([mimga::sch xrst_bp.L])" W="tcleval([mimga::sch xrst_bp.W])" nf="tcleval([mimga::sch xrst_bp.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 320 170 0 1 {name=l26 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 200 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=xrst_bn L="tcleval([mimga::sch xrst_bn.L])" W="tcleval([mimga::sch xrst_bn.W])" nf="tcleval([mimga::sch xrst_bn.nf])" mult=1 model=nfet_01v8 spiceprefix=X ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 0 0 {name=l29 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 520 170 0 1 {name=l30 sig_type=std_logic lab=outb_n}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 200 0 1 {name=l32 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 400 0 0 {name=xcs_ap model=cap_mim_m3_1 W="tcleval([mimga::sch xcs_ap.W])" L="tcleval([mimga::sch xcs_ap.L])" MF="tcleval([mimga::sch xcs_ap.MF])" spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l33 sig_type=std_logic lab=outa_p}
C {lab_pin.sym} -100 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=xcs_an model=cap_mim_m3_1 W="tcleval([mimga::sch xcs_an.W])" L="tcleval([mimga::sch xcs_an.L])" MF="tcleval([mimga::sch xcs_an.MF])" spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l35 sig_type=std_logic lab=outa_n}
C {lab_pin.sym} 100 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=xcs_bp model=cap_mim_m3_1 W="tcleval([mimga::sch xcs_bp.W])" L="tcleval([mimga::sch xcs_bp.L])" MF="tcleval([mimga::sch xcs_bp.MF])" spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l37 sig_type=std_logic lab=outb_p}
C {lab_pin.sym} 300 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=xcs_bn model=cap_mim_m3_1 W="tcleval([mimga::sch xcs_bn.W])" L="tcleval([mimga::sch xcs_bn.L])" MF="tcleval([mimga::sch xcs_bn.MF])" spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l39 sig_type=std_logic lab=outb_n}
C {lab_pin.sym} 500 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=in_p}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=in_n}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=phi_a}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=phi_b}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=rst_a}
C {iopin.sym} -200 -220 0 0 {name=p9 lab=rst_b}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=outa_p}
C {iopin.sym} -200 -180 0 0 {name=p11 lab=outa_n}
C {iopin.sym} -200 -160 0 0 {name=p12 lab=outb_p}
C {iopin.sym} -200 -140 0 0 {name=p13 lab=outb_n}
