v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CODE0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CODE1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CODE2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CODE3 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CODE5 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE6 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBP dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ITAIL dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {CODE0} -92 -107 0 0 0.2 0.2 {}
T {CODE1} -92 -87 0 0 0.2 0.2 {}
T {CODE2} -92 -67 0 0 0.2 0.2 {}
T {CODE3} -92 -47 0 0 0.2 0.2 {}
T {CODE4} -92 -27 0 0 0.2 0.2 {}
T {CODE5} -92 -7 0 0 0.2 0.2 {}
T {CODE6} -92 13 0 0 0.2 0.2 {}
T {PD} -92 53 0 0 0.2 0.2 {}
T {VBP} -92 93 0 0 0.2 0.2 {}
T {ITAIL} 92 -7 0 1 0.2 0.2 {}
T {VDD} 4 -116 0 0 0.2 0.2 {}
T {VSS} 4 102 0 0 0.2 0.2 {}
T {@name} -95 -140 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.2 0.2 {}
