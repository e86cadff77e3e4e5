* two plates of two units each, and two reset fingers a plate
.subckt rc_small VDD VSS vcm rst_a outa_p outa_n
X0 outa_p__t1 VSS sky130_fd_pr__cap_mim_m3_1 l=28.88 w=16
X1 outa_p__t2 VSS sky130_fd_pr__cap_mim_m3_1 l=28.88 w=16
X2 outa_p__d1 rst_a vcm__s1 vcm__s1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 outa_p__d2 rst_a vcm__s2 vcm__s2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 outa_p__t1 outa_p__m 2.0
R1 outa_p__t2 outa_p__m 2.0
R2 outa_p__m outa_p__d1 1.0
R3 outa_p__m outa_p__d2 1.0
R4 vcm__s1 vcm 0.5
R5 vcm__s2 vcm 0.5
X4 outa_n__t1 VSS sky130_fd_pr__cap_mim_m3_1 l=28.88 w=16
X5 outa_n__t2 VSS sky130_fd_pr__cap_mim_m3_1 l=28.88 w=16
X6 outa_n__d1 rst_a vcm__s3 vcm__s3 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R6 outa_n__t1 outa_n__d1 1.0
R7 outa_n__t2 outa_n__d1 3.0
R8 vcm__s3 vcm 0.25
.ends
