v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 20 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
