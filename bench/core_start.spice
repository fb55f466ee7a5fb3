* whelo_core start-up with PD low from a common-mode ring
.include bench/fixtures.spice

.param itail=70u
.param ramp=100p
.param startfrac=0
.param biasdelay=0
.param biason=0

vdd VDD 0 pwl(0 {startfrac*vdd} {ramp} {vdd})
vss VSS 0 0
vpd PD 0 0
* the DAC cannot deliver more than the supply allows, so ITAIL follows the ramp
iitail VDD ITAIL pwl(0 {biason*itail} {biasdelay+1p} {biason*itail} {biasdelay+ramp} {itail})

xdut ITAIL PD LOIP LOIN LOQP LOQN VDD VSS whelo_core

xloadip LOIP VSS whelo_lo_load
xloadin LOIN VSS whelo_lo_load
xloadqp LOQP VSS whelo_lo_load
xloadqn LOQN VSS whelo_lo_load
cdivip LOIP VSS 3f
cdivin LOIN VSS 3f
cdivqp LOQP VSS 3f
cdivqn LOQN VSS 3f

* the stable common-mode state that third-strength latches allow
.ic v(xdut.stage1_p)={vdd} v(xdut.stage1_n)={vdd} v(xdut.stage2_p)=0 v(xdut.stage2_n)=0
+ v(xdut.stage3_p)={vdd} v(xdut.stage3_n)={vdd} v(xdut.stage4_p)=0 v(xdut.stage4_n)=0

.control
set noaskquit
save v(LOIP) v(LOIN) v(LOQP) v(LOQN)

* Cases 1 and 2 ramp the supply in 100 ps and 10 us. Case 3 has the supply
* up and the ring common-mode before ITAIL comes in at 5 ns, as when the bias
* and the DAC settle after the supply. Case 4 starts common-mode with supply
* and bias already up, which only the common-mode detector can undo.
foreach case 1 2 3 4
  if $case = 1
    alterparam ramp = 100e-12
    alterparam startfrac = 0
    alterparam biasdelay = 0
    alterparam biason = 0
    let tstop = 150.1e-9
    let tstep = 20e-12
  end
  if $case = 2
    alterparam ramp = 10e-6
    alterparam startfrac = 0
    alterparam biasdelay = 0
    alterparam biason = 0
    let tstop = 10.15e-6
    * 50 ps steps are plenty for a mode check and keep 10 us of ring short
    let tstep = 50e-12
  end
  if $case = 3
    alterparam ramp = 100e-12
    alterparam startfrac = 1
    alterparam biasdelay = 5e-9
    alterparam biason = 0
    let tstop = 155.1e-9
    let tstep = 20e-12
  end
  if $case = 4
    alterparam ramp = 100e-12
    alterparam startfrac = 1
    alterparam biasdelay = 0
    alterparam biason = 1
    let tstop = 150.1e-9
    let tstep = 20e-12
  end
  reset
  let tkeep = tstop - 80e-9
  tran $&tstep $&tstop $&tkeep
  echo "start case $case"
  let di = v(LOIP) - v(LOIN)
  let dq = v(LOQP) - v(LOQN)

  * differential swing, near zero for a common-mode ring
  let diff_frac = (vecmax(di) - vecmin(di))/(2*v(VDD)[length(di)-1])
  echo "diff_frac = $&diff_frac"

  * rising and falling zero crossings of LOIP - LOIN
  let rise = vector(400)
  let fall = vector(400)
  let nrise = 0
  let edge = 0
  dowhile edge >= 0
    let edge = -1
    let k = nrise + 1
    meas tran edge when di=0 rise=$&k
    if edge >= 0
      let rise[nrise] = edge
      let nrise = nrise + 1
    end
    if nrise > 398
      let edge = -1
    end
  end
  let nfall = 0
  let edge = 0
  dowhile edge >= 0
    let edge = -1
    let k = nfall + 1
    meas tran edge when di=0 fall=$&k
    if edge >= 0
      let fall[nfall] = edge
      let nfall = nfall + 1
    end
    if nfall > 398
      let edge = -1
    end
  end

  * frequency and lag over the last 20 cycles
  let period = (rise[nrise-1] - rise[nrise-21])/20
  let freq_mhz = 1e-6/period
  echo "freq_mhz = $&freq_mhz"
  let lagsum = 0
  let j = nrise - 21
  while j < nrise - 1
    let t0 = rise[j]
    let qedge = -1
    meas tran qedge when dq=0 rise=1 td=$&t0
    let lagsum = lagsum + (qedge - t0)/period*360
    let j = j + 1
  end
  let j = nfall - 21
  while j < nfall - 1
    let t0 = fall[j]
    let qedge = -1
    meas tran qedge when dq=0 fall=1 td=$&t0
    let lagsum = lagsum + (qedge - t0)/period*360
    let j = j + 1
  end
  * wrap into (-180, 180] so that Q leading I reads negative
  let lag_deg = lagsum/40
  if lag_deg > 180
    let lag_deg = lag_deg - 360
  end
  echo "lag_deg = $&lag_deg"
  rusage time
end
.endc
.end
