* WHELO bench fixtures: reference, drivers and loads around the macro

* bench reference
* The diode and the ideal 20 uA sit on a supply of their own that follows the macro's, so
* only what the output device delivers into IREF shows in the macro's supply current.
* The meter reads the reference's own 20 uA for the active power figure.
.subckt whelo_iref_src IREF VDD VSS
eref own VSS VDD VSS 1
vmeter own vref 0
xdiode gate gate vref vref sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref gate VSS 20u
xout IREF gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pin and pad
cpin IREF VSS 1p
.ends

* logic driver, sky130hd buffer from an ideal edge
.subckt whelo_drv IN OUT VDD VSS
xbuf IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends

* mixer switch gates, 50 fF of charge over 0 to 1.8 V at tt (bench lo_load)
.subckt whelo_lo_load LO VSS
xsw VSS LO VSS VSS sky130_fd_pr__nfet_01v8 w=39 l=0.15 nf=6 ad=5.655 as=7.54 pd=44.84 ps=59.78
.ends

* counter clock pin
.subckt whelo_div_load DIV VDD VSS
xff DIV VSS VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1
.ends

* the macro in its bench: reference, drivers and loads
* Drivers and the DIV load sit on VBENCH so that VDD carries the macro alone.
* CODE comes from .param code.
.subckt whelo_bench PDIN VDD VBENCH VSS LOIP LOIN LOQP LOQN DIV
xref iref VDD VSS whelo_iref_src
xpd PDIN pd VBENCH VSS whelo_drv
ebit0 in0 VSS VBENCH VSS {floor(code/1) - 2*floor(code/2)}
ebit1 in1 VSS VBENCH VSS {floor(code/2) - 2*floor(code/4)}
ebit2 in2 VSS VBENCH VSS {floor(code/4) - 2*floor(code/8)}
ebit3 in3 VSS VBENCH VSS {floor(code/8) - 2*floor(code/16)}
ebit4 in4 VSS VBENCH VSS {floor(code/16) - 2*floor(code/32)}
ebit5 in5 VSS VBENCH VSS {floor(code/32) - 2*floor(code/64)}
ebit6 in6 VSS VBENCH VSS {floor(code/64) - 2*floor(code/128)}
xdrv0 in0 code0 VBENCH VSS whelo_drv
xdrv1 in1 code1 VBENCH VSS whelo_drv
xdrv2 in2 code2 VBENCH VSS whelo_drv
xdrv3 in3 code3 VBENCH VSS whelo_drv
xdrv4 in4 code4 VBENCH VSS whelo_drv
xdrv5 in5 code5 VBENCH VSS whelo_drv
xdrv6 in6 code6 VBENCH VSS whelo_drv
xmacro iref pd code0 code1 code2 code3 code4 code5 code6 LOIP LOIN LOQP LOQN DIV VDD VSS whelo
xloip LOIP VSS whelo_lo_load
xloin LOIN VSS whelo_lo_load
xloqp LOQP VSS whelo_lo_load
xloqn LOQN VSS whelo_lo_load
xdivload DIV VBENCH VSS whelo_div_load
.ends
