# WHELO

WHELO is a duty-cycled quadrature local oscillator hard macro in SKY130. It wakes from power-down to a
calibrated 1.00 GHz I/Q output in under 150 ns, for the approximate zero-IF FM-UWB receiver of a wearable
sensor-skin node. That receiver has no LNA and a 500 MHz wide signal, so it tolerates a large LO offset, and
WHELO replaces the PLL with a free-running ring oscillator that is recalibrated now and then against a 32 MHz
reference.

```
IREF 20 uA ─► whelo_bias ─ vbp ─► whelo_dac ─ itail ─► whelo_core ─┬─► LOIP LOIN LOQP LOQN   (4 x 50 fF)
PD ───────────┴────────────────────┴──────────────────────┴─────────┤
CODE[6:0] ───────────────────────────┘                              └─► whelo_div16 ─► DIV
```

The bias mirror turns the 20 uA bench reference into a PMOS gate line. The 7-bit DAC sources 40 uA plus
0.5 uA per code step into the core, whose NMOS diode and PMOS head line starve every inverter of a four-stage
pseudo-differential ring. Cross-coupled latch inverters hold each stage differential, stages 1 and 3 drive the
I and Q buffers, and a TSPC divide-by-16 on LOIP feeds the calibration counter. PD cuts every branch and forces
the ring into one state, so it restarts the same way on every release.

## Results

@RESULTS@

## Set-up

The project needs the tools of this machine's chip image: ngspice, xschem, Tcl with tcltest, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make lo` | netlists the cells and runs the whole macro at tt: code search for 1.00 GHz, wake-up, power |
| `make check` | the measurement tests, then `signoff run` on every configuration in `signoff/` (CI runs this) |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their sub-blocks as xschem schematics |
| `cells/whelo.spice` | the hand-written top level |
| `bench/` | ngspice decks, the `lo` bench in Tcl, post scripts and bench fixtures |
| `measure/` | the Tcl measurement package that every frequency, phase and settling figure comes from |
| `tests/` | tcltest suite of the measurement package, its cases and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `runs/` | recorded results of runs too long for CI |
