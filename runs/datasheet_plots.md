# Datasheet plots

The datasheet's plots in `doc/` (`frequency_code.png`, `iq_histogram.png` and `wake_ss_cold.png`, each with
its caption data in a `.txt` of the same name) are drawn by `doc/plots.py` from the five simulations below,
which `make datasheet-plots` ran on commit cc94aaa, a clean tree, three at most at once. Each dco run gives
`--at` its corner's own supply, which keeps the two dco rows that name another supply from adding runs.
Those rows (`range_high_ss_1v98` and `range_low_ff_1v62`) are therefore judged here at the corner's own
supply, not at theirs.

| Simulation | Command | Minutes |
|---|---|---|
| dco_tt | `signoff sim signoff/whelo.toml dco --corner tt --at vdd=1.8 -j 1 --out build/plots/dco_tt` | 25.7 |
| dco_ss_cold | `signoff sim signoff/whelo.toml dco --corner ss_cold --at vdd=1.62 -j 1 --out build/plots/dco_ss_cold` | 25.4 |
| dco_ff_hot | `signoff sim signoff/whelo.toml dco --corner ff_hot --at vdd=1.98 -j 1 --out build/plots/dco_ff_hot` | 26.5 |
| iq_tt | `signoff sim signoff/whelo.toml iq --corner tt --samples 20 -j 2 --out build/plots/iq_tt` | 27.4 |
| lo_ss_cold | `signoff sim signoff/whelo.toml lo --corner ss_cold -j 1 --out build/plots/lo_ss_cold` | 28.5 |

Every run gave its figures. signoff judges each run against every row of its bench at that corner, and
the rows not met were `top_code_budget` (missed on the schematic, pending).

## LO frequency against code

Transistor sweep of the `dco` bench (bias, DAC and the extracted core, 12 ns a code).

| Corner | Conditions | Code 0 (MHz) | Code 127 (MHz) | Largest step (MHz) | Step at code | Code nearest 1.00 GHz | its frequency (MHz) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 722.3 | 1314.2 | 8.1 | 2 to 3 | 41 | 1002.0 |
| ss_cold | ss, 1.62 V, 0 C | 626.1 | 1008.5 | 6.3 | 3 to 4 | 120 | 1000.6 |
| ff_hot | ff, 1.98 V, 70 C | 773.5 | 1527.7 | 9.4 | 8 to 9 | 26 | 997.1 |

## I/Q phase error

`iq` at tt, code 40, 20 mismatch samples (seeds 1 to 20), sigma as the sample standard deviation.

| Mean (deg) | Sigma (deg) | Mean - 3 sigma (deg) | Mean + 3 sigma (deg) | Least (deg) | Greatest (deg) |
|---|---|---|---|---|---|
| -0.167 | 0.751 | -2.42 | 2.09 | -1.549 | 0.936 |

## Wake-up at ss_cold

Final run of the `lo` bench at ss_cold (ss, 1.62 V, 0 C), at the code of its own search. The settled
frequency is the mean over 210 ns to the end of the run, and the duty cycle is LOIP's time above
VDD/2 over whole periods of the same window.

| Code | PD release (ns) | Settled (MHz) | Wake-up to 1% (ns) | LOIP duty cycle (%) | Q behind I (deg) |
|---|---|---|---|---|---|
| 117 | 20.42 | 999.8 | 40.3 | 58.5 | 89.87 |

## signoff's printout

### dco_tt

```
dco tt vdd=1.8: f_low_mhz=722.3, f_high_mhz=1314.2, max_step_mhz=8.1163, max_step_code=2, f_code0_mhz=722.3, f_code127_mhz=1314.2, model_error_pct=0.21173, model_error_code=2, model_f_low_mhz=722.58, model_f_high_mhz=1314.7
row range_low, met on the schematic: 722.304 MHz (at most 1000) at tt vdd=1.8
row range_high, met on the schematic: 1314.2 MHz (at least 1000) at tt vdd=1.8
row code_step, met on the schematic: 8.11632 MHz (at most 15) at tt vdd=1.8
row model_agreement, met on the schematic: 0.211728 % (at most 2) at tt vdd=1.8
row range_high_ss_1v98, met on the schematic: 1314.2 MHz (at least 1000) at tt vdd=1.8
row range_low_ff_1v62, met on the schematic: 722.304 MHz (at most 1000) at tt vdd=1.8
row top_code_budget, met on the schematic: 1314.2 MHz (at least 1100) at tt vdd=1.8
row bottom_code_budget, met on the schematic: 722.304 MHz (at most 800) at tt vdd=1.8
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_tt/spec
```

