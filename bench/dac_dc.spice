* WHELO DAC output current at the end codes and across the major carries

.include bench/fixtures.spice

* Gear integration, because trapezoidal ringing on the 0 V meter reads as current error
.options method=gear

* supplies
vdd VDD 0 {vdd}
vlogic VLOGIC 0 {vdd}

xref IREF VDD 0 whelo_iref_src

* PD low throughout
xdrv_pd 0 PD VLOGIC 0 whelo_drv

* codes 0, 1, 15, 16, 31, 32, 63, 64, 126 and 127, held 200 ns each (code 0 for 400 ns)
.param t1=400n t2=600n t3=800n t4=1000n t5=1200n t6=1400n t7=1600n t8=1800n t9=2000n edge=100p
vcode0 code_in0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t9} 0 {t9+edge} {vdd})
vcode1 code_in1 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode2 code_in2 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode3 code_in3 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode4 code_in4 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode5 code_in5 0 pwl(0 0 {t5} 0 {t5+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd})
vcode6 code_in6 0 pwl(0 0 {t7} 0 {t7+edge} {vdd})
xdrv0 code_in0 CODE0 VLOGIC 0 whelo_drv
xdrv1 code_in1 CODE1 VLOGIC 0 whelo_drv
xdrv2 code_in2 CODE2 VLOGIC 0 whelo_drv
xdrv3 code_in3 CODE3 VLOGIC 0 whelo_drv
xdrv4 code_in4 CODE4 VLOGIC 0 whelo_drv
xdrv5 code_in5 CODE5 VLOGIC 0 whelo_drv
xdrv6 code_in6 CODE6 VLOGIC 0 whelo_drv

xbias IREF PD VBP VDD 0 whelo_bias
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 PD VBP ITAIL VDD 0 whelo_dac

* the core's own ITAIL diode and head line, with the current meter in front
vmeter ITAIL core_itail 0
xcore_bias core_itail PD head pdb VDD 0 whelo_core_bias

.control
save i(vmeter)
tran 0.1n 2.2u 0 1n
let itail = i(vmeter)*1e6

* last 50 ns of each code, printed once each by the echo lines below
meas tran itail0 avg itail from=350n to=400n
meas tran itail1 avg itail from=550n to=600n
meas tran itail15 avg itail from=750n to=800n
meas tran itail16 avg itail from=950n to=1000n
meas tran itail31 avg itail from=1150n to=1200n
meas tran itail32 avg itail from=1350n to=1400n
meas tran itail63 avg itail from=1550n to=1600n
meas tran itail64 avg itail from=1750n to=1800n
meas tran itail126 avg itail from=1950n to=2000n
meas tran itail127 avg itail from=2150n to=2200n

let step_low = itail1 - itail0
let step_msb = itail64 - itail63
let step_high = itail127 - itail126
let steps = vector(3)
let steps[0] = step_low
let steps[1] = step_msb
let steps[2] = step_high
let step_max = vecmax(steps)
let step_min = vecmin(steps)

* carries in LSB, where the LSB is this run's own end-point slope (I127 - I0) / 127
let lsb = (itail127 - itail0) / 127
let carry15 = (itail16 - itail15) / lsb
let carry31 = (itail32 - itail31) / lsb
let carry63 = (itail64 - itail63) / lsb

echo "itail0_ua = $&itail0"
echo "itail1_ua = $&itail1"
echo "itail15_ua = $&itail15"
echo "itail16_ua = $&itail16"
echo "itail31_ua = $&itail31"
echo "itail32_ua = $&itail32"
echo "itail63_ua = $&itail63"
echo "itail64_ua = $&itail64"
echo "itail126_ua = $&itail126"
echo "itail127_ua = $&itail127"
echo "step_max_ua = $&step_max"
echo "step_min_ua = $&step_min"
echo "lsb_ua = $&lsb"
echo "carry15_lsb = $&carry15"
echo "carry31_lsb = $&carry31"
echo "carry63_lsb = $&carry63"
.endc

.end
