v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -60 -20 -50 -20 {}
L 4 -60 20 -50 20 {}
L 4 50 -20 60 -20 {}
L 4 50 20 60 20 {}
L 4 -20 50 -20 60 {}
L 4 0 -60 0 -50 {}
L 4 20 50 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=INN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=OUTP dir=out}
B 5 57.5 17.5 62.5 22.5 {name=OUTN dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=TAIL dir=in}
B 5 -42.5 -62.5 -37.5 -57.5 {name=HEAD dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
L 4 -40 -60 -40 -50 {}
T {INP} -45 -27 0 0 0.15 0.15 {}
T {INN} -45 13 0 0 0.15 0.15 {}
T {OUTP} 45 -27 0 1 0.15 0.15 {}
T {OUTN} 45 13 0 1 0.15 0.15 {}
T {TAIL} -35 33 0 0 0.12 0.12 {}
T {HEAD} -45 -45 0 0 0.12 0.12 {}
T {@name} 55 -65 0 0 0.2 0.2 {}
T {@symname} -45 -5 0 0 0.15 0.15 {}
