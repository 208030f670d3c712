v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VNEG dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=VPOS dir=out}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {VPOS} 35 -25 0 1 0.15 0.15 {}
T {VNEG} 35 15 0 1 0.15 0.15 {}
T {VDD} 5 -65 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
