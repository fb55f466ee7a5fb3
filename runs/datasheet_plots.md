# Datasheet plots

The datasheet's plots in `doc/` (`frequency_code.png`, `iq_histogram.png` and `wake_ss_cold.png`, each with
its caption data in a `.txt` of the same name) are drawn by `doc/plots.py` from the five simulations below,
which `make datasheet-plots` ran on commit c20476a, a clean tree. The pictures were drawn again from the same runs at commit c20476a, with changes not committed (doc/plots.py).

| Simulation | Command | Minutes |
|---|---|---|
| dco_tt | `signoff sim signoff/whelo.toml dco --corner tt -j 1 --out build/plots/dco_tt` | 6.8 |
| dco_ss_cold | `signoff sim signoff/whelo.toml dco --corner ss_cold -j 1 --out build/plots/dco_ss_cold` | 6.9 |
| dco_ff_hot | `signoff sim signoff/whelo.toml dco --corner ff_hot -j 1 --out build/plots/dco_ff_hot` | 5.4 |
| iq_tt | `signoff sim signoff/whelo.toml iq --corner tt --samples 20 -j 2 --out build/plots/iq_tt` | 15.3 |
| lo_ss_cold | `signoff sim signoff/whelo.toml lo --corner ss_cold -j 1 --out build/plots/lo_ss_cold` | 4.1 |

Every run gave its figures. signoff judges each run against every row of its bench at that corner, and
the rows not met were none.

## LO frequency against code

Transistor sweep of the `dco` bench (bias, DAC and the extracted core, 28 ns a code read from 22 ns).

| Corner | Conditions | Code 0 (MHz) | Code 127 (MHz) | Largest step (MHz) | Step at code | Code nearest 1.00 GHz | its frequency (MHz) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 731.4 | 1418.0 | 9.1 | 3 to 4 | 34 | 1000.4 |
| ss_cold | ss, 1.62 V, 0 C | 641.0 | 1109.0 | 7.1 | 1 to 2 | 74 | 1000.4 |
| ff_hot | ff, 1.98 V, 70 C | 759.0 | 1641.6 | 11.1 | 0 to 1 | 24 | 998.8 |

## I/Q phase error

`iq` at tt, code 32, 20 mismatch samples (seeds 1 to 20), sigma as the sample standard deviation.

| Mean (deg) | Sigma (deg) | Mean - 3 sigma (deg) | Mean + 3 sigma (deg) | Least (deg) | Greatest (deg) |
|---|---|---|---|---|---|
| 0.127 | 0.764 | -2.16 | 2.42 | -1.898 | 1.930 |

## Wake-up at ss_cold

Final run of the `lo` bench at ss_cold (ss, 1.62 V, 0 C), at the code of its own search. The settled
frequency is the mean over 170 ns to the end of the run, and the duty cycle is LOIP's time above
VDD/2 over whole periods of the same window.

| Code | PD release (ns) | Settled (MHz) | Wake-up to 1% (ns) | LOIP duty cycle (%) | Q behind I (deg) |
|---|---|---|---|---|---|
| 73 | 20.47 | 1000.0 | 42.8 | 57.9 | 89.92 |

## signoff's printout

### dco_tt

```
dco tt: f_low_mhz=731.43, f_high_mhz=1418, max_step_mhz=9.0838, max_step_code=3, f_code0_mhz=731.43, f_code127_mhz=1418, model_error_pct=0.12927, model_error_code=116, model_f_low_mhz=732.08, model_f_high_mhz=1418.4
row range_low, met on the schematic: 731.433 MHz (at most 1000) at tt
row range_high, met on the schematic: 1417.96 MHz (at least 1000) at tt
row code_step, met on the schematic: 9.08381 MHz (at most 15) at tt
row model_agreement, met on the schematic: 0.129273 % (at most 2) at tt
row top_code_budget, met on the schematic: 1417.96 MHz (at least 1100) at tt
row bottom_code_budget, met on the schematic: 731.433 MHz (at most 800) at tt
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_tt/spec
```

### dco_ss_cold

