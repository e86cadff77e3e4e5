* a netlist without gm_stage, tests/admittance.test
.subckt gm_core VDD VSS inp inn outp outn
rp outp VSS 150k
rn outn VSS 200k
.ends gm_core
