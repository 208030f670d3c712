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
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=PAD dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=TT dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VT dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=TEN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {PAD} -35 -40 0 0 0.15 0.15 {}
T {VT} -35 -10 0 0 0.15 0.15 {}
T {TEN} -35 20 0 0 0.15 0.15 {}
T {TT} 35 -35 0 1 0.15 0.15 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
