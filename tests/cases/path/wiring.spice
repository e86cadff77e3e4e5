* wiring of in_p in pieces, for tests/path.test
.subckt mixer in_p in_n out_p
Cw0 in_p VSS 1.0e-15
Cw1 in_p__label0xt1 in_n 2.0e-15
Cw2 VSS in_p__a_10_20t3 5.0e-16
Cw3 in_n VSS 4.0e-15
R0 in_p in_p__label0xt1 1.5
.ends
