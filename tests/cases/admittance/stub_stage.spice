* stand-in for gm_stage with known admittance, tests/admittance.test
.subckt gm_stage VDD VSS inp inn outp outn
ip VDD outp 120u
rp outp VSS 150k
cp outp VSS 190f
in VDD outn 110u
rn outn VSS 200k
cn outn VSS 170f
cpn outp outn 5f
rinp inp VSS 100k
rinn inn VSS 100k
.ends gm_stage
