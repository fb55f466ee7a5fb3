v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
L 4 -80 -30 -70 -30 {}
L 4 -80 30 -70 30 {}
L 4 70 -45 80 -45 {}
L 4 70 -15 80 -15 {}
L 4 70 15 80 15 {}
L 4 70 45 80 45 {}
L 4 0 -80 0 -70 {}
L 4 0 70 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ITAIL dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=in}
B 5 77.5 -47.5 82.5 -42.5 {name=LOIP dir=out}
B 5 77.5 -17.5 82.5 -12.5 {name=LOIN dir=out}
B 5 77.5 12.5 82.5 17.5 {name=LOQP dir=out}
B 5 77.5 42.5 82.5 47.5 {name=LOQN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {ITAIL} -65 -37 0 0 0.15 0.15 {}
T {PD} -65 23 0 0 0.15 0.15 {}
T {LOIP} 65 -52 0 1 0.15 0.15 {}
T {LOIN} 65 -22 0 1 0.15 0.15 {}
T {LOQP} 65 8 0 1 0.15 0.15 {}
T {LOQN} 65 38 0 1 0.15 0.15 {}
T {VDD} 5 -65 0 0 0.15 0.15 {}
T {VSS} 5 52 0 0 0.15 0.15 {}
T {@name} 75 -85 0 0 0.2 0.2 {}
T {@symname} -55 -5 0 0 0.2 0.2 {}
