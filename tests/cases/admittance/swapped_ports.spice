* gm_stage with its outputs in the wrong order, tests/admittance.test
.subckt gm_stage VDD VSS inp inn outn outp
rp outp VSS 150k
rn outn VSS 200k
.ends gm_stage
