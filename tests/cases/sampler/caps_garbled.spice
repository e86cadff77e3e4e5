* a capacitor value in no unit
.subckt caps outa_p VSS
C0 outa_p VSS 0.84u
.ends
