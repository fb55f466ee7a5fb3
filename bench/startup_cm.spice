* startup_cm: PD low, supply up, ring nodes started in the stable common-mode state

.include cells/whelo.spice
.include bench/fixtures.spice

* Stage outputs alternate high and low in both polarities. With the bias lines
* coming up from 0 V the ring would stay in this state if nothing forced it.
.param code=64
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 0
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench
.ic v(xb.xmacro.xcore.stage1_p)={vdd} v(xb.xmacro.xcore.stage1_n)={vdd}
+ v(xb.xmacro.xcore.stage2_p)=0 v(xb.xmacro.xcore.stage2_n)=0
+ v(xb.xmacro.xcore.stage3_p)={vdd} v(xb.xmacro.xcore.stage3_n)={vdd}
+ v(xb.xmacro.xcore.stage4_p)=0 v(xb.xmacro.xcore.stage4_n)=0

.control
save v(loip) v(loin) v(loqp) v(loqn)
tran 20p 250n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata startup_cm.dat v(loip) v(loin) v(loqp) v(loqn)
.endc
.end
