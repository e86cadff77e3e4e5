* a garbled capacitance on in_p, for tests/path.test
.subckt mixer in_p in_n
Cw0 in_p VSS 1.0fF
.ends
