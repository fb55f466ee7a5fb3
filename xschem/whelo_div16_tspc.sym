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
L 4 -60 -28 -52 -20 {}
L 4 -52 -20 -60 -12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PD dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CLK} -48 -26 0 0 0.2 0.2 {}
T {PD} -55 14 0 0 0.2 0.2 {}
T {Q} 40 -6 0 0 0.2 0.2 {}
T {VDD} -12 -46 0 0 0.2 0.2 {}
T {VSS} -12 34 0 0 0.2 0.2 {}
T {TSPC /2} -30 -6 0 0 0.2 0.2 {}
T {@name} 62 -66 0 0 0.2 0.2 {}
T {@symname} -60 54 0 0 0.15 0.15 {}
