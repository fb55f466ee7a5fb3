* lo_load: charge of one LO load over the LO swing

.include bench/fixtures.spice

vdd vdd 0 {vdd}
vlo drive 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd})
vmeter drive lo 0
xload lo 0 whelo_lo_load

.control
tran 1p 3n
meas tran charge integ i(vmeter) from=0.5n to=3n
meas tran swing max v(lo)
let load_ff = charge / swing * 1e15
echo "load_ff = $&load_ff"
.endc
.end
