** fe_path with a mixer twice, the second on swapped inputs, and no sampler
.subckt fe_path VDD VSS inp inn lo_p lo_n phi_a phi_b rst_a rst_b vcm outa_p outa_n outb_p outb_n
xgm VDD VSS inp inn gm_p gm_n gm_stage
xmix VDD VSS vcm gm_p gm_n lo_p lo_n mix_p mix_n mixer
xmix2 VDD VSS vcm gm_n gm_p lo_p lo_n mix_p mix_n mixer
.ends
