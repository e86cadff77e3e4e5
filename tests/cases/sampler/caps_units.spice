* plate capacitance in both of Magic's units
.subckt caps outa_p outa_n VSS
C0 outa_p VSS 0.84p
C1 outa_n VSS 839.5f
C2 outa_p outa_n 0.5f
C3 outa_n outa_p 1.5f
C4 outa_p outa_p 2.0f
.ends
