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

The bias mirror turns the 20 uA bench reference into a PMOS gate line. The 7-bit DAC sources 31.25 uA plus
0.5 uA per code step into the core, whose NMOS diode and PMOS head line starve every inverter of a four-stage
pseudo-differential ring. Cross-coupled latch inverters hold each stage differential, stages 1 and 3 drive the
I and Q buffers, and a TSPC divide-by-16 on LOIP feeds the calibration counter. PD cuts every branch and forces
the ring into one state, so it restarts the same way on every release. A start-up guard in the core forces
the ring again whenever its LO outputs sit at one level for a few periods. The core is drawn in Magic, and
every locked transistor row is judged on its extracted netlist, with the bias, the DAC and the divider as
schematics.

## Results

Every figure below comes from `signoff run signoff/whelo.toml` of commit 5e56d81, run by `.ci/run` in a clean
clone on 2026-12-22 (32.0 minutes on 8 cores with nothing else running). The core (ring, latches, tails and heads, start-up guard, LO
buffers) is extracted from its Magic layout with capacitance only, and the bias, the DAC and the divider are
schematics. The model rows run the Verilog-A model with the parameters that its block runs measured at the
same corner. The whole table is in `runs/signoff_table.md`, and the datasheet (`doc/datasheet.md`) gives the
same figures for an integrator.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, function: LO after the code search (MHz) | 980 to 1020 | 1002.6 (code 34) | 1000.0 (code 73) | 1001.3 (code 24) | met |
| active_power (mW) | at most 4 | 3.56 | | | met |
| pd_current (uA) | at most 2 | | | 0.117 | met |
| wake: PD release to within 1%, 1 pF on IREF (ns) | at most 150 | 40.9 | 42.8 | 46.7 | met |
| range_low: lowest frequency, code 0 (MHz) | at most 1000 | 731.4 | 641.0 | 759.0 | met |
| range_high: highest frequency, code 127 (MHz) | at least 1000 | 1418.0 | 1109.0 | 1641.6 | met |
| code_step: largest adjacent step (MHz) | at most 15 | 9.1 | 7.1 | 11.1 | met |
| iq_error: I/Q phase at code 34, 3 sigma of 20 seeds (deg) | -5 to 5 | -2.17 to 2.43 | | | met |
| startup: Q behind I after a supply ramp (deg) | 45 to 135 | 89.90 | 89.90 | 89.89 | met |
| cal_error: residual after calibration, model (MHz) | at most 20 | 0.99 (code 34) | 0.36 (code 74) | 0.58 (code 24) | met |
| model_agreement: model against transistors over the codes (%) | at most 2 | 0.13 | 0.07 | 0.35 | met |
| logic_bench: failed checks | 0 | 0 | | | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup_slack, flow_hold_slack (ns) | at least 0 | 1.025, 0.195 | | | met |
| wake_stretch (ns, stretch) | at most 80 | 40.9 | 42.8 | 46.7 | met with 1 pF on IREF, missed with none |
| pushing at code 32 (MHz per 100 mV, stretch) | at most 20 | 22.1 | | | missed, listed in `signoff/pending` |

The project's rows on the margin behind the binding rows, from the same run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| top_code_budget: code 127 at every corner (MHz) | at least 1100 | 1109.0 at ss_cold | met |
| bottom_code_budget: code 0 at every corner (MHz) | at most 800 | 759.0 at ff_hot | met |
| range_top_mismatch: code 127 at ss_cold, 20 seeds (MHz) | at least 1000 each | 1095.0 to 1127.7 | met |
| range_top_3sigma: the same, mean less 3 sigma (MHz) | at least 1000 | 1084.0 | met |
| range_top_wiring: code 127 at ss_cold, maximum wiring (MHz) | at least 1000 | 1028.9 | met |
| iq_error_slow: I/Q at ss_cold and code 127, 20 seeds (deg) | -5 to 5 | -3.62 to 4.18 | met |
| iq_error_1ghz_ss_cold: I/Q at ss_cold and code 73, 100 seeds (deg) | -5 to 5 | -3.18 to 3.10 | met |
| iq_error_1ghz_ff_hot: I/Q at ff_hot and code 24, 20 seeds (deg) | -5 to 5 | -1.49 to 1.62 | met |
| frequency_spread: LO at code 34 at tt, 20 seeds | at most 2.5% | 2.44% | met on this draw, listed in `signoff/pending` for others |
| itail_spread: ITAIL at code 0 at tt, 20 seeds | at most 2.5% | 1.89% | met |
| guard_quiet_mismatch: filter peak at ff_hot, 20 seeds (VDD) | at most 0.3 | 0.018 | met |
| active_power_budget: active power at tt (mW) | at most 3.4 | 3.56 | missed, pending |

