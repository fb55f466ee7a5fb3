* code_settle: the ring's frequency after single code steps at the bottom, middle and top of the range

.include cells/whelo.spice
.include bench/fixtures.spice

* Each step is held 60 ns, and codes 63 and 126 are first reached by a large step 80 ns ahead of the
* step that is measured. The sources and loads are those of the dco sweep, with a meter on ITAIL.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xpd pdin pd vbench 0 whelo_drv

* codes 0, 1, 0, 63, 64, 63, 126, 127, 126 from 0, 160, 220, 280, 360, 420, 480, 560 and 620 ns
vbit0 in0 0 pwl(0 0 160n 0 160.1n {vdd} 220n {vdd} 220.1n 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd} 620n {vdd} 620.1n 0)
vbit1 in1 0 pwl(0 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
vbit2 in2 0 pwl(0 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
vbit3 in3 0 pwl(0 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
vbit4 in4 0 pwl(0 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
vbit5 in5 0 pwl(0 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0 420n 0 420.1n {vdd})
vbit6 in6 0 pwl(0 0 360n 0 360.1n {vdd} 420n {vdd} 420.1n 0 480n 0 480.1n {vdd})
xdrv0 in0 code0 vbench 0 whelo_drv
xdrv1 in1 code1 vbench 0 whelo_drv
xdrv2 in2 code2 vbench 0 whelo_drv
xdrv3 in3 code3 vbench 0 whelo_drv
xdrv4 in4 code4 vbench 0 whelo_drv
xdrv5 in5 code5 vbench 0 whelo_drv
xdrv6 in6 code6 vbench 0 whelo_drv

xref iref vdd 0 whelo_iref_src
xbias iref pd vbp vdd 0 whelo_bias
xdac code0 code1 code2 code3 code4 code5 code6 pd vbp itail vdd 0 whelo_dac
cw_vbp vbp 0 10f
cw_itail itail 0 5f
vmeter itail core_itail 0
xcore core_itail pd loip loin loqp loqn vdd 0 whelo_core

cw_loip loip 0 5f
cw_loin loin 0 5f
cw_loqp loqp 0 5f
cw_loqn loqn 0 5f
xloip loip 0 whelo_lo_load
xloin loin 0 whelo_lo_load
xloqp loqp 0 whelo_lo_load
xloqn loqn 0 whelo_lo_load

.control
save v(loip) v(loin) i(vmeter)
tran 20p 680n 0 30p
set wr_singlescale
set wr_vecnames
wrdata code_settle.dat v(loip) v(loin) i(vmeter)
.endc
.end
