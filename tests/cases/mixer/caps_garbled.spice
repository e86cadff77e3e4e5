* mixer extraction with one capacitor value cut short
.subckt mixer VDD VSS vcm in_p in_n lo_p lo_n out_p out_n
C0 lo_p out_p 0.40733f
C1 lo_p out_n 0.4O733f
C2 lo_n out_p 0.40512f
.ends
