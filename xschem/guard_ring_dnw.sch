v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_ring_dnw: a ring holds no device, only its nets} -200 -220 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=body}
