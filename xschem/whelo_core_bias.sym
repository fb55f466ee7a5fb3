v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -70 -20 -60 -20 {}
L 4 -70 20 -60 20 {}
L 4 60 -20 70 -20 {}
L 4 60 20 70 20 {}
L 4 0 -70 0 -60 {}
L 4 0 60 0 70 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=ITAIL dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=PD dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=HEAD dir=out}
B 5 67.5 17.5 72.5 22.5 {name=PDB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {ITAIL} -55 -27 0 0 0.15 0.15 {}
T {PD} -55 13 0 0 0.15 0.15 {}
T {HEAD} 55 -27 0 1 0.15 0.15 {}
T {PDB} 55 13 0 1 0.15 0.15 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -50 40 0 0 0.15 0.15 {}
