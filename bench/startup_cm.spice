* startup_cm: ring started in a stuck common-mode state with the bias settled and PD low

.include cells/whelo.spice
.include bench/fixtures.spice

* level 1 starts stage 1 with both outputs high, level 0 with both low
.param code=0 level=1
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 0
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

* The operating point is solved with the ring held in the stuck state and the
* guard's filter and Schmitt output at their running levels, so the bias hold is
* already off at t = 0 and only the guard's own detector can restart the ring.
* HOLD and HOLDB are left to the hold logic: held by .ic as well, the operating
* point failed to converge for one mismatch draw at ff_hot and ngspice's
* transient operating point then ran for ever. The core is the extracted one,
* whose flat netlist names the hold cell's node xhold_running.
.ic v(xb.xmacro.xcore.stage1_p)={level*vdd} v(xb.xmacro.xcore.stage1_n)={level*vdd}
+ v(xb.xmacro.xcore.stage2_p)={(1-level)*vdd} v(xb.xmacro.xcore.stage2_n)={(1-level)*vdd}
+ v(xb.xmacro.xcore.stage3_p)={level*vdd} v(xb.xmacro.xcore.stage3_n)={level*vdd}
+ v(xb.xmacro.xcore.stage4_p)={(1-level)*vdd} v(xb.xmacro.xcore.stage4_n)={(1-level)*vdd}
+ v(xb.xmacro.xcore.common1)=0 v(xb.xmacro.xcore.dummy3_common)=0
+ v(xb.xmacro.xcore.xhold_running)={vdd}

.control
save v(vdd) v(loip) v(loin) v(loqp) v(loqn) v(xb.xmacro.xcore.hold) v(xb.xmacro.xcore.holdb) v(xb.xmacro.xcore.common1)
tran 20p 120n 0 20p
set wr_singlescale
set wr_vecnames
wrdata startup_cm.dat v(vdd) v(loip) v(loin) v(loqp) v(loqn) v(xb.xmacro.xcore.hold) v(xb.xmacro.xcore.holdb) v(xb.xmacro.xcore.common1)
.endc
.end
