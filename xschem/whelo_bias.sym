v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IREF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IREF} -92 -27 0 0 0.2 0.2 {}
T {PD} -92 13 0 0 0.2 0.2 {}
T {VBP} 92 -7 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 42 0 0 0.2 0.2 {}
T {@name} -95 -80 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
