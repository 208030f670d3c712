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
L 4 -40 -60 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -20 70 -20 55 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=B dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=SEL dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {A} -35 -40 0 0 0.15 0.15 {}
T {B} -35 20 0 0 0.15 0.15 {}
T {OUT} 35 -5 0 1 0.15 0.15 {}
T {SEL} -30 45 0 0 0.15 0.15 {}
T {VDD} 5 -65 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