```
dco ss_cold: f_low_mhz=641, f_high_mhz=1109, max_step_mhz=7.1215, max_step_code=1, f_code0_mhz=641, f_code127_mhz=1109, model_error_pct=0.067353, model_error_code=1, model_f_low_mhz=641.27, model_f_high_mhz=1109.4
row range_low, met on the schematic: 641.002 MHz (at most 1000) at ss_cold
row range_high, met on the schematic: 1109.03 MHz (at least 1000) at ss_cold
row code_step, met on the schematic: 7.12148 MHz (at most 15) at ss_cold
row model_agreement, met on the schematic: 0.0673534 % (at most 2) at ss_cold
row top_code_budget, met on the schematic: 1109.03 MHz (at least 1100) at ss_cold
row bottom_code_budget, met on the schematic: 641.002 MHz (at most 800) at ss_cold
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_ss_cold/spec
```

### dco_ff_hot

```
dco ff_hot: f_low_mhz=759.02, f_high_mhz=1641.6, max_step_mhz=11.063, max_step_code=0, f_code0_mhz=759.02, f_code127_mhz=1641.6, model_error_pct=0.34701, model_error_code=77, model_f_low_mhz=760.61, model_f_high_mhz=1641.1
row range_low, met on the schematic: 759.022 MHz (at most 1000) at ff_hot
row range_high, met on the schematic: 1641.6 MHz (at least 1000) at ff_hot
row code_step, met on the schematic: 11.0633 MHz (at most 15) at ff_hot
row model_agreement, met on the schematic: 0.347005 % (at most 2) at ff_hot
row top_code_budget, met on the schematic: 1641.6 MHz (at least 1100) at ff_hot
row bottom_code_budget, met on the schematic: 759.022 MHz (at most 800) at ff_hot
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias; runs in build/plots/dco_ff_hot/spec
```

### iq_tt

```
iq tt mismatch: lo_mhz=946.11..1027.8(sigma 24.6), lag_deg=88.102..91.93(sigma 0.764), phase_error_deg=-1.8977..1.9304(sigma 0.764)
iq tt code=73 mismatch: lo_mhz=1184.5..1262.9(sigma 22.1), lag_deg=88.057..92.107(sigma 0.816), phase_error_deg=-1.9434..2.1067(sigma 0.816)
iq tt code=24 mismatch: lo_mhz=889.2..970.46(sigma 24.8), lag_deg=88.122..91.883(sigma 0.752), phase_error_deg=-1.8779..1.883(sigma 0.752)
row iq_error, met on the schematic: 2.418973 deg (at least -5, at most 5) at tt, 3sigma of 20 samples; 2 values from -2.1641 to 2.419
row iq_error_1ghz_ss_cold, met on the schematic: 2.595169 deg (at least -5, at most 5) at tt code=73, 3sigma of 20 samples; 2 values from -2.3035 to 2.5952
row iq_error_1ghz_ff_hot, met on the schematic: 2.37899 deg (at least -5, at most 5) at tt code=24, 3sigma of 20 samples; 2 values from -2.1308 to 2.379
row frequency_spread, met on the schematic: 0.02481479 (at most 0.025) at tt, sigma/mean of 20 samples
row iq_mean, met on the schematic: 0.127453 deg (at least -0.5, at most 0.5) at tt, mean of 20 samples
row iq_sigma, met on the schematic: 0.7638399 deg (at most 1.1) at tt, sigma of 20 samples
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/plots/iq_tt/spec
```

### lo_ss_cold

```
lo ss_cold: code=73, lo_mhz=999.99, wake_ns=42.771, lag_deg=89.925, duty_pct=57.891, div_ratio=16, active_mw=2.7681, top_mhz=1112.9, div_ratio_top=16
row function_tt, met on the schematic: 999.993 MHz (at least 980, at most 1020) at ss_cold
row function, met on the schematic: 999.993 MHz (at least 980, at most 1020) at ss_cold
row active_power, met on the schematic: 2.76811 mW (at most 4) at ss_cold
row wake, met on the schematic: 42.7708 ns (at most 150) at ss_cold
row wake_stretch, met on the schematic: 42.7708 ns (at most 80) at ss_cold
row lo_quadrature, met on the schematic: 89.9249 deg (at least 85, at most 95) at ss_cold
row div_ratio, met on the schematic: 16 (at least 16, at most 16) at ss_cold
row div_ratio_top, met on the schematic: 16 (at least 16, at most 16) at ss_cold
row active_power_budget, met on the schematic: 2.76811 mW (at most 3.4) at ss_cold
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_div16; runs in build/plots/lo_ss_cold/spec
```
