* gm_stage calling a device that no kit holds, tests/admittance.test
.subckt gm_stage VDD VSS inp inn outp outn
xbad outp outn nokit_device
rp outp VSS 150k
rn outn VSS 200k
.ends gm_stage
