** fe_path with a device of its own
.subckt fe_path VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n
xgm VDD VSS inp inn gm_p gm_n gm_stage
Xm1 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