Every other row of the project is met in the same run. The guard restarts the ring from both stuck states at
codes 0 and 127 at every corner. The four planted faults of this configuration
are caught: `latch_shares_main_pair` by `stage_rise` (0.61 at tt and 0.70 at ff_hot, though 0.77 at
ss_cold), `common_mode_tied_low` by `startup_stuck_swing` (the LO swing stays below 1e-9 of VDD),
`cal_window_short` (every window one CLK32 cycle short) by `logic_bench`, and `dac_offset_double` (the DAC's
offset source at twice its width) by `cal_error`, because code 0 then runs at 1167 MHz at tt and 1303 MHz at
ff_hot and the calibration ends in RANGE_ERROR. At ss_cold the doubled offset still leaves 1.00 GHz inside
the range (residual 1.60 MHz), so that fault is caught at two corners of three. In `signoff/whelo_core.toml` the drawn core is clean in DRC and LVS,
covers 11524 um2, and its planted fault `crossover_outside` is caught by `core_lag`.

## Model

`model/whelo_dco.va` is the macro's Verilog-A model for OpenVAF, for records too long for transistors
such as the calibration. The code's bits, each read through a tanh about VDD/2, add the DAC's bit currents
to its offset current. After PD release that current rises in first order with `tau_wake`, and the ring's
frequency at the current comes from six points of f(I), joined by a monotonic cubic. The phase is
integrated with `idt` and stops in PD. LOIP, LOIN, LOQP and LOQN (Q lags I by 90 degrees) and DIV (the
phase over 16) are smooth functions of the phase, driven rail to rail through 200 ohm. `make model`
compiles it into `build/model/whelo_dco.osdi`, which `signoff/whelo.toml` loads into every simulation.

The `dco` bench measures the parameters at its own corner (`bench/lib/dco_model.tcl`) while it sweeps the
128 codes on transistors, and then sweeps them on the model. The transistors hold each code for 28 ns and are
read from 22 ns, four time constants of the ring's slowest settling after a code step, in four runs of 32
codes side by side. The model follows a code at once and keeps 12 ns a code. Its run folder keeps both sweeps
in `dco_codes.csv` and the parameters in `model.params`.

| Parameters | Block run |
|---|---|
| `i_offset`, `i_bit0` to `i_bit6` | bias and DAC into the core's own ITAIL diode (`whelo_core_bias`), DC at code 0 and at each bit alone |
| `tau_wake` | bias and DAC at code 64 after PD release, ITAIL's settling time to 1% divided by ln 100 |
| `i1` to `i6`, `f1` to `f6` | drawn core fed by a kit PMOS mirror at six currents from 0.9 times code 0's current to 1.05 times code 127's, stepped down from the highest |

The results below come from `signoff sim signoff/whelo.toml dco --corner X --at vdd=Y` of commit 913638f,
with up to three runs at once on this machine's shared 8 cores, when the transistor sweep still read each
code 6 ns after its step. The transistor figures are those of the results table above.

| Corner | model_error_pct | at code | model, code 0 to 127 (MHz) | block runs (s) | transistor sweep (s) | model sweep (s) |
|---|---|---|---|---|---|---|
| tt | 0.21 | 2 | 722.6 to 1314.7 | 78 | 902 | 51 |
| ss_cold | 0.16 | 2 | 626.1 to 1008.9 | 73 | 830 | 54 |
| ss_cold at 1.98 V | 0.22 | 2 | 683.5 to 1320.3 | 73 | 886 | 48 |
| ff_hot | 0.34 | 92 | 774.0 to 1528.5 | 79 | 905 | 53 |
| ff_hot at 1.62 V | 0.20 | 32 | 771.9 to 1286.4 | 70 | 881 | 58 |

