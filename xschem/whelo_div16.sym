v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CK dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=DUM1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=DUM2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=DUM3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=DIV dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {CK} -95 -66 0 0 0.2 0.2 {}
T {DUM1} -95 -36 0 0 0.2 0.2 {}
T {DUM2} -95 -6 0 0 0.2 0.2 {}
T {DUM3} -95 24 0 0 0.2 0.2 {}
T {PD} -95 54 0 0 0.2 0.2 {}
T {DIV} 65 -6 0 0 0.2 0.2 {}
T {VDD} -12 -86 0 0 0.2 0.2 {}
T {VSS} -12 74 0 0 0.2 0.2 {}
T {/16} -15 -10 0 0 0.3 0.3 {}
T {@name} 102 -106 0 0 0.2 0.2 {}
T {@symname} -100 94 0 0 0.15 0.15 {}
