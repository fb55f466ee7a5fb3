WHELO divide-by-16 design bench
.include bench/fixtures.spice

.param fck=1g
.param t_release=200n
.param ck_delay={0.25/fck}
.param ck_edge={min(100p, 0.2/fck)}
.param fmax_search=1
.csparam fck={fck}
.csparam t_release={t_release}
.csparam vhalf={vdd/2}
.csparam vdd_level={vdd}
.csparam fmax_search={fmax_search}

* LO line driver, two kit inverters
.subckt lo_driver IN OUT VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire OUT VSS 2f
.ends

* supplies, drivers on their own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* power-down, released at t_release
vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
xpd pd_source pd vbench 0 whelo_drv

* quadrature LO, held low in PD and started after release
vip ip_source 0 pulse(0 {vdd} {t_release + ck_delay} {ck_edge} {ck_edge} {0.5/fck - ck_edge} {1/fck})
vqp qp_source 0 pulse(0 {vdd} {t_release + ck_delay + 0.25/fck} {ck_edge} {ck_edge} {0.5/fck - ck_edge} {1/fck})
vin in_source 0 pulse(0 {vdd} {t_release + ck_delay + 0.5/fck} {ck_edge} {ck_edge} {0.5/fck - ck_edge} {1/fck})
vqn qn_source 0 pulse(0 {vdd} {t_release + ck_delay + 0.75/fck} {ck_edge} {ck_edge} {0.5/fck - ck_edge} {1/fck})
xdrive_ip ip_source ip_driven vbench 0 lo_driver
vsense ip_driven loip 0
xdrive_in in_source loin vbench 0 lo_driver
xdrive_qp qp_source loqp vbench 0 lo_driver
xdrive_qn qn_source loqn vbench 0 lo_driver

* divider and its counter clock pin
xdut loip loin loqp loqn pd div vdd 0 whelo_div16
xload div vbench 0 whelo_div_load

.control
save v(div) v(pd) i(vdd) i(vsense) v(loip) v(loin) v(loqp) v(loqn) v(ip_source) v(in_source) v(qp_source) v(qn_source)

* release run at fck
let tstop = t_release + 130 / fck
tran 5p $&tstop 0 20p

meas tran pd_current avg i(vdd) from=100n to=195n
let pd_ua = -1e6 * pd_current
echo "pd_ua = $&pd_ua"

meas tran t_pd when v(pd)=$&vhalf fall=1
meas tran edge1 when v(div)=$&vhalf rise=1
let first_edge_ns = 1e9 * (edge1 - t_pd)
echo "first_edge_ns = $&first_edge_ns"

* DIV periods 2 to 6
let edges = vector(6)
let n = 0
while n < 6
  let k = n + 2
  meas tran edge when v(div)=$&vhalf rise=$&k
  let edges[n] = edge
  let n = n + 1
end
let periods = fck * (edges[1,5] - edges[0,4])
let div_ratio = mean(periods)
let div_ratio_min = vecmin(periods)
let div_ratio_max = vecmax(periods)
echo "div_ratio = $&div_ratio"
echo "div_ratio_min = $&div_ratio_min"
echo "div_ratio_max = $&div_ratio_max"

let t_first = edges[0]
let t_last = edges[5]
meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
let idd_ua = -1e6 * idd_avg
if abs(fck - 1e9) < 1e6
  echo "idd_ua_1g = $&idd_ua"
else
  echo "idd_ua_at_fck = $&idd_ua"
end

* CK against each dummy, delay from its own driver
let t_probe = edges[4]
let delays = vector(8)
let n = 0
foreach line ip in qp qn
  foreach edge_kind rise fall
    meas tran t_source when v({$line}_source)=$&vhalf $edge_kind=1 from=$&t_probe
    meas tran t_pin when v(lo{$line})=$&vhalf $edge_kind=1 from=$&t_source
    let delays[n] = t_pin - t_source
    let n = n + 1
  end
end
let skews = vector(6)
let n = 0
while n < 6
  let skews[n] = abs(delays[n + 2] - delays[n % 2])
  let n = n + 1
end
let load_skew_fs = 1e15 * vecmax(skews)
echo "load_skew_fs = $&load_skew_fs"

* CK edge, 10 to 90 %
let v_low = 0.2 * vhalf
let v_high = 1.8 * vhalf
meas tran rise_start when v(loip)=$&v_low rise=1 from=$&t_probe
meas tran rise_end when v(loip)=$&v_high rise=1 from=$&rise_start
meas tran fall_start when v(loip)=$&v_high fall=1 from=$&t_probe
meas tran fall_end when v(loip)=$&v_low fall=1 from=$&fall_start
let ck_edge_ps = 1e12 * (rise_end - rise_start + fall_end - fall_start) / 2
echo "ck_edge_ps = $&ck_edge_ps"

* CK input capacitance, from the charge that goes in and out each cycle
let i_abs = abs(i(vsense))
meas tran ck_charge avg i_abs from=$&t_first to=$&t_last
let ck_cin_ff = 1e15 * ck_charge / (2 * vdd_level * fck)
echo "ck_cin_ff = $&ck_cin_ff"

* highest CK frequency that still divides by 16
* Scan up from 1.4 GHz in 400 MHz steps to the first failure (or 6 GHz), then bisect five times.
* The loop state lives in the const plot because every tran opens a new plot.
if fmax_search = 0
  quit
end
alterparam t_release = 3n
setplot const
let f_pass = 0
let f_fail = 0
let f_try = 1.4e9
let bisect = 0
let found = vector(6)
while const.bisect < 5
  let f_now = const.f_try
  alterparam fck = $&f_now
  reset
  let tstop = 3n + 110 / const.f_try
  tran 5p $&tstop 0 20p
  let n = 0
  while n < 6
    let k = n + 2
    let search_edge = -1
    meas tran search_edge when v(div)=$&vhalf rise=$&k
    let const.found[n] = search_edge
    let n = n + 1
  end
  let ok = 0
  if vecmin(const.found) > 0
    let ratios = const.f_try * (const.found[1,5] - const.found[0,4])
    if abs(mean(ratios) - 16) < 0.02 & vecmax(ratios) - vecmin(ratios) < 0.05
      let ok = 1
    end
  end
  if ok
    let const.f_pass = const.f_try
  else
    let const.f_fail = const.f_try
  end
  if const.f_fail = 0
    let const.f_try = const.f_try + 0.4e9
  else
    let const.bisect = const.bisect + 1
    let const.f_try = (const.f_pass + const.f_fail) / 2
  end
  if const.f_try > 6e9
    let const.bisect = 5
  end
end
let fmax_ghz = 1e-9 * const.f_pass
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
