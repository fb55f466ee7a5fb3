* WHELO quadrature LO macro, top level

.subckt whelo IREF PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 LOIP LOIN LOQP LOQN DIV VDD VSS
xbias IREF PD vbp VDD VSS whelo_bias
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PD vbp itail VDD VSS whelo_dac
xcore itail PD LOIP LOIN LOQP LOQN VDD VSS whelo_core
* LOIP clocks the divider, the other phases see its dummy inputs
xdiv LOIP LOIN LOQP LOQN PD DIV VDD VSS whelo_div16

* estimated wire loads between blocks
cw_vbp vbp VSS 10f
cw_itail itail VSS 5f
cw_loip LOIP VSS 5f
cw_loin LOIN VSS 5f
cw_loqp LOQP VSS 5f
cw_loqn LOQN VSS 5f
.ends