The model read 0.16 to 0.25% high at the lowest codes, because that sweep changed the code every 12 ns and
the transistors had not reached their settled frequency, which is what the model gives. At ff_hot the worst
code (92) was a transistor reading 4 MHz below both of its neighbours' trend. With each code read 22 ns after
its step, the model agrees within 0.054% at ss_cold to 0.21% at ff_hot (design notes, Benches).

## Set-up

The project needs the tools of this machine's chip image: ngspice, OpenVAF, xschem, Magic, Tcl with tcltest
and tcllib, Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME` with KLayout, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list `signoff/pending`. The datasheet plots also need matplotlib for the system's `python3`, which
the image lacks, so install it once with `python3 -m pip install --user matplotlib`.

| Command | What it does |
|---|---|
| `make lo` | netlists the cells, draws the core and runs the whole macro at tt: code search for 1.00 GHz, wake-up, power; it ends with status 0 when the macro ran and every missed row is listed in `signoff/pending` (`bench/listed_misses.tcl`) |
| `make check` | the tests in `tests/`, then `signoff run` on every configuration in `signoff/` (CI runs this) |

Other targets: `make model` compiles the Verilog-A model, `make layout` draws the core into `build/layout`, `make plot` draws its picture
(`doc/whelo_core_layout.png`, with the Python of `$PYTHON_EXE`, which has the klayout module), and `make
crossings` runs each block's shortest bench at the supply, temperature and passive crossings and writes
`runs/crossings.md`. `make datasheet-plots` runs `dco` at the three corners one after another with three of
its runs at once, then `iq` with 20 mismatch samples at tt and `lo` at ss_cold, three simulations at a time, then draws the datasheet's plots into `doc/` with
`doc/plots.py` and records the runs and their figures in `runs/datasheet_plots.md`. It took 36.5 minutes at
commit fdc20e3 with other work on the machine, and about 55 minutes at commit cc94aaa beside a `.ci/run`. `make wiring` runs the `wiring` bench at code 127 on
a slow die with the kit's maximum wiring, and at code 0 and the largest step on a fast die with its minimum,
and writes `runs/wiring.txt`.

`make lo` prints each step of its code search as it goes (`lo: code  64 gives 1181.68 MHz`, then the bit
kept or dropped), one ngspice run at a time on the extracted core, and then every row it judged. In a fresh
clone of commit 3ef17cd with an empty HOME and nothing else running it took 4.6 minutes and ended with status
0, with `active_power_budget` reported as missed and listed. `make check` aims at 30 minutes on 8 cores.
`.ci/run` took 32.0 minutes in the run of the results above with nothing else on the machine (its own runs
kept the load average near 8, with peaks to 17), and 28.7 minutes the same way at commit 69a773e. It spent
232 CPU-minutes (user and system time), while a machine of 2 cores needs CI within 120, so its time is listed
in `signoff/pending`. CI stops a run at 120 minutes, which is CI's own limit and not one of the specification. `make design-benches` runs the single-block design benches of `bench/design.toml` and
the R1 and R3 benches at every corner and records them in `runs/design_benches.txt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their sub-blocks as xschem schematics |
| `rtl/` | the calibration logic `whelo_cal` in SystemVerilog (`doc/calibration.rst`) |
| `flow/` | its configuration and constraints for OpenROAD-flow-scripts on sky130hd |
| `cells/whelo.spice` | the hand-written top level |
| `model/` | the Verilog-A DCO model |
| `bench/` | ngspice decks, the `lo`, `dco`, `cal`, `wiring`, `logic` and `flow` benches in Tcl with their library, the logic's testbenches, post scripts and bench fixtures |
| `measure/` | the Tcl measurement package that every frequency, phase and settling figure comes from |
| `tests/` | tcltest suites of the measurement package and of the verdict of `make lo`, their cases and the planted faults |
| `layout/` | the Magic Tcl script that draws the core, and the script of its plot |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review table, design notes, and the datasheet's plots with their script |
| `runs/` | recorded results of runs too long for CI |
