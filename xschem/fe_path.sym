v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 310 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=inp dir=inout}
T {inp} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=inn dir=inout}
T {inn} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=lo_p dir=inout}
T {lo_p} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=lo_n dir=inout}
T {lo_n} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=phi_a dir=inout}
T {phi_a} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=phi_b dir=inout}
T {phi_b} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=rst_a dir=inout}
T {rst_a} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=rst_b dir=inout}
T {rst_b} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=vcm dir=inout}
T {vcm} -55 204 0 0 0.2 0.2 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=outa_p dir=inout}
T {outa_p} -55 224 0 0 0.2 0.2 {}
L 4 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=outa_n dir=inout}
T {outa_n} -55 244 0 0 0.2 0.2 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=outb_p dir=inout}
T {outb_p} -55 264 0 0 0.2 0.2 {}
L 4 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=outb_n dir=inout}
T {outb_n} -55 284 0 0 0.2 0.2 {}
