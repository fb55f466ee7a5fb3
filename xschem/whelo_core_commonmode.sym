v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -60 -20 -50 -20 {}
L 4 -60 20 -50 20 {}
L 4 50 0 60 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=INN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=COMMON dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {INP} -45 -27 0 0 0.15 0.15 {}
T {INN} -45 13 0 0 0.15 0.15 {}
T {COMMON} 45 -7 0 1 0.15 0.15 {}
T {@name} 55 -55 0 0 0.2 0.2 {}
T {@symname} -45 25 0 0 0.12 0.12 {}
