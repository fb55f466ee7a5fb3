v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PDB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CLK dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CK} -55 -26 0 0 0.2 0.2 {}
T {PDB} -55 14 0 0 0.2 0.2 {}
T {CLK} 28 -6 0 0 0.2 0.2 {}
T {VDD} -12 -46 0 0 0.2 0.2 {}
T {VSS} -12 34 0 0 0.2 0.2 {}
T {@name} 62 -66 0 0 0.2 0.2 {}
T {@symname} -60 54 0 0 0.15 0.15 {}
