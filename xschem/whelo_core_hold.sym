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
L 4 -70 -30 -60 -30 {}
L 4 -70 -10 -60 -10 {}
L 4 -70 10 -60 10 {}
L 4 -70 30 -60 30 {}
L 4 -70 50 -60 50 {}
L 4 60 -20 70 -20 {}
L 4 60 20 70 20 {}
L 4 0 -70 0 -60 {}
L 4 0 60 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=ITAIL dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=HEAD dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=PD dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=PDB dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=COMMON dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=HOLD dir=out}
B 5 67.5 17.5 72.5 22.5 {name=HOLDB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {ITAIL} -55 -37 0 0 0.15 0.15 {}
T {HEAD} -55 -17 0 0 0.15 0.15 {}
T {PD} -55 3 0 0 0.15 0.15 {}
T {PDB} -55 23 0 0 0.15 0.15 {}
T {COMMON} -55 43 0 0 0.15 0.15 {}
T {HOLD} 55 -27 0 1 0.15 0.15 {}
T {HOLDB} 55 13 0 1 0.15 0.15 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -50 -55 0 0 0.15 0.15 {}