### dco_ss_cold

```
dco ss_cold vdd=1.62: f_low_mhz=626.13, f_high_mhz=1008.5, max_step_mhz=6.3455, max_step_code=3, f_code0_mhz=626.13, f_code127_mhz=1008.5, model_error_pct=0.16124, model_error_code=2, model_f_low_mhz=626.05, model_f_high_mhz=1008.9
row range_low, met on the schematic: 626.126 MHz (at most 1000) at ss_cold vdd=1.62
row range_high, met on the schematic: 1008.52 MHz (at least 1000) at ss_cold vdd=1.62
row code_step, met on the schematic: 6.34547 MHz (at most 15) at ss_cold vdd=1.62
row model_agreement, met on the schematic: 0.161239 % (at most 2) at ss_cold vdd=1.62
row range_high_ss_1v98, met on the schematic: 1008.52 MHz (at least 1000) at ss_cold vdd=1.62
row range_low_ff_1v62, met on the schematic: 626.126 MHz (at most 1000) at ss_cold vdd=1.62
row top_code_budget, missed on the schematic: 1008.52 MHz (at least 1100) at ss_cold vdd=1.62
row bottom_code_budget, met on the schematic: 626.126 MHz (at most 800) at ss_cold vdd=1.62
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_ss_cold/spec
```

### dco_ff_hot

```
dco ff_hot vdd=1.98: f_low_mhz=773.47, f_high_mhz=1527.7, max_step_mhz=9.4301, max_step_code=8, f_code0_mhz=773.47, f_code127_mhz=1527.7, model_error_pct=0.34239, model_error_code=92, model_f_low_mhz=773.95, model_f_high_mhz=1528.5
row range_low, met on the schematic: 773.471 MHz (at most 1000) at ff_hot vdd=1.98
row range_high, met on the schematic: 1527.74 MHz (at least 1000) at ff_hot vdd=1.98
row code_step, met on the schematic: 9.43014 MHz (at most 15) at ff_hot vdd=1.98
row model_agreement, met on the schematic: 0.34239 % (at most 2) at ff_hot vdd=1.98
row range_high_ss_1v98, met on the schematic: 1527.74 MHz (at least 1000) at ff_hot vdd=1.98
row range_low_ff_1v62, met on the schematic: 773.471 MHz (at most 1000) at ff_hot vdd=1.98
row top_code_budget, met on the schematic: 1527.74 MHz (at least 1100) at ff_hot vdd=1.98
row bottom_code_budget, met on the schematic: 773.471 MHz (at most 800) at ff_hot vdd=1.98
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_ff_hot/spec
```

### iq_tt

```
iq tt mismatch: lo_mhz=949.04..1054.6(sigma 32.1), lag_deg=88.451..90.936(sigma 0.751), phase_error_deg=-1.5485..0.93574(sigma 0.751)
row iq_error, met on the schematic: -2.420145 deg (at least -5, at most 5) at tt, 3sigma of 20 samples; 2 values from -2.4201 to 2.0868
row iq_mean, met on the schematic: -0.1666739 deg (at least -0.5, at most 0.5) at tt, mean of 20 samples
row iq_sigma, met on the schematic: 0.7511571 deg (at most 1.1) at tt, sigma of 20 samples
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/plots/iq_tt/spec
```

### lo_ss_cold

```
lo ss_cold: code=117, lo_mhz=999.85, wake_ns=40.332, lag_deg=89.872, duty_pct=58.515, div_ratio=16, active_mw=3.1032, top_mhz=1011.7, div_ratio_top=16
row function_tt, met on the schematic: 999.849 MHz (at least 980, at most 1020) at ss_cold
row function, met on the schematic: 999.849 MHz (at least 980, at most 1020) at ss_cold
row active_power, met on the schematic: 3.10319 mW (at most 4) at ss_cold
row wake, met on the schematic: 40.3316 ns (at most 150) at ss_cold
row wake_stretch, met on the schematic: 40.3316 ns (at most 80) at ss_cold
row lo_quadrature, met on the schematic: 89.872 deg (at least 85, at most 95) at ss_cold
row div_ratio, met on the schematic: 16 (at least 16, at most 16) at ss_cold
row div_ratio_top, met on the schematic: 16 (at least 16, at most 16) at ss_cold
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_div16; runs in build/plots/lo_ss_cold/spec
```
