# Crossings

Written by `make crossings` (bench/crossings.tcl): `signoff sim bench/design.toml BENCH` with the settings below, on
commit 23cf41a. Each block's rows are judged at the crossing; a row is met or missed as printed, and a bench
that failed to run is shown with its error. The `--corner` setting replaces every row's own corners, so
rows written for one corner are judged at every crossing as well, for example `ring_centre` and
`ring_current` (typical), `ring_code0` (fast) and `ring_code127` (slow), and the divider's range
rows. Only the rows of the crossing's own process bear on it.

| Crossing | signoff sim settings |
|---|---|
| ss_1v62_70c | `--corner ss_cold --at temp=70` |
| ss_1v98_0c | `--corner ss_cold --at vdd=1.98` |
| ss_1v98_70c | `--corner ss_cold --at vdd=1.98 --at temp=70` |
| ff_1v62_70c | `--corner ff_hot --at vdd=1.62` |
| ff_1v62_0c | `--corner ff_hot --at vdd=1.62 --at temp=0` |
| ff_1v98_0c | `--corner ff_hot --at temp=0` |
| ss_rc_low | `--corner ss_rc_low` |
| ff_rc_high | `--corner ff_rc_high` |

## ring stage against its latch (`stage_dc`)

### ss_1v62_70c

```
stage_dc ss_cold temp=70.0: stage_node_frac=0.94237, stage_node_frac_fall=0.94916
row stage_rise, met on the schematic: 0.942374 (at least 0.75) at ss_cold temp=70.0
row stage_fall, met on the schematic: 0.949158 (at least 0.75) at ss_cold temp=70.0
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ss_1v62_70c/spec
```

### ss_1v98_0c

```
stage_dc ss_cold vdd=1.98: stage_node_frac=0.95781, stage_node_frac_fall=0.96597
row stage_rise, met on the schematic: 0.957807 (at least 0.75) at ss_cold vdd=1.98
row stage_fall, met on the schematic: 0.965973 (at least 0.75) at ss_cold vdd=1.98
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ss_1v98_0c/spec
```

### ss_1v98_70c

```
stage_dc ss_cold temp=70.0 vdd=1.98: stage_node_frac=0.95576, stage_node_frac_fall=0.95704
row stage_rise, met on the schematic: 0.955758 (at least 0.75) at ss_cold temp=70.0 vdd=1.98
row stage_fall, met on the schematic: 0.957038 (at least 0.75) at ss_cold temp=70.0 vdd=1.98
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ss_1v98_70c/spec
```

### ff_1v62_70c

```
stage_dc ff_hot vdd=1.62: stage_node_frac=0.94796, stage_node_frac_fall=0.95202
row stage_rise, met on the schematic: 0.947965 (at least 0.75) at ff_hot vdd=1.62
row stage_fall, met on the schematic: 0.952024 (at least 0.75) at ff_hot vdd=1.62
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ff_1v62_70c/spec
```

### ff_1v62_0c

```
stage_dc ff_hot temp=0.0 vdd=1.62: stage_node_frac=0.94967, stage_node_frac_fall=0.96239
row stage_rise, met on the schematic: 0.949669 (at least 0.75) at ff_hot temp=0.0 vdd=1.62
row stage_fall, met on the schematic: 0.962387 (at least 0.75) at ff_hot temp=0.0 vdd=1.62
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ff_1v62_0c/spec
```

### ff_1v98_0c

```
stage_dc ff_hot temp=0.0: stage_node_frac=0.96113, stage_node_frac_fall=0.96681
row stage_rise, met on the schematic: 0.961126 (at least 0.75) at ff_hot temp=0.0
row stage_fall, met on the schematic: 0.966805 (at least 0.75) at ff_hot temp=0.0
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ff_1v98_0c/spec
```

### ss_rc_low

```
stage_dc ss_rc_low: stage_node_frac=0.94367, stage_node_frac_fall=0.96059
row stage_rise, met on the schematic: 0.943669 (at least 0.75) at ss_rc_low
row stage_fall, met on the schematic: 0.960588 (at least 0.75) at ss_rc_low
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ss_rc_low/spec
```

### ff_rc_high

```
stage_dc ff_rc_high: stage_node_frac=0.95928, stage_node_frac_fall=0.95854
row stage_rise, met on the schematic: 0.959279 (at least 0.75) at ff_rc_high
row stage_fall, met on the schematic: 0.958535 (at least 0.75) at ff_rc_high
Not a sign-off. Schematic of whelo_core_bias, whelo_core_stage; runs in build/crossings/stage_dc/ff_rc_high/spec
```

## bias and DAC, DC (`dac_dc`)

### ss_1v62_70c

```
dac_dc ss_cold temp=70.0: itail0=30.521, itail1=31.009, itail15=37.881, itail16=38.384, itail31=45.743, itail32=46.25, itail63=61.471, itail64=61.981, itail126=92.428, itail127=92.916, itail0_ua=30.521, itail1_ua=31.009, itail15_ua=37.881, itail16_ua=38.383, itail31_ua=45.743, itail32_ua=46.25, itail63_ua=61.471, itail64_ua=61.981, itail126_ua=92.428, itail127_ua=92.916, step_max_ua=0.50999, step_min_ua=0.48751, lsb_ua=0.4913, carry15_lsb=1.0233, carry31_lsb=1.0307, carry63_lsb=1.038
dac_dc ss_cold temp=70.0 mismatch: itail0=29.381..31.278(sigma 0.525), itail1=29.86..31.778(sigma 0.532), itail15=36.507..38.815(sigma 0.644), itail16=37.007..39.355(sigma 0.65), itail31=44.132..46.892(sigma 0.769), itail32=44.571..47.391(sigma 0.788), itail63=59.321..63.003(sigma 1.03), itail64=59.866..63.559(sigma 1.04), itail126=89.314..94.766(sigma 1.55), itail127=89.793..95.266(sigma 1.55), itail0_ua=29.381..31.277(sigma 0.525), itail1_ua=29.86..31.778(sigma 0.532), itail15_ua=36.507..38.815(sigma 0.644), itail16_ua=37.007..39.355(sigma 0.65), itail31_ua=44.132..46.892(sigma 0.769), itail32_ua=44.571..47.391(sigma 0.788), itail63_ua=59.321..63.004(sigma 1.03), itail64_ua=59.866..63.559(sigma 1.04), itail126_ua=89.314..94.766(sigma 1.55), itail127_ua=89.793..95.266(sigma 1.55), step_max_ua=0.47168..0.58385(sigma 0.0312), step_min_ua=0.41368..0.50023(sigma 0.019), lsb_ua=0.47566..0.50385(sigma 0.00815), carry15_lsb=0.97801..1.1637(sigma 0.045), carry31_lsb=0.89405..1.1247(sigma 0.0604), carry63_lsb=0.8697..1.1877(sigma 0.0851)
row dac_code0, met on the schematic: 30.5207 uA (at least 29.25, at most 35.75) at ss_cold temp=70.0
row dac_code127, met on the schematic: 92.9158 uA (at least 86.4, at most 105.6) at ss_cold temp=70.0
row dac_step, met on the schematic: 0.50999 uA (at most 0.75) at ss_cold temp=70.0
row itail_spread, met on the schematic: 0.01720065 (at most 0.025) at ss_cold temp=70.0, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.978007 LSB (at least 0) at ss_cold temp=70.0 sample 13; 20 values from 0.97801 to 1.1637
row dac_carry31, met on the schematic: 0.894049 LSB (at least 0) at ss_cold temp=70.0 sample 13; 20 values from 0.89405 to 1.1247
row dac_carry63, met on the schematic: 0.869703 LSB (at least 0) at ss_cold temp=70.0 sample 7; 20 values from 0.8697 to 1.1877
row dac_carry15_3sigma, met on the schematic: 1.185177 LSB (at least 0, at most 1.5) at ss_cold temp=70.0, 3sigma of 20 samples; 2 values from 0.91495 to 1.1852
row dac_carry31_3sigma, met on the schematic: 1.185911 LSB (at least 0, at most 1.5) at ss_cold temp=70.0, 3sigma of 20 samples; 2 values from 0.82367 to 1.1859
row dac_carry63_3sigma, met on the schematic: 1.289868 LSB (at least 0, at most 1.5) at ss_cold temp=70.0, 3sigma of 20 samples; 2 values from 0.77947 to 1.2899
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ss_1v62_70c/spec
```

### ss_1v98_0c

```
dac_dc ss_cold vdd=1.98: itail0=31.011, itail1=31.509, itail15=38.53, itail16=39.045, itail31=46.565, itail32=47.084, itail63=62.638, itail64=63.162, itail126=94.292, itail127=94.79, itail0_ua=31.011, itail1_ua=31.509, itail15_ua=38.53, itail16_ua=39.045, itail31_ua=46.565, itail32_ua=47.084, itail63_ua=62.638, itail64_ua=63.162, itail126_ua=94.292, itail127_ua=94.79, step_max_ua=0.52372, step_min_ua=0.49818, lsb_ua=0.5022, carry15_lsb=1.0259, carry31_lsb=1.0344, carry63_lsb=1.0429
dac_dc ss_cold vdd=1.98 mismatch: itail0=29.686..31.904(sigma 0.609), itail1=30.174..32.417(sigma 0.617), itail15=36.924..39.639(sigma 0.751), itail16=37.436..40.197(sigma 0.759), itail31=44.674..47.933(sigma 0.902), itail32=45.115..48.444(sigma 0.923), itail63=60.102..64.473(sigma 1.22), itail64=60.665..65.05(sigma 1.23), itail126=90.593..97.106(sigma 1.83), itail127=91.08..97.619(sigma 1.84), itail0_ua=29.686..31.904(sigma 0.609), itail1_ua=30.174..32.417(sigma 0.617), itail15_ua=36.924..39.639(sigma 0.751), itail16_ua=37.436..40.197(sigma 0.759), itail31_ua=44.674..47.933(sigma 0.902), itail32_ua=45.115..48.444(sigma 0.923), itail63_ua=60.102..64.473(sigma 1.22), itail64_ua=60.665..65.05(sigma 1.23), itail126_ua=90.593..97.106(sigma 1.83), itail127_ua=91.08..97.619(sigma 1.84), step_max_ua=0.47925..0.60895(sigma 0.0361), step_min_ua=0.41252..0.51366(sigma 0.0222), lsb_ua=0.48342..0.51745(sigma 0.00974), carry15_lsb=0.97468..1.1848(sigma 0.0509), carry31_lsb=0.88..1.1409(sigma 0.0683), carry63_lsb=0.8523..1.2118(sigma 0.0961)
row dac_code0, met on the schematic: 31.0105 uA (at least 29.25, at most 35.75) at ss_cold vdd=1.98
row dac_code127, met on the schematic: 94.7898 uA (at least 86.4, at most 105.6) at ss_cold vdd=1.98
row dac_step, met on the schematic: 0.52372 uA (at most 0.75) at ss_cold vdd=1.98
row itail_spread, met on the schematic: 0.01964994 (at most 0.025) at ss_cold vdd=1.98, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.974683 LSB (at least 0) at ss_cold vdd=1.98 sample 13; 20 values from 0.97468 to 1.1848
row dac_carry31, met on the schematic: 0.880004 LSB (at least 0) at ss_cold vdd=1.98 sample 13; 20 values from 0.88 to 1.1409
row dac_carry63, met on the schematic: 0.852298 LSB (at least 0) at ss_cold vdd=1.98 sample 7; 20 values from 0.8523 to 1.2118
row dac_carry15_3sigma, met on the schematic: 1.208863 LSB (at least 0, at most 1.5) at ss_cold vdd=1.98, 3sigma of 20 samples; 2 values from 0.90348 to 1.2089
row dac_carry31_3sigma, met on the schematic: 1.209854 LSB (at least 0, at most 1.5) at ss_cold vdd=1.98, 3sigma of 20 samples; 2 values from 0.8003 to 1.2099
row dac_carry63_3sigma, met on the schematic: 1.327504 LSB (at least 0, at most 1.5) at ss_cold vdd=1.98, 3sigma of 20 samples; 2 values from 0.75068 to 1.3275
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ss_1v98_0c/spec
```

### ss_1v98_70c

```
dac_dc ss_cold temp=70.0 vdd=1.98: itail0=31.219, itail1=31.717, itail15=38.734, itail16=39.247, itail31=46.762, itail32=47.279, itail63=62.821, itail64=63.342, itail126=94.443, itail127=94.941, itail0_ua=31.219, itail1_ua=31.717, itail15_ua=38.734, itail16_ua=39.247, itail31_ua=46.762, itail32_ua=47.279, itail63_ua=62.821, itail64_ua=63.342, itail126_ua=94.443, itail127_ua=94.941, step_max_ua=0.52062, step_min_ua=0.49815, lsb_ua=0.50175, carry15_lsb=1.0228, carry31_lsb=1.0302, carry63_lsb=1.0376
dac_dc ss_cold temp=70.0 vdd=1.98 mismatch: itail0=30.03..32.016(sigma 0.544), itail1=30.519..32.528(sigma 0.552), itail15=37.299..39.718(sigma 0.667), itail16=37.809..40.268(sigma 0.674), itail31=45.079..47.97(sigma 0.798), itail32=45.527..48.48(sigma 0.817), itail63=60.576..64.433(sigma 1.07), itail64=61.131..65(sigma 1.08), itail126=91.186..96.903(sigma 1.6), itail127=91.675..97.414(sigma 1.61), itail0_ua=30.029..32.016(sigma 0.544), itail1_ua=30.519..32.528(sigma 0.552), itail15_ua=37.299..39.718(sigma 0.667), itail16_ua=37.809..40.268(sigma 0.674), itail31_ua=45.079..47.97(sigma 0.798), itail32_ua=45.527..48.48(sigma 0.817), itail63_ua=60.576..64.433(sigma 1.07), itail64_ua=61.131..65(sigma 1.08), itail126_ua=91.186..96.903(sigma 1.6), itail127_ua=91.675..97.414(sigma 1.61), step_max_ua=0.48192..0.59521(sigma 0.0316), step_min_ua=0.42326..0.51156(sigma 0.0194), lsb_ua=0.4854..0.51495(sigma 0.00844), carry15_lsb=0.97785..1.1619(sigma 0.0446), carry31_lsb=0.89484..1.1235(sigma 0.0599), carry63_lsb=0.87078..1.1859(sigma 0.0843)
row dac_code0, met on the schematic: 31.2189 uA (at least 29.25, at most 35.75) at ss_cold temp=70.0 vdd=1.98
row dac_code127, met on the schematic: 94.9408 uA (at least 86.4, at most 105.6) at ss_cold temp=70.0 vdd=1.98
row dac_step, met on the schematic: 0.52062 uA (at most 0.75) at ss_cold temp=70.0 vdd=1.98
row itail_spread, met on the schematic: 0.01744228 (at most 0.025) at ss_cold temp=70.0 vdd=1.98, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.977853 LSB (at least 0) at ss_cold temp=70.0 vdd=1.98 sample 13; 20 values from 0.97785 to 1.1619
row dac_carry31, met on the schematic: 0.894836 LSB (at least 0) at ss_cold temp=70.0 vdd=1.98 sample 13; 20 values from 0.89484 to 1.1235
row dac_carry63, met on the schematic: 0.870778 LSB (at least 0) at ss_cold temp=70.0 vdd=1.98 sample 7; 20 values from 0.87078 to 1.1859
row dac_carry15_3sigma, met on the schematic: 1.183231 LSB (at least 0, at most 1.5) at ss_cold temp=70.0 vdd=1.98, 3sigma of 20 samples; 2 values from 0.91542 to 1.1832
row dac_carry31_3sigma, met on the schematic: 1.184105 LSB (at least 0, at most 1.5) at ss_cold temp=70.0 vdd=1.98, 3sigma of 20 samples; 2 values from 0.82494 to 1.1841
row dac_carry63_3sigma, met on the schematic: 1.28721 LSB (at least 0, at most 1.5) at ss_cold temp=70.0 vdd=1.98, 3sigma of 20 samples; 2 values from 0.78145 to 1.2872
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ss_1v98_70c/spec
```

### ff_1v62_70c

```
dac_dc ff_hot vdd=1.62: itail0=30.876, itail1=31.372, itail15=38.282, itail16=38.764, itail31=46.17, itail32=46.648, itail63=61.941, itail64=62.414, itail126=92.971, itail127=93.467, itail0_ua=30.876, itail1_ua=31.372, itail15_ua=38.282, itail16_ua=38.764, itail31_ua=46.17, itail32_ua=46.648, itail63_ua=61.941, itail64_ua=62.414, itail126_ua=92.971, itail127_ua=93.467, step_max_ua=0.49661, step_min_ua=0.47351, lsb_ua=0.49284, carry15_lsb=0.97645, carry31_lsb=0.96866, carry63_lsb=0.96077
dac_dc ff_hot vdd=1.62 mismatch: itail0=29.687..31.667(sigma 0.546), itail1=30.175..32.177(sigma 0.554), itail15=36.851..39.259(sigma 0.669), itail16=37.329..39.777(sigma 0.676), itail31=44.492..47.369(sigma 0.8), itail32=44.901..47.838(sigma 0.819), itail63=59.704..63.539(sigma 1.07), itail64=60.214..64.059(sigma 1.08), itail126=89.733..95.407(sigma 1.6), itail127=90.22..95.916(sigma 1.61), itail0_ua=29.687..31.667(sigma 0.546), itail1_ua=30.175..32.177(sigma 0.554), itail15_ua=36.85..39.258(sigma 0.669), itail16_ua=37.329..39.778(sigma 0.676), itail31_ua=44.492..47.369(sigma 0.8), itail32_ua=44.901..47.838(sigma 0.819), itail63_ua=59.704..63.539(sigma 1.07), itail64_ua=60.214..64.059(sigma 1.08), itail126_ua=89.733..95.407(sigma 1.6), itail127_ua=90.22..95.916(sigma 1.61), step_max_ua=0.47909..0.55015(sigma 0.0164), step_min_ua=0.37438..0.50959(sigma 0.0346), lsb_ua=0.47658..0.5059(sigma 0.00844), carry15_lsb=0.92932..1.1214(sigma 0.0466), carry31_lsb=0.8271..1.0655(sigma 0.0626), carry63_lsb=0.78555..1.1154(sigma 0.0879)
row dac_code0, met on the schematic: 30.8756 uA (at least 29.25, at most 35.75) at ff_hot vdd=1.62
row dac_code127, met on the schematic: 93.4669 uA (at least 86.4, at most 105.6) at ff_hot vdd=1.62
row dac_step, met on the schematic: 0.49661 uA (at most 0.75) at ff_hot vdd=1.62
row itail_spread, met on the schematic: 0.01770088 (at most 0.025) at ff_hot vdd=1.62, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.929319 LSB (at least 0) at ff_hot vdd=1.62 sample 13; 20 values from 0.92932 to 1.1214
row dac_carry31, met on the schematic: 0.827098 LSB (at least 0) at ff_hot vdd=1.62 sample 13; 20 values from 0.8271 to 1.0655
row dac_carry63, met on the schematic: 0.785547 LSB (at least 0) at ff_hot vdd=1.62 sample 7; 20 values from 0.78555 to 1.1154
row dac_carry15_3sigma, met on the schematic: 1.143845 LSB (at least 0, at most 1.5) at ff_hot vdd=1.62, 3sigma of 20 samples; 2 values from 0.86441 to 1.1438
row dac_carry31_3sigma, met on the schematic: 1.129671 LSB (at least 0, at most 1.5) at ff_hot vdd=1.62, 3sigma of 20 samples; 2 values from 0.75401 to 1.1297
row dac_carry63_3sigma, met on the schematic: 1.221 LSB (at least 0, at most 1.5) at ff_hot vdd=1.62, 3sigma of 20 samples; 2 values from 0.69353 to 1.221
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ff_1v62_70c/spec
```

### ff_1v62_0c

```
dac_dc ff_hot temp=0.0 vdd=1.62: itail0=30.648, itail1=31.145, itail15=38.06, itail16=38.54, itail31=45.953, itail32=46.428, itail63=61.733, itail64=62.204, itail126=92.791, itail127=93.288, itail0_ua=30.648, itail1_ua=31.145, itail15_ua=38.06, itail16_ua=38.54, itail31_ua=45.953, itail32_ua=46.428, itail63_ua=61.733, itail64_ua=62.204, itail126_ua=92.791, itail127_ua=93.288, step_max_ua=0.49738, step_min_ua=0.47118, lsb_ua=0.49323, carry15_lsb=0.97297, carry31_lsb=0.96413, carry63_lsb=0.95529
dac_dc ff_hot temp=0.0 vdd=1.62 mismatch: itail0=29.333..31.527(sigma 0.608), itail1=29.82..32.04(sigma 0.617), itail15=36.468..39.151(sigma 0.75), itail16=36.945..39.674(sigma 0.757), itail31=44.08..47.299(sigma 0.899), itail32=44.477..47.765(sigma 0.921), itail63=59.224..63.536(sigma 1.21), itail64=59.736..64.06(sigma 1.23), itail126=89.139..95.556(sigma 1.82), itail127=89.626..96.069(sigma 1.83), itail0_ua=29.333..31.527(sigma 0.608), itail1_ua=29.82..32.04(sigma 0.617), itail15_ua=36.468..39.151(sigma 0.75), itail16_ua=36.945..39.674(sigma 0.757), itail31_ua=44.08..47.299(sigma 0.899), itail32_ua=44.477..47.765(sigma 0.921), itail63_ua=59.224..63.536(sigma 1.21), itail64_ua=59.736..64.06(sigma 1.23), itail126_ua=89.139..95.556(sigma 1.82), itail127_ua=89.626..96.069(sigma 1.83), step_max_ua=0.47729..0.55861(sigma 0.0188), step_min_ua=0.35831..0.51266(sigma 0.0395), lsb_ua=0.47438..0.5082(sigma 0.00969), carry15_lsb=0.91933..1.138(sigma 0.053), carry31_lsb=0.80294..1.0742(sigma 0.0712), carry63_lsb=0.75532..1.1312(sigma 0.1)
row dac_code0, met on the schematic: 30.6476 uA (at least 29.25, at most 35.75) at ff_hot temp=0.0 vdd=1.62
row dac_code127, met on the schematic: 93.2883 uA (at least 86.4, at most 105.6) at ff_hot temp=0.0 vdd=1.62
row dac_step, met on the schematic: 0.49738 uA (at most 0.75) at ff_hot temp=0.0 vdd=1.62
row itail_spread, met on the schematic: 0.01986607 (at most 0.025) at ff_hot temp=0.0 vdd=1.62, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.919327 LSB (at least 0) at ff_hot temp=0.0 vdd=1.62 sample 13; 20 values from 0.91933 to 1.138
row dac_carry31, met on the schematic: 0.802937 LSB (at least 0) at ff_hot temp=0.0 vdd=1.62 sample 13; 20 values from 0.80294 to 1.0742
row dac_carry63, met on the schematic: 0.755322 LSB (at least 0) at ff_hot temp=0.0 vdd=1.62 sample 7; 20 values from 0.75532 to 1.1312
row dac_carry15_3sigma, met on the schematic: 1.163313 LSB (at least 0, at most 1.5) at ff_hot temp=0.0 vdd=1.62, 3sigma of 20 samples; 2 values from 0.84552 to 1.1633
row dac_carry31_3sigma, met on the schematic: 1.147264 LSB (at least 0, at most 1.5) at ff_hot temp=0.0 vdd=1.62, 3sigma of 20 samples; 2 values from 0.71988 to 1.1473
row dac_carry63_3sigma, met on the schematic: 1.251394 LSB (at least 0, at most 1.5) at ff_hot temp=0.0 vdd=1.62, 3sigma of 20 samples; 2 values from 0.65099 to 1.2514
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ff_1v62_0c/spec
```

### ff_1v98_0c

```
dac_dc ff_hot temp=0.0: itail0=31.291, itail1=31.798, itail15=38.847, itail16=39.336, itail31=46.892, itail32=47.377, itail63=62.979, itail64=63.459, itail126=94.64, itail127=95.147, itail0_ua=31.291, itail1_ua=31.798, itail15_ua=38.847, itail16_ua=39.336, itail31_ua=46.892, itail32_ua=47.377, itail63_ua=62.979, itail64_ua=63.459, itail126_ua=94.64, itail127_ua=95.147, step_max_ua=0.50699, step_min_ua=0.48052, lsb_ua=0.5028, carry15_lsb=0.97322, carry31_lsb=0.96445, carry63_lsb=0.95568
dac_dc ff_hot temp=0.0 mismatch: itail0=29.925..32.213(sigma 0.629), itail1=30.421..32.736(sigma 0.638), itail15=37.192..39.991(sigma 0.775), itail16=37.678..40.524(sigma 0.782), itail31=44.945..48.303(sigma 0.929), itail32=45.35..48.778(sigma 0.951), itail63=60.371..64.868(sigma 1.25), itail64=60.893..65.402(sigma 1.26), itail126=90.842..97.534(sigma 1.88), itail127=91.339..98.057(sigma 1.89), itail0_ua=29.925..32.213(sigma 0.629), itail1_ua=30.421..32.736(sigma 0.638), itail15_ua=37.192..39.991(sigma 0.775), itail16_ua=37.678..40.524(sigma 0.782), itail31_ua=44.946..48.303(sigma 0.929), itail32_ua=45.35..48.778(sigma 0.951), itail63_ua=60.371..64.868(sigma 1.25), itail64_ua=60.892..65.402(sigma 1.26), itail126_ua=90.842..97.534(sigma 1.88), itail127_ua=91.338..98.057(sigma 1.89), step_max_ua=0.48647..0.56874(sigma 0.019), step_min_ua=0.36655..0.52301(sigma 0.0399), lsb_ua=0.48357..0.51846(sigma 0.01), carry15_lsb=0.91988..1.1368(sigma 0.0525), carry31_lsb=0.80468..1.0739(sigma 0.0707), carry63_lsb=0.75745..1.1301(sigma 0.0992)
row dac_code0, met on the schematic: 31.2907 uA (at least 29.25, at most 35.75) at ff_hot temp=0.0
row dac_code127, met on the schematic: 95.147 uA (at least 86.4, at most 105.6) at ff_hot temp=0.0
row dac_step, met on the schematic: 0.50699 uA (at most 0.75) at ff_hot temp=0.0
row itail_spread, met on the schematic: 0.02011266 (at most 0.025) at ff_hot temp=0.0, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.919881 LSB (at least 0) at ff_hot temp=0.0 sample 13; 20 values from 0.91988 to 1.1368
row dac_carry31, met on the schematic: 0.804677 LSB (at least 0) at ff_hot temp=0.0 sample 13; 20 values from 0.80468 to 1.0739
row dac_carry63, met on the schematic: 0.757447 LSB (at least 0) at ff_hot temp=0.0 sample 7; 20 values from 0.75745 to 1.1301
row dac_carry15_3sigma, met on the schematic: 1.161978 LSB (at least 0, at most 1.5) at ff_hot temp=0.0, 3sigma of 20 samples; 2 values from 0.84678 to 1.162
row dac_carry31_3sigma, met on the schematic: 1.146257 LSB (at least 0, at most 1.5) at ff_hot temp=0.0, 3sigma of 20 samples; 2 values from 0.72208 to 1.1463
row dac_carry63_3sigma, met on the schematic: 1.249336 LSB (at least 0, at most 1.5) at ff_hot temp=0.0, 3sigma of 20 samples; 2 values from 0.65416 to 1.2493
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ff_1v98_0c/spec
```

### ss_rc_low

```
dac_dc ss_rc_low: itail0=30.198, itail1=30.684, itail15=37.533, itail16=38.036, itail31=45.371, itail32=45.878, itail63=61.05, itail64=61.561, itail126=91.925, itail127=92.411, itail0_ua=30.198, itail1_ua=30.684, itail15_ua=37.533, itail16_ua=38.036, itail31_ua=45.371, itail32_ua=45.878, itail63_ua=61.05, itail64_ua=61.561, itail126_ua=91.925, itail127_ua=92.411, step_max_ua=0.51112, step_min_ua=0.48586, lsb_ua=0.48986, carry15_lsb=1.0263, carry31_lsb=1.0348, carry63_lsb=1.0434
dac_dc ss_rc_low mismatch: itail0=28.947..31.032(sigma 0.581), itail1=29.423..31.533(sigma 0.589), itail15=36.017..38.569(sigma 0.717), itail16=36.517..39.113(sigma 0.724), itail31=43.587..46.65(sigma 0.861), itail32=44.017..47.148(sigma 0.882), itail63=58.656..62.766(sigma 1.16), itail64=59.206..63.328(sigma 1.17), itail126=88.438..94.56(sigma 1.75), itail127=88.914..95.06(sigma 1.76), itail0_ua=28.947..31.032(sigma 0.581), itail1_ua=29.424..31.533(sigma 0.589), itail15_ua=36.017..38.569(sigma 0.717), itail16_ua=36.517..39.113(sigma 0.724), itail31_ua=43.587..46.65(sigma 0.861), itail32_ua=44.017..47.148(sigma 0.882), itail63_ua=58.656..62.766(sigma 1.16), itail64_ua=59.206..63.328(sigma 1.17), itail126_ua=88.438..94.56(sigma 1.75), itail127_ua=88.914..95.06(sigma 1.76), step_max_ua=0.46702..0.59544(sigma 0.0355), step_min_ua=0.40129..0.50034(sigma 0.0218), lsb_ua=0.47168..0.50416(sigma 0.00933), carry15_lsb=0.97464..1.1868(sigma 0.0514), carry31_lsb=0.8786..1.1421(sigma 0.0689), carry63_lsb=0.85077..1.2142(sigma 0.0972)
row dac_code0, met on the schematic: 30.1983 uA (at least 29.25, at most 35.75) at ss_rc_low
row dac_code127, met on the schematic: 92.4109 uA (at least 86.4, at most 105.6) at ss_rc_low
row dac_step, met on the schematic: 0.51112 uA (at most 0.75) at ss_rc_low
row itail_spread, met on the schematic: 0.01925868 (at most 0.025) at ss_rc_low, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.974637 LSB (at least 0) at ss_rc_low sample 13; 20 values from 0.97464 to 1.1868
row dac_carry31, met on the schematic: 0.878604 LSB (at least 0) at ss_rc_low sample 13; 20 values from 0.8786 to 1.1421
row dac_carry63, met on the schematic: 0.850769 LSB (at least 0) at ss_rc_low sample 7; 20 values from 0.85077 to 1.2142
row dac_carry15_3sigma, met on the schematic: 1.211157 LSB (at least 0, at most 1.5) at ss_rc_low, 3sigma of 20 samples; 2 values from 0.90255 to 1.2112
row dac_carry31_3sigma, met on the schematic: 1.211899 LSB (at least 0, at most 1.5) at ss_rc_low, 3sigma of 20 samples; 2 values from 0.79839 to 1.2119
row dac_carry63_3sigma, met on the schematic: 1.331049 LSB (at least 0, at most 1.5) at ss_rc_low, 3sigma of 20 samples; 2 values from 0.74772 to 1.331
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ss_rc_low/spec
```

### ff_rc_high

```
dac_dc ff_rc_high: itail0=31.461, itail1=31.967, itail15=38.996, itail16=39.486, itail31=47.021, itail32=47.506, itail63=63.065, itail64=63.547, itail126=94.643, itail127=95.148, itail0_ua=31.461, itail1_ua=31.966, itail15_ua=38.996, itail16_ua=39.486, itail31_ua=47.02, itail32_ua=47.506, itail63_ua=63.065, itail64_ua=63.547, itail126_ua=94.643, itail127_ua=95.148, step_max_ua=0.50516, step_min_ua=0.48192, lsb_ua=0.50147, carry15_lsb=0.97645, carry31_lsb=0.96873, carry63_lsb=0.96101
dac_dc ff_rc_high mismatch: itail0=30.235..32.284(sigma 0.561), itail1=30.731..32.803(sigma 0.569), itail15=37.519..40.011(sigma 0.688), itail16=38.005..40.539(sigma 0.695), itail31=45.289..48.266(sigma 0.822), itail32=45.704..48.743(sigma 0.841), itail63=60.757..64.725(sigma 1.1), itail64=61.275..65.254(sigma 1.11), itail126=91.299..97.173(sigma 1.65), itail127=91.795..97.692(sigma 1.66), itail0_ua=30.235..32.284(sigma 0.561), itail1_ua=30.731..32.803(sigma 0.569), itail15_ua=37.519..40.011(sigma 0.688), itail16_ua=38.005..40.539(sigma 0.695), itail31_ua=45.289..48.266(sigma 0.822), itail32_ua=45.704..48.743(sigma 0.841), itail63_ua=60.757..64.725(sigma 1.1), itail64_ua=61.275..65.254(sigma 1.11), itail126_ua=91.299..97.173(sigma 1.65), itail127_ua=91.795..97.692(sigma 1.66), step_max_ua=0.48737..0.55923(sigma 0.0167), step_min_ua=0.38189..0.51895(sigma 0.035), lsb_ua=0.48472..0.51503(sigma 0.00867), carry15_lsb=0.9296..1.1203(sigma 0.0462), carry31_lsb=0.82826..1.065(sigma 0.0622), carry63_lsb=0.78711..1.1145(sigma 0.0873)
row dac_code0, met on the schematic: 31.4614 uA (at least 29.25, at most 35.75) at ff_rc_high
row dac_code127, met on the schematic: 95.1481 uA (at least 86.4, at most 105.6) at ff_rc_high
row dac_step, met on the schematic: 0.50516 uA (at most 0.75) at ff_rc_high
row itail_spread, met on the schematic: 0.01786112 (at most 0.025) at ff_rc_high, sigma/mean of 20 samples
row dac_carry15, met on the schematic: 0.9296 LSB (at least 0) at ff_rc_high sample 13; 20 values from 0.9296 to 1.1203
row dac_carry31, met on the schematic: 0.828257 LSB (at least 0) at ff_rc_high sample 13; 20 values from 0.82826 to 1.065
row dac_carry63, met on the schematic: 0.787114 LSB (at least 0) at ff_rc_high sample 7; 20 values from 0.78711 to 1.1145
row dac_carry15_3sigma, met on the schematic: 1.142577 LSB (at least 0, at most 1.5) at ff_rc_high, 3sigma of 20 samples; 2 values from 0.86523 to 1.1426
row dac_carry31_3sigma, met on the schematic: 1.128623 LSB (at least 0, at most 1.5) at ff_rc_high, 3sigma of 20 samples; 2 values from 0.75564 to 1.1286
row dac_carry63_3sigma, met on the schematic: 1.219335 LSB (at least 0, at most 1.5) at ff_rc_high, 3sigma of 20 samples; 2 values from 0.69581 to 1.2193
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/dac_dc/ff_rc_high/spec
```

## bias and DAC wake-up (`bias_wake`)

### ss_1v62_70c

```
bias_wake ss_cold temp=70.0: pd_ua=0.00017776..0.00017776, itail_ua=60.004, wake_vbp_ns=34.562, wake_itail_ns=41.121, loop_gain_db=46.386, loop_unity_mhz=29.489, loop_margin_deg=54.393
row bias_wake, met on the schematic: 41.1208 ns (at most 60) at ss_cold temp=70.0
row bias_loop_margin, met on the schematic: 54.393 deg (at least 45) at ss_cold temp=70.0
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ss_1v62_70c/spec
```

### ss_1v98_0c

```
bias_wake ss_cold vdd=1.98: pd_ua=0.00016571..0.00016572, itail_ua=61.14, wake_vbp_ns=23.073, wake_itail_ns=29.703, loop_gain_db=56.314, loop_unity_mhz=33.773, loop_margin_deg=52.915
row bias_wake, met on the schematic: 29.7027 ns (at most 60) at ss_cold vdd=1.98
row bias_loop_margin, met on the schematic: 52.9148 deg (at least 45) at ss_cold vdd=1.98
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ss_1v98_0c/spec
```

### ss_1v98_70c

```
bias_wake ss_cold temp=70.0 vdd=1.98: pd_ua=0.00025169, itail_ua=61.322, wake_vbp_ns=29.649, wake_itail_ns=37.816, loop_gain_db=40.498, loop_unity_mhz=29.948, loop_margin_deg=54.042
row bias_wake, met on the schematic: 37.8156 ns (at most 60) at ss_cold temp=70.0 vdd=1.98
row bias_loop_margin, met on the schematic: 54.0418 deg (at least 45) at ss_cold temp=70.0 vdd=1.98
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ss_1v98_70c/spec
```

### ff_1v62_70c

```
bias_wake ff_hot vdd=1.62: pd_ua=0.0004143, itail_ua=60.455, wake_vbp_ns=35.179, wake_itail_ns=43.631, loop_gain_db=50.533, loop_unity_mhz=33.981, loop_margin_deg=51.031
row bias_wake, met on the schematic: 43.6306 ns (at most 60) at ff_hot vdd=1.62
row bias_loop_margin, met on the schematic: 51.0307 deg (at least 45) at ff_hot vdd=1.62
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ff_1v62_70c/spec
```

### ff_1v62_0c

```
bias_wake ff_hot temp=0.0 vdd=1.62: pd_ua=9.9548e-05..9.9548e-05, itail_ua=60.245, wake_vbp_ns=31.094, wake_itail_ns=38.458, loop_gain_db=70.925, loop_unity_mhz=38.764, loop_margin_deg=48.956
row bias_wake, met on the schematic: 38.4584 ns (at most 60) at ff_hot temp=0.0 vdd=1.62
row bias_loop_margin, met on the schematic: 48.9558 deg (at least 45) at ff_hot temp=0.0 vdd=1.62
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ff_1v62_0c/spec
```

### ff_1v98_0c

```
bias_wake ff_hot temp=0.0: pd_ua=0.00013747, itail_ua=61.462, wake_vbp_ns=25.137, wake_itail_ns=36.021, loop_gain_db=59.87, loop_unity_mhz=38.81, loop_margin_deg=49.566
row bias_wake, met on the schematic: 36.0207 ns (at most 60) at ff_hot temp=0.0
row bias_loop_margin, met on the schematic: 49.5665 deg (at least 45) at ff_hot temp=0.0
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ff_1v98_0c/spec
```

### ss_rc_low

```
bias_wake ss_rc_low: pd_ua=9.8265e-05..9.8265e-05, itail_ua=59.588, wake_vbp_ns=31.839, wake_itail_ns=38.679, loop_gain_db=66.985, loop_unity_mhz=37.854, loop_margin_deg=48.001
row bias_wake, met on the schematic: 38.6787 ns (at most 60) at ss_rc_low
row bias_loop_margin, met on the schematic: 48.0009 deg (at least 45) at ss_rc_low
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ss_rc_low/spec
```

### ff_rc_high

```
bias_wake ff_rc_high: pd_ua=0.00050699..0.00050699, itail_ua=61.554, wake_vbp_ns=30.715, wake_itail_ns=40.979, loop_gain_db=42.93, loop_unity_mhz=31.314, loop_margin_deg=53.895
row bias_wake, met on the schematic: 40.9794 ns (at most 60) at ff_rc_high
row bias_loop_margin, met on the schematic: 53.8945 deg (at least 45) at ff_rc_high
Not a sign-off. Schematic of whelo_bias, whelo_dac, whelo_core_bias, sky130_fd_sc_hd__buf_2; runs in build/crossings/bias_wake/ff_rc_high/spec
```

## core ring (`core_ring`)

### ss_1v62_70c

```
core_ring ss_cold temp=70.0: edge=none, idd_pd=-1.9335e-10, idd_pd_ua=0.00019335, freq_mhz=925.84, qedge=1.0772e-07..1.2878e-07, lag_deg=89.893, settle_ns=51.12, idd=-0.001369, idd_ma=1.369, lomax=1.6599, lomin=-0.031879, swing_frac=1.0443, itail_v=0.84314..0.84314
core_ring ss_cold itail=32.5u temp=70.0: edge=none, idd_pd=-1.9335e-10, idd_pd_ua=0.00019335, freq_mhz=715, qedge=1.0118e-07..1.2845e-07, lag_deg=89.894, settle_ns=72.293, idd=-0.0010602, idd_ma=1.0602, lomax=1.6613, lomin=-0.031603, swing_frac=1.045, itail_v=0.79336..0.79336
core_ring ss_cold itail=32.5u temp=70.0 vdd=1.62: edge=none, idd_pd=-1.9335e-10, idd_pd_ua=0.00019335, freq_mhz=715, qedge=1.0118e-07..1.2845e-07, lag_deg=89.894, settle_ns=72.293, idd=-0.0010602, idd_ma=1.0602, lomax=1.6613, lomin=-0.031603, swing_frac=1.045, itail_v=0.79336..0.79336
core_ring ss_cold itail=96u temp=70.0: edge=none, idd_pd=-1.9335e-10, idd_pd_ua=0.00019335, freq_mhz=1127.6, qedge=1.1191e-07..1.292e-07, lag_deg=89.904, settle_ns=30.8, idd=-0.001703, idd_ma=1.703, lomax=1.6522, lomin=-0.0078905, swing_frac=1.0247, itail_v=0.92927..0.92927
core_ring ss_cold itail=96u temp=70.0 vdd=1.98: edge=none, idd_pd=-2.897e-10, idd_pd_ua=0.00028971, freq_mhz=1415.2, qedge=1.1544e-07..1.2922e-07, lag_deg=89.906, settle_ns=31.18, idd=-0.0026375, idd_ma=2.6375, lomax=2.0126, lomin=-0.016299, swing_frac=1.0247, itail_v=0.92929..0.92929
row ring_centre, missed: 925.84 MHz (at least 970, at most 1030) at ss_cold temp=70.0
row ring_code0, met: 714.998 MHz (at most 800) at ss_cold itail=32.5u temp=70.0
row ring_code0_low_supply, met: 714.998 MHz (at most 950) at ss_cold itail=32.5u temp=70.0 vdd=1.62
row ring_code127, met: 1127.61 MHz (at least 1100) at ss_cold itail=96u temp=70.0
row ring_code127_high_supply, met: 1415.24 MHz (at least 1100) at ss_cold itail=96u temp=70.0 vdd=1.98
row ring_lag, met: 89.8933 deg (at least 89.5, at most 90.5) at ss_cold temp=70.0
row ring_current, met: 1.36899 mA (at most 1.4) at ss_cold temp=70.0
row ring_settle, missed: 51.1195 ns (at most 50) at ss_cold temp=70.0
row ring_swing, met: 1.04429 (at least 0.95) at ss_cold temp=70.0
row ring_tail_voltage, met: 0.8431372 V (at least 0.6, at most 0.95) at ss_cold temp=70.0; 2 values from 0.84314 to 0.84314
row core_pd_current, met: 0.000193354 uA (at most 0.5) at ss_cold temp=70.0
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ss_1v62_70c/spec
```

### ss_1v98_0c

```
core_ring ss_cold vdd=1.98: edge=none, idd_pd=-2.0405e-10, idd_pd_ua=0.00020405, freq_mhz=1031.4, qedge=1.1007e-07..1.2898e-07, lag_deg=89.888, settle_ns=49.447, idd=-0.0018927, idd_ma=1.8926, lomax=2.0219, lomin=-0.030732, swing_frac=1.0367, itail_v=0.8621..0.8621
core_ring ss_cold itail=32.5u vdd=1.98: edge=none, idd_pd=-2.0405e-10, idd_pd_ua=0.00020405, freq_mhz=727.34, qedge=1.0162e-07..1.2842e-07, lag_deg=89.879, settle_ns=68.742, idd=-0.0013614, idd_ma=1.3614, lomax=2.0217, lomin=-0.027195, swing_frac=1.0348, itail_v=0.81814..0.81814
core_ring ss_cold itail=96u vdd=1.98: edge=none, idd_pd=-2.0405e-10, idd_pd_ua=0.00020405, freq_mhz=1453.8, qedge=1.1578e-07..1.2919e-07, lag_deg=89.896, settle_ns=31.846, idd=-0.0026421, idd_ma=2.6421, lomax=2.0159, lomin=-0.029157, swing_frac=1.0328, itail_v=0.93753..0.93753
row ring_centre, missed: 1031.38 MHz (at least 970, at most 1030) at ss_cold vdd=1.98
row ring_code0, met: 727.344 MHz (at most 800) at ss_cold itail=32.5u vdd=1.98
row ring_code0_low_supply, met: 727.344 MHz (at most 950) at ss_cold itail=32.5u vdd=1.98
row ring_code127, met: 1453.75 MHz (at least 1100) at ss_cold itail=96u vdd=1.98
row ring_code127_high_supply, met: 1453.75 MHz (at least 1100) at ss_cold itail=96u vdd=1.98
row ring_lag, met: 89.8881 deg (at least 89.5, at most 90.5) at ss_cold vdd=1.98
row ring_current, missed: 1.89265 mA (at most 1.4) at ss_cold vdd=1.98
row ring_settle, met: 49.4471 ns (at most 50) at ss_cold vdd=1.98
row ring_swing, met: 1.03669 (at least 0.95) at ss_cold vdd=1.98
row ring_tail_voltage, met: 0.8620964 V (at least 0.6, at most 0.95) at ss_cold vdd=1.98; 2 values from 0.8621 to 0.8621
row core_pd_current, met: 0.000204052 uA (at most 0.5) at ss_cold vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ss_1v98_0c/spec
```

### ss_1v98_70c

```
core_ring ss_cold temp=70.0 vdd=1.98: edge=none, idd_pd=-2.897e-10, idd_pd_ua=0.00028971, freq_mhz=1042.2, qedge=1.1024e-07..1.2895e-07, lag_deg=89.888, settle_ns=47.622, idd=-0.0019592, idd_ma=1.9592, lomax=2.0174, lomin=-0.02602, swing_frac=1.032, itail_v=0.8432
core_ring ss_cold itail=32.5u temp=70.0 vdd=1.98: edge=none, idd_pd=-2.897e-10, idd_pd_ua=0.00028971, freq_mhz=747.26, qedge=1.0263e-07..1.2873e-07, lag_deg=89.879, settle_ns=60.018, idd=-0.0014388, idd_ma=1.4388, lomax=2.0165, lomin=-0.022997, swing_frac=1.0301, itail_v=0.79337..0.79337
core_ring ss_cold itail=96u temp=70.0 vdd=1.98: edge=none, idd_pd=-2.897e-10, idd_pd_ua=0.00028971, freq_mhz=1415.2, qedge=1.1544e-07..1.2922e-07, lag_deg=89.906, settle_ns=31.18, idd=-0.0026375, idd_ma=2.6375, lomax=2.0126, lomin=-0.016299, swing_frac=1.0247, itail_v=0.92929..0.92929
row ring_centre, missed: 1042.25 MHz (at least 970, at most 1030) at ss_cold temp=70.0 vdd=1.98
row ring_code0, met: 747.261 MHz (at most 800) at ss_cold itail=32.5u temp=70.0 vdd=1.98
row ring_code0_low_supply, met: 747.261 MHz (at most 950) at ss_cold itail=32.5u temp=70.0 vdd=1.98
row ring_code127, met: 1415.24 MHz (at least 1100) at ss_cold itail=96u temp=70.0 vdd=1.98
row ring_code127_high_supply, met: 1415.24 MHz (at least 1100) at ss_cold itail=96u temp=70.0 vdd=1.98
row ring_lag, met: 89.8879 deg (at least 89.5, at most 90.5) at ss_cold temp=70.0 vdd=1.98
row ring_current, missed: 1.9592 mA (at most 1.4) at ss_cold temp=70.0 vdd=1.98
row ring_settle, met: 47.6221 ns (at most 50) at ss_cold temp=70.0 vdd=1.98
row ring_swing, met: 1.03203 (at least 0.95) at ss_cold temp=70.0 vdd=1.98
row ring_tail_voltage, met: 0.843197 V (at least 0.6, at most 0.95) at ss_cold temp=70.0 vdd=1.98
row core_pd_current, met: 0.000289705 uA (at most 0.5) at ss_cold temp=70.0 vdd=1.98
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ss_1v98_70c/spec
```

### ff_1v62_70c

```
core_ring ff_hot vdd=1.62: edge=none, idd_pd=-5.806e-10, idd_pd_ua=0.0005806, freq_mhz=1118.3, qedge=1.115e-07..1.2894e-07, lag_deg=89.89, settle_ns=49.1, idd=-0.0017004, idd_ma=1.7004, lomax=1.6572, lomin=-0.02418, swing_frac=1.0379, itail_v=0.79895..0.79895
core_ring ff_hot itail=32.5u vdd=1.62: edge=none, idd_pd=-5.806e-10, idd_pd_ua=0.0005806, freq_mhz=829.51, qedge=1.0542e-07..1.2893e-07, lag_deg=89.888, settle_ns=68.68, idd=-0.0012837, idd_ma=1.2837, lomax=1.6583, lomin=-0.022762, swing_frac=1.0377, itail_v=0.75126
core_ring ff_hot itail=96u vdd=1.62: edge=none, idd_pd=-5.806e-10, idd_pd_ua=0.0005806, freq_mhz=1441.6, qedge=1.1564e-07..1.2916e-07, lag_deg=89.904, settle_ns=30.467, idd=-0.0021873, idd_ma=2.1873, lomax=1.6453, lomin=0.011241, swing_frac=1.0087, itail_v=0.88079..0.88079
row ring_centre, missed: 1118.31 MHz (at least 970, at most 1030) at ff_hot vdd=1.62
row ring_code0, missed: 829.514 MHz (at most 800) at ff_hot itail=32.5u vdd=1.62
row ring_code0_low_supply, met: 829.514 MHz (at most 950) at ff_hot itail=32.5u vdd=1.62
row ring_code127, met: 1441.61 MHz (at least 1100) at ff_hot itail=96u vdd=1.62
row ring_code127_high_supply, met: 1441.61 MHz (at least 1100) at ff_hot itail=96u vdd=1.62
row ring_lag, met: 89.8903 deg (at least 89.5, at most 90.5) at ff_hot vdd=1.62
row ring_current, missed: 1.70039 mA (at most 1.4) at ff_hot vdd=1.62
row ring_settle, met: 49.0998 ns (at most 50) at ff_hot vdd=1.62
row ring_swing, met: 1.03788 (at least 0.95) at ff_hot vdd=1.62
row ring_tail_voltage, met: 0.7989514 V (at least 0.6, at most 0.95) at ff_hot vdd=1.62; 2 values from 0.79895 to 0.79895
row core_pd_current, met: 0.000580597 uA (at most 0.5) at ff_hot vdd=1.62
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ff_1v62_70c/spec
```

### ff_1v62_0c

```
core_ring ff_hot temp=0.0 vdd=1.62: edge=none, idd_pd=-1.3442e-10, idd_pd_ua=0.00013442, freq_mhz=1094, qedge=1.1116e-07..1.2899e-07, lag_deg=89.892, settle_ns=51.027, idd=-0.0016126, idd_ma=1.6126, lomax=1.6612, lomin=-0.032561, swing_frac=1.0455, itail_v=0.81911..0.81911
core_ring ff_hot itail=32.5u temp=0.0 vdd=1.62: edge=none, idd_pd=-1.3442e-10, idd_pd_ua=0.00013442, freq_mhz=795, qedge=1.0405e-07..1.2857e-07, lag_deg=89.88, settle_ns=72.258, idd=-0.0011879, idd_ma=1.1879, lomax=1.6636, lomin=-0.030123, swing_frac=1.0455, itail_v=0.77688..0.77688
core_ring ff_hot itail=96u temp=0.0 vdd=1.62: edge=none, idd_pd=-1.3442e-10, idd_pd_ua=0.00013442, freq_mhz=1458.2, qedge=1.1599e-07..1.2936e-07, lag_deg=89.9, settle_ns=31.22, idd=-0.0021418, idd_ma=2.1418, lomax=1.6398, lomin=-0.017342, swing_frac=1.023, itail_v=0.89111..0.89111
row ring_centre, missed: 1094 MHz (at least 970, at most 1030) at ff_hot temp=0.0 vdd=1.62
row ring_code0, met: 794.998 MHz (at most 800) at ff_hot itail=32.5u temp=0.0 vdd=1.62
row ring_code0_low_supply, met: 794.998 MHz (at most 950) at ff_hot itail=32.5u temp=0.0 vdd=1.62
row ring_code127, met: 1458.2 MHz (at least 1100) at ff_hot itail=96u temp=0.0 vdd=1.62
row ring_code127_high_supply, met: 1458.2 MHz (at least 1100) at ff_hot itail=96u temp=0.0 vdd=1.62
row ring_lag, met: 89.8917 deg (at least 89.5, at most 90.5) at ff_hot temp=0.0 vdd=1.62
row ring_current, missed: 1.61256 mA (at most 1.4) at ff_hot temp=0.0 vdd=1.62
row ring_settle, missed: 51.027 ns (at most 50) at ff_hot temp=0.0 vdd=1.62
row ring_swing, met: 1.04554 (at least 0.95) at ff_hot temp=0.0 vdd=1.62
row ring_tail_voltage, met: 0.8191144 V (at least 0.6, at most 0.95) at ff_hot temp=0.0 vdd=1.62; 2 values from 0.81911 to 0.81911
row core_pd_current, met: 0.000134422 uA (at most 0.5) at ff_hot temp=0.0 vdd=1.62
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ff_1v62_0c/spec
```

### ff_1v98_0c

```
core_ring ff_hot temp=0.0: edge=none, idd_pd=-2.424e-10, idd_pd_ua=0.00024241, freq_mhz=1158.2, qedge=1.1233e-07..1.2916e-07, lag_deg=89.879, settle_ns=47.062, idd=-0.0022266, idd_ma=2.2266, lomax=2.0184, lomin=-0.023243, swing_frac=1.0311, itail_v=0.81908..0.81908
core_ring ff_hot itail=32.5u temp=0.0: edge=none, idd_pd=-2.424e-10, idd_pd_ua=0.00024241, freq_mhz=790.84, qedge=1.04e-07..1.2866e-07, lag_deg=89.868, settle_ns=60.721, idd=-0.0015714, idd_ma=1.5715, lomax=2.0177, lomin=-0.020019, swing_frac=1.0291, itail_v=0.77686
core_ring ff_hot itail=32.5u temp=0.0 vdd=1.62: edge=none, idd_pd=-1.3442e-10, idd_pd_ua=0.00013442, freq_mhz=795, qedge=1.0405e-07..1.2857e-07, lag_deg=89.88, settle_ns=72.258, idd=-0.0011879, idd_ma=1.1879, lomax=1.6636, lomin=-0.030123, swing_frac=1.0455, itail_v=0.77688..0.77688
core_ring ff_hot itail=96u temp=0.0: edge=none, idd_pd=-2.424e-10, idd_pd_ua=0.00024241, freq_mhz=1712.8, qedge=1.1806e-07..1.2944e-07, lag_deg=89.899, settle_ns=30.632, idd=-0.0031977, idd_ma=3.1977, lomax=2.0099, lomin=-0.0213, swing_frac=1.0259, itail_v=0.8911..0.8911
core_ring ff_hot itail=96u temp=0.0 vdd=1.98: edge=none, idd_pd=-2.424e-10, idd_pd_ua=0.00024241, freq_mhz=1712.8, qedge=1.1806e-07..1.2944e-07, lag_deg=89.899, settle_ns=30.632, idd=-0.0031977, idd_ma=3.1977, lomax=2.0099, lomin=-0.0213, swing_frac=1.0259, itail_v=0.8911..0.8911
row ring_centre, missed: 1158.21 MHz (at least 970, at most 1030) at ff_hot temp=0.0
row ring_code0, met: 790.836 MHz (at most 800) at ff_hot itail=32.5u temp=0.0
row ring_code0_low_supply, met: 794.998 MHz (at most 950) at ff_hot itail=32.5u temp=0.0 vdd=1.62
row ring_code127, met: 1712.78 MHz (at least 1100) at ff_hot itail=96u temp=0.0
row ring_code127_high_supply, met: 1712.78 MHz (at least 1100) at ff_hot itail=96u temp=0.0 vdd=1.98
row ring_lag, met: 89.8786 deg (at least 89.5, at most 90.5) at ff_hot temp=0.0
row ring_current, missed: 2.22657 mA (at most 1.4) at ff_hot temp=0.0
row ring_settle, met: 47.0621 ns (at most 50) at ff_hot temp=0.0
row ring_swing, met: 1.03111 (at least 0.95) at ff_hot temp=0.0
row ring_tail_voltage, met: 0.819083 V (at least 0.6, at most 0.95) at ff_hot temp=0.0; 2 values from 0.81908 to 0.81908
row core_pd_current, met: 0.000242405 uA (at most 0.5) at ff_hot temp=0.0
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ff_1v98_0c/spec
```

### ss_rc_low

```
core_ring ss_rc_low: edge=none, idd_pd=-1.1727e-10, idd_pd_ua=0.00011727, freq_mhz=907.34, qedge=1.0746e-07..1.2895e-07, lag_deg=89.893, settle_ns=52.319, idd=-0.0013065, idd_ma=1.3065, lomax=1.6645, lomin=-0.040597, swing_frac=1.0525, itail_v=0.86207..0.86207
core_ring ss_rc_low itail=32.5u: edge=none, idd_pd=-1.1727e-10, idd_pd_ua=0.00011727, freq_mhz=682.08, qedge=9.9917e-08..1.285e-07, lag_deg=89.892, settle_ns=75.02, idd=-0.00098557, idd_ma=0.98557, lomax=1.6671, lomin=-0.03961, swing_frac=1.0536, itail_v=0.81814..0.81814
core_ring ss_rc_low itail=32.5u vdd=1.62: edge=none, idd_pd=-1.1727e-10, idd_pd_ua=0.00011727, freq_mhz=682.08, qedge=9.9917e-08..1.285e-07, lag_deg=89.892, settle_ns=75.02, idd=-0.00098557, idd_ma=0.98557, lomax=1.6671, lomin=-0.03961, swing_frac=1.0536, itail_v=0.81814..0.81814
core_ring ss_rc_low itail=96u: edge=none, idd_pd=-1.1727e-10, idd_pd_ua=0.00011727, freq_mhz=1135.9, qedge=1.1211e-07..1.2927e-07, lag_deg=89.903, settle_ns=31.89, idd=-0.0016647, idd_ma=1.6647, lomax=1.649, lomin=-0.025098, swing_frac=1.0334, itail_v=0.9375..0.9375
core_ring ss_rc_low itail=96u vdd=1.98: edge=none, idd_pd=-2.0405e-10, idd_pd_ua=0.00020405, freq_mhz=1453.8, qedge=1.1578e-07..1.2919e-07, lag_deg=89.896, settle_ns=31.846, idd=-0.0026421, idd_ma=2.6421, lomax=2.0159, lomin=-0.029157, swing_frac=1.0328, itail_v=0.93753..0.93753
row ring_centre, missed: 907.338 MHz (at least 970, at most 1030) at ss_rc_low
row ring_code0, met: 682.08 MHz (at most 800) at ss_rc_low itail=32.5u
row ring_code0_low_supply, met: 682.08 MHz (at most 950) at ss_rc_low itail=32.5u vdd=1.62
row ring_code127, met: 1135.89 MHz (at least 1100) at ss_rc_low itail=96u
row ring_code127_high_supply, met: 1453.75 MHz (at least 1100) at ss_rc_low itail=96u vdd=1.98
row ring_lag, met: 89.8926 deg (at least 89.5, at most 90.5) at ss_rc_low
row ring_current, met: 1.30651 mA (at most 1.4) at ss_rc_low
row ring_settle, missed: 52.3185 ns (at most 50) at ss_rc_low
row ring_swing, met: 1.05251 (at least 0.95) at ss_rc_low
row ring_tail_voltage, met: 0.8620724 V (at least 0.6, at most 0.95) at ss_rc_low; 2 values from 0.86207 to 0.86207
row core_pd_current, met: 0.000117271 uA (at most 0.5) at ss_rc_low
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ss_rc_low/spec
```

### ff_rc_high

```
core_ring ff_rc_high: edge=none, idd_pd=-8.0045e-10, idd_pd_ua=0.00080045, freq_mhz=1164.9, qedge=1.1231e-07..1.2904e-07, lag_deg=89.884, settle_ns=44.72, idd=-0.0023231, idd_ma=2.3231, lomax=2.0152, lomin=-0.020556, swing_frac=1.0282, itail_v=0.79896
core_ring ff_rc_high itail=32.5u: edge=none, idd_pd=-8.0045e-10, idd_pd_ua=0.00080045, freq_mhz=795.11, qedge=1.0426e-07..1.2878e-07, lag_deg=89.875, settle_ns=59.281, idd=-0.0016602, idd_ma=1.6602, lomax=2.0141, lomin=-0.017725, swing_frac=1.0262, itail_v=0.75127..0.75127
core_ring ff_rc_high itail=32.5u vdd=1.62: edge=none, idd_pd=-5.806e-10, idd_pd_ua=0.0005806, freq_mhz=829.51, qedge=1.0542e-07..1.2893e-07, lag_deg=89.888, settle_ns=68.68, idd=-0.0012837, idd_ma=1.2837, lomax=1.6583, lomin=-0.022762, swing_frac=1.0377, itail_v=0.75126
core_ring ff_rc_high itail=96u: edge=none, idd_pd=-8.0045e-10, idd_pd_ua=0.00080045, freq_mhz=1684.2, qedge=1.1783e-07..1.2941e-07, lag_deg=89.898, settle_ns=30.156, idd=-0.0032381, idd_ma=3.2381, lomax=2.0085, lomin=-0.0046044, swing_frac=1.0167, itail_v=0.88079..0.88079
core_ring ff_rc_high itail=96u vdd=1.98: edge=none, idd_pd=-8.0045e-10, idd_pd_ua=0.00080045, freq_mhz=1684.2, qedge=1.1783e-07..1.2941e-07, lag_deg=89.898, settle_ns=30.156, idd=-0.0032381, idd_ma=3.2381, lomax=2.0085, lomin=-0.0046044, swing_frac=1.0167, itail_v=0.88079..0.88079
row ring_centre, missed: 1164.89 MHz (at least 970, at most 1030) at ff_rc_high
row ring_code0, met: 795.108 MHz (at most 800) at ff_rc_high itail=32.5u
row ring_code0_low_supply, met: 829.514 MHz (at most 950) at ff_rc_high itail=32.5u vdd=1.62
row ring_code127, met: 1684.21 MHz (at least 1100) at ff_rc_high itail=96u
row ring_code127_high_supply, met: 1684.21 MHz (at least 1100) at ff_rc_high itail=96u vdd=1.98
row ring_lag, met: 89.8836 deg (at least 89.5, at most 90.5) at ff_rc_high
row ring_current, missed: 2.32308 mA (at most 1.4) at ff_rc_high
row ring_settle, met: 44.7199 ns (at most 50) at ff_rc_high
row ring_swing, met: 1.02816 (at least 0.95) at ff_rc_high
row ring_tail_voltage, met: 0.798961 V (at least 0.6, at most 0.95) at ff_rc_high
row core_pd_current, met: 0.000800453 uA (at most 0.5) at ff_rc_high
Not a sign-off. Configured netlists; runs in build/crossings/core_ring/ff_rc_high/spec
```

## core start-up guard (`startup_cm`)

### ss_1v62_70c

```
startup_cm ss_cold code=0 level=0 temp=70.0: swing_frac=0.8341, lo_mhz=686.67, lag_deg=89.888, filter_frac=0.0011236, fire_ns=13.643, hold_ns=12.926, fire_skew_ps=-75.29, release_skew_ps=-42.248, hold_skew_ps=75.29
startup_cm ss_cold code=0 level=1 temp=70.0: swing_frac=0.83371, lo_mhz=686.67, lag_deg=89.888, filter_frac=0.001126, fire_ns=13.354, hold_ns=13.302, fire_skew_ps=-77.819, release_skew_ps=-42.196, hold_skew_ps=77.819
startup_cm ss_cold code=127 level=0 temp=70.0: swing_frac=0.71337, lo_mhz=1116.9, lag_deg=89.906, filter_frac=0.0008524, fire_ns=13.642, hold_ns=13.169, fire_skew_ps=-75.679, release_skew_ps=-51.693, hold_skew_ps=75.679
startup_cm ss_cold code=127 level=1 temp=70.0: swing_frac=0.71273, lo_mhz=1116.9, lag_deg=89.906, filter_frac=0.00086937, fire_ns=13.352, hold_ns=14.026, fire_skew_ps=-78.452, release_skew_ps=-51.817, hold_skew_ps=78.452
row startup_stuck, met on the schematic: 89.8881 deg (at least 45, at most 135) at ss_cold code=0 level=0 temp=70.0; 4 values from 89.888 to 89.906
row startup_stuck_swing, met on the schematic: 0.712734 (at least 0.5) at ss_cold code=127 level=1 temp=70.0; 4 values from 0.71273 to 0.8341
row guard_hold, met on the schematic: 12.9262 ns (at least 1) at ss_cold code=0 level=0 temp=70.0; 4 values from 12.926 to 14.026
row guard_quiet, met on the schematic: 0.001126 (at most 0.3) at ss_cold code=0 level=1 temp=70.0; 4 values from 0.0008524 to 0.001126
row guard_skew, met on the schematic: 78.4518 ps (at most 85) at ss_cold code=127 level=1 temp=70.0; 4 values from 75.29 to 78.452
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ss_1v62_70c/spec
```

### ss_1v98_0c

```
startup_cm ss_cold code=0 level=0 vdd=1.98: swing_frac=0.87177, lo_mhz=699.87, lag_deg=89.877, filter_frac=0.00091815, fire_ns=8.1394, hold_ns=7.7978, fire_skew_ps=-64.585, release_skew_ps=-30.101, hold_skew_ps=64.585
startup_cm ss_cold code=0 level=1 vdd=1.98: swing_frac=0.87177, lo_mhz=699.86, lag_deg=89.877, filter_frac=0.00092026, fire_ns=7.9672, hold_ns=8.0387, fire_skew_ps=-66.683, release_skew_ps=-30.21, hold_skew_ps=66.683
startup_cm ss_cold code=127 level=0 vdd=1.98: swing_frac=0.74218, lo_mhz=1440.8, lag_deg=89.898, filter_frac=0.00063959, fire_ns=8.1393, hold_ns=7.8665, fire_skew_ps=-64.802, release_skew_ps=-33.577, hold_skew_ps=64.802
startup_cm ss_cold code=127 level=1 vdd=1.98: swing_frac=0.74245, lo_mhz=1440.8, lag_deg=89.899, filter_frac=0.00064073, fire_ns=7.9667, hold_ns=8.1095, fire_skew_ps=-67.195, release_skew_ps=-33.442, hold_skew_ps=67.195
row startup_stuck, met on the schematic: 89.8767 deg (at least 45, at most 135) at ss_cold code=0 level=0 vdd=1.98; 4 values from 89.877 to 89.899
row startup_stuck_swing, met on the schematic: 0.742182 (at least 0.5) at ss_cold code=127 level=0 vdd=1.98; 4 values from 0.74218 to 0.87177
row guard_hold, met on the schematic: 7.79783 ns (at least 1) at ss_cold code=0 level=0 vdd=1.98; 4 values from 7.7978 to 8.1095
row guard_quiet, met on the schematic: 0.00092026 (at most 0.3) at ss_cold code=0 level=1 vdd=1.98; 4 values from 0.00063959 to 0.00092026
row guard_skew, met on the schematic: 67.195 ps (at most 85) at ss_cold code=127 level=1 vdd=1.98; 4 values from 64.585 to 67.195
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ss_1v98_0c/spec
```

### ss_1v98_70c

```
startup_cm ss_cold code=0 level=0 temp=70.0 vdd=1.98: swing_frac=0.85791, lo_mhz=723.36, lag_deg=89.876, filter_frac=0.00098265, fire_ns=8.2545, hold_ns=8.983, fire_skew_ps=-73.668, release_skew_ps=-21.388, hold_skew_ps=73.668
startup_cm ss_cold code=0 level=1 temp=70.0 vdd=1.98: swing_frac=0.85799, lo_mhz=723.36, lag_deg=89.877, filter_frac=0.0009861, fire_ns=8.102, hold_ns=9.3033, fire_skew_ps=-75.136, release_skew_ps=-21.509, hold_skew_ps=75.136
startup_cm ss_cold code=127 level=0 temp=70.0 vdd=1.98: swing_frac=0.72701, lo_mhz=1404.7, lag_deg=89.9, filter_frac=0.00071233, fire_ns=8.2529, hold_ns=9.0421, fire_skew_ps=-74.028, release_skew_ps=-24.947, hold_skew_ps=74.028
startup_cm ss_cold code=127 level=1 temp=70.0 vdd=1.98: swing_frac=0.72745, lo_mhz=1404.7, lag_deg=89.901, filter_frac=0.00071386, fire_ns=8.0982, hold_ns=9.4174, fire_skew_ps=-76.147, release_skew_ps=-24.951, hold_skew_ps=76.147
row startup_stuck, met on the schematic: 89.8763 deg (at least 45, at most 135) at ss_cold code=0 level=0 temp=70.0 vdd=1.98; 4 values from 89.876 to 89.901
row startup_stuck_swing, met on the schematic: 0.727006 (at least 0.5) at ss_cold code=127 level=0 temp=70.0 vdd=1.98; 4 values from 0.72701 to 0.85799
row guard_hold, met on the schematic: 8.98301 ns (at least 1) at ss_cold code=0 level=0 temp=70.0 vdd=1.98; 4 values from 8.983 to 9.4174
row guard_quiet, met on the schematic: 0.000986101 (at most 0.3) at ss_cold code=0 level=1 temp=70.0 vdd=1.98; 4 values from 0.00071233 to 0.0009861
row guard_skew, met on the schematic: 76.1466 ps (at most 85) at ss_cold code=127 level=1 temp=70.0 vdd=1.98; 4 values from 73.668 to 76.147
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ss_1v98_70c/spec
```

### ff_1v62_70c

```
startup_cm ff_hot code=0 level=0 vdd=1.62: swing_frac=0.83299, lo_mhz=798.74, lag_deg=89.881, filter_frac=0.0011272, fire_ns=10.429, hold_ns=8.2326, fire_skew_ps=-54.525, release_skew_ps=46.69, hold_skew_ps=54.525
startup_cm ff_hot code=0 level=1 vdd=1.62: swing_frac=0.83301, lo_mhz=798.74, lag_deg=89.882, filter_frac=0.0011297, fire_ns=10.204, hold_ns=8.555, fire_skew_ps=-57.957, release_skew_ps=46.901, hold_skew_ps=57.957
startup_cm ff_hot code=127 level=0 vdd=1.62: swing_frac=0.6838, lo_mhz=1425.7, lag_deg=89.904, filter_frac=0.00097142, fire_ns=10.428, hold_ns=8.3464, fire_skew_ps=-54.961, release_skew_ps=41.054, hold_skew_ps=54.961
startup_cm ff_hot code=127 level=1 vdd=1.62: swing_frac=0.68414, lo_mhz=1425.8, lag_deg=89.904, filter_frac=0.00097337, fire_ns=10.203, hold_ns=8.7369, fire_skew_ps=-58.752, release_skew_ps=41.138, hold_skew_ps=58.752
row startup_stuck, met on the schematic: 89.8813 deg (at least 45, at most 135) at ff_hot code=0 level=0 vdd=1.62; 4 values from 89.881 to 89.904
row startup_stuck_swing, met on the schematic: 0.683799 (at least 0.5) at ff_hot code=127 level=0 vdd=1.62; 4 values from 0.6838 to 0.83301
row guard_hold, met on the schematic: 8.23264 ns (at least 1) at ff_hot code=0 level=0 vdd=1.62; 4 values from 8.2326 to 8.7369
row guard_quiet, met on the schematic: 0.00112968 (at most 0.3) at ff_hot code=0 level=1 vdd=1.62; 4 values from 0.00097142 to 0.0011297
row guard_skew, met on the schematic: 58.7519 ps (at most 85) at ff_hot code=127 level=1 vdd=1.62; 4 values from 54.525 to 58.752
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ff_1v62_70c/spec
```

### ff_1v62_0c

```
startup_cm ff_hot code=0 level=0 temp=0.0 vdd=1.62: swing_frac=0.84862, lo_mhz=760.05, lag_deg=89.88, filter_frac=0.00097685, fire_ns=11.404, hold_ns=7.3759, fire_skew_ps=-33.815, release_skew_ps=35.4, hold_skew_ps=35.4
startup_cm ff_hot code=0 level=1 temp=0.0 vdd=1.62: swing_frac=0.8486, lo_mhz=760.04, lag_deg=89.881, filter_frac=0.00097233, fire_ns=11.124, hold_ns=7.6076, fire_skew_ps=-38.328, release_skew_ps=35.582, hold_skew_ps=38.328
startup_cm ff_hot code=127 level=0 temp=0.0 vdd=1.62: swing_frac=0.70096, lo_mhz=1439.7, lag_deg=89.9, filter_frac=0.00070786, fire_ns=11.404, hold_ns=7.5477, fire_skew_ps=-34.157, release_skew_ps=27.389, hold_skew_ps=34.157
startup_cm ff_hot code=127 level=1 temp=0.0 vdd=1.62: swing_frac=0.70107, lo_mhz=1439.7, lag_deg=89.9, filter_frac=0.00070861, fire_ns=11.123, hold_ns=7.7295, fire_skew_ps=-38.767, release_skew_ps=27.392, hold_skew_ps=38.767
row startup_stuck, met on the schematic: 89.8805 deg (at least 45, at most 135) at ff_hot code=0 level=0 temp=0.0 vdd=1.62; 4 values from 89.88 to 89.9
row startup_stuck_swing, met on the schematic: 0.70096 (at least 0.5) at ff_hot code=127 level=0 temp=0.0 vdd=1.62; 4 values from 0.70096 to 0.84862
row guard_hold, met on the schematic: 7.37586 ns (at least 1) at ff_hot code=0 level=0 temp=0.0 vdd=1.62; 4 values from 7.3759 to 7.7295
row guard_quiet, met on the schematic: 0.000976853 (at most 0.3) at ff_hot code=0 level=0 temp=0.0 vdd=1.62; 4 values from 0.00070786 to 0.00097685
row guard_skew, met on the schematic: 38.7671 ps (at most 85) at ff_hot code=127 level=1 temp=0.0 vdd=1.62; 4 values from 34.157 to 38.767
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ff_1v62_0c/spec
```

### ff_1v98_0c

```
startup_cm ff_hot code=0 level=0 temp=0.0: swing_frac=0.87058, lo_mhz=763.95, lag_deg=89.868, filter_frac=0.0051666, fire_ns=6.4359, hold_ns=5.1727, fire_skew_ps=-60.588, release_skew_ps=21.288, hold_skew_ps=60.588
startup_cm ff_hot code=0 level=1 temp=0.0: swing_frac=0.87054, lo_mhz=763.95, lag_deg=89.868, filter_frac=0.0051676, fire_ns=6.2966, hold_ns=5.3982, fire_skew_ps=-64.687, release_skew_ps=21.469, hold_skew_ps=64.687
startup_cm ff_hot code=127 level=0 temp=0.0: swing_frac=0.72727, lo_mhz=1697.5, lag_deg=89.896, filter_frac=0.00084749, fire_ns=6.4363, hold_ns=5.2165, fire_skew_ps=-61, release_skew_ps=18.431, hold_skew_ps=61
startup_cm ff_hot code=127 level=1 temp=0.0: swing_frac=0.72801, lo_mhz=1697.5, lag_deg=89.895, filter_frac=0.00085065, fire_ns=6.2964, hold_ns=5.4387, fire_skew_ps=-65.165, release_skew_ps=18.458, hold_skew_ps=65.165
row startup_stuck, met on the schematic: 89.868 deg (at least 45, at most 135) at ff_hot code=0 level=0 temp=0.0; 4 values from 89.868 to 89.896
row startup_stuck_swing, met on the schematic: 0.727273 (at least 0.5) at ff_hot code=127 level=0 temp=0.0; 4 values from 0.72727 to 0.87058
row guard_hold, met on the schematic: 5.17273 ns (at least 1) at ff_hot code=0 level=0 temp=0.0; 4 values from 5.1727 to 5.4387
row guard_quiet, met on the schematic: 0.00516758 (at most 0.3) at ff_hot code=0 level=1 temp=0.0; 4 values from 0.00084749 to 0.0051676
row guard_skew, met on the schematic: 65.1655 ps (at most 85) at ff_hot code=127 level=1 temp=0.0; 4 values from 60.588 to 65.165
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ff_1v98_0c/spec
```

### ss_rc_low

```
startup_cm ss_rc_low code=0 level=0: swing_frac=0.84538, lo_mhz=648.49, lag_deg=89.886, filter_frac=0.0010682, fire_ns=14.929, hold_ns=11.889, fire_skew_ps=-20.888, release_skew_ps=-69.324, hold_skew_ps=69.324
startup_cm ss_rc_low code=0 level=1: swing_frac=0.84534, lo_mhz=648.48, lag_deg=89.886, filter_frac=0.0010696, fire_ns=14.574, hold_ns=12.145, fire_skew_ps=-23.269, release_skew_ps=-69.323, hold_skew_ps=69.323
startup_cm ss_rc_low code=127 level=0: swing_frac=0.71904, lo_mhz=1122.8, lag_deg=89.903, filter_frac=0.0007443, fire_ns=14.928, hold_ns=12.767, fire_skew_ps=-21.267, release_skew_ps=-80.494, hold_skew_ps=80.494
startup_cm ss_rc_low code=127 level=1: swing_frac=0.71869, lo_mhz=1122.8, lag_deg=89.903, filter_frac=0.000746, fire_ns=14.572, hold_ns=12.566, fire_skew_ps=-23.767, release_skew_ps=-80.543, hold_skew_ps=80.543
row startup_stuck, met on the schematic: 89.886 deg (at least 45, at most 135) at ss_rc_low code=0 level=1; 4 values from 89.886 to 89.903
row startup_stuck_swing, met on the schematic: 0.718694 (at least 0.5) at ss_rc_low code=127 level=1; 4 values from 0.71869 to 0.84538
row guard_hold, met on the schematic: 11.889 ns (at least 1) at ss_rc_low code=0 level=0; 4 values from 11.889 to 12.767
row guard_quiet, met on the schematic: 0.00106964 (at most 0.3) at ss_rc_low code=0 level=1; 4 values from 0.0007443 to 0.0010696
row guard_skew, met on the schematic: 80.5426 ps (at most 85) at ss_rc_low code=127 level=1; 4 values from 69.323 to 80.543
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ss_rc_low/spec
```

### ff_rc_high

```
startup_cm ff_rc_high code=0 level=0: swing_frac=0.8594, lo_mhz=771.07, lag_deg=89.871, filter_frac=0.017514, fire_ns=6.4493, hold_ns=6.0221, fire_skew_ps=-64.067, release_skew_ps=27.684, hold_skew_ps=64.067
startup_cm ff_rc_high code=0 level=1: swing_frac=0.85737, lo_mhz=771.07, lag_deg=89.871, filter_frac=0.017514, fire_ns=6.3296, hold_ns=6.3193, fire_skew_ps=-66.63, release_skew_ps=27.583, hold_skew_ps=66.63
startup_cm ff_rc_high code=127 level=0: swing_frac=0.70457, lo_mhz=1669.8, lag_deg=89.902, filter_frac=0.0081486, fire_ns=6.4484, hold_ns=6.064, fire_skew_ps=-64.607, release_skew_ps=24.787, hold_skew_ps=64.607
startup_cm ff_rc_high code=127 level=1: swing_frac=0.70604, lo_mhz=1669.8, lag_deg=89.894, filter_frac=0.00815, fire_ns=6.327, hold_ns=6.377, fire_skew_ps=-67.382, release_skew_ps=24.651, hold_skew_ps=67.382
row startup_stuck, met on the schematic: 89.8707 deg (at least 45, at most 135) at ff_rc_high code=0 level=0; 4 values from 89.871 to 89.902
row startup_stuck_swing, met on the schematic: 0.704574 (at least 0.5) at ff_rc_high code=127 level=0; 4 values from 0.70457 to 0.8594
row guard_hold, met on the schematic: 6.02205 ns (at least 1) at ff_rc_high code=0 level=0; 4 values from 6.0221 to 6.377
row guard_quiet, met on the schematic: 0.0175143 (at most 0.3) at ff_rc_high code=0 level=0; 4 values from 0.0081486 to 0.017514
row guard_skew, met on the schematic: 67.3823 ps (at most 85) at ff_rc_high code=127 level=1; 4 values from 64.067 to 67.382
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, whelo_bias, whelo_dac, whelo_div16, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/startup_cm/ff_rc_high/spec
```

## divider (`div16`)

### ss_1v62_70c

```
div16 ss_cold temp=70.0: search_edge=none, pd_current=-1.2317e-10, pd_ua=0.00012317, t_pd=2.0021e-07, edge1=2.0169e-07, first_edge_ns=1.4832, edge=2.1768e-07..2.9768e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-4.6624e-05, idd_ua_1g=46.624, t_source=2.818e-07..2.8255e-07, t_pin=2.819e-07..2.8266e-07, load_skew_fs=1.0588e-07, rise_start=2.8237e-07, rise_end=2.8244e-07, fall_start=2.8188e-07, fall_end=2.8194e-07, ck_edge_ps=60.35, ck_charge=3.7875e-06, ck_cin_ff=1.169, fmax_ghz=2.75
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ss_cold temp=70.0
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ss_cold temp=70.0
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ss_cold temp=70.0
row div16_pd_current, met on the schematic: 0.000123167 uA (at most 0.2) at ss_cold temp=70.0
row div16_active_current, met on the schematic: 46.624 uA (at most 120) at ss_cold temp=70.0
row div16_dummy_load, met on the schematic: 1.05879e-07 fs (at most 300) at ss_cold temp=70.0
row range_tt, met on the schematic: 2.75 GHz (at least 2.2) at ss_cold temp=70.0
row range_ss_cold, met on the schematic: 2.75 GHz (at least 1.8) at ss_cold temp=70.0
row range_ff_hot, met on the schematic: 2.75 GHz (at least 2.6) at ss_cold temp=70.0
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ss_1v62_70c/spec
```

### ss_1v98_0c

```
div16 ss_cold vdd=1.98: pd_current=-9.539e-11, pd_ua=9.539e-05, t_pd=2.0017e-07, edge1=2.0128e-07, first_edge_ns=1.1114, edge=2.1728e-07..2.9728e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-5.6605e-05, idd_ua_1g=56.605, t_source=2.813e-07..2.8205e-07, t_pin=2.8137e-07..2.8214e-07, load_skew_fs=5.294e-08, rise_start=2.8136e-07, rise_end=2.814e-07, fall_start=2.8187e-07, fall_end=2.8191e-07, ck_edge_ps=44.5, ck_charge=5.3498e-06, ck_cin_ff=1.351, search_edge=9.0427e-09..7.2778e-08, fmax_ghz=3.775
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ss_cold vdd=1.98
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ss_cold vdd=1.98
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ss_cold vdd=1.98
row div16_pd_current, met on the schematic: 9.53904e-05 uA (at most 0.2) at ss_cold vdd=1.98
row div16_active_current, met on the schematic: 56.6053 uA (at most 120) at ss_cold vdd=1.98
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ss_cold vdd=1.98
row range_tt, met on the schematic: 3.775 GHz (at least 2.2) at ss_cold vdd=1.98
row range_ss_cold, met on the schematic: 3.775 GHz (at least 1.8) at ss_cold vdd=1.98
row range_ff_hot, met on the schematic: 3.775 GHz (at least 2.6) at ss_cold vdd=1.98
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ss_1v98_0c/spec
```

### ss_1v98_70c

```
div16 ss_cold temp=70.0 vdd=1.98: search_edge=none, pd_current=-1.9622e-10, pd_ua=0.00019622, t_pd=2.0016e-07, edge1=2.0129e-07, first_edge_ns=1.1235, edge=2.1728e-07..2.9728e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-5.7878e-05, idd_ua_1g=57.879, t_source=2.8155e-07..2.823e-07, t_pin=2.8163e-07..2.8239e-07, load_skew_fs=5.294e-08, rise_start=2.8136e-07, rise_end=2.814e-07, fall_start=2.8186e-07, fall_end=2.8191e-07, ck_edge_ps=47.65, ck_charge=5.0727e-06, ck_cin_ff=1.281, fmax_ghz=4.4
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ss_cold temp=70.0 vdd=1.98
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ss_cold temp=70.0 vdd=1.98
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ss_cold temp=70.0 vdd=1.98
row div16_pd_current, met on the schematic: 0.00019622 uA (at most 0.2) at ss_cold temp=70.0 vdd=1.98
row div16_active_current, met on the schematic: 57.8785 uA (at most 120) at ss_cold temp=70.0 vdd=1.98
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ss_cold temp=70.0 vdd=1.98
row range_tt, met on the schematic: 4.4 GHz (at least 2.2) at ss_cold temp=70.0 vdd=1.98
row range_ss_cold, met on the schematic: 4.4 GHz (at least 1.8) at ss_cold temp=70.0 vdd=1.98
row range_ff_hot, met on the schematic: 4.4 GHz (at least 2.6) at ss_cold temp=70.0 vdd=1.98
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ss_1v98_70c/spec
```

### ff_1v62_70c

```
div16 ff_hot vdd=1.62: search_edge=none, pd_current=-5.699e-09, pd_ua=0.005699, t_pd=2.0016e-07, edge1=2.0115e-07, first_edge_ns=0.9904, edge=2.1714e-07..2.9714e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-4.6091e-05, idd_ua_1g=46.09, t_source=2.813e-07..2.8205e-07, t_pin=2.8137e-07..2.8213e-07, load_skew_fs=5.294e-08, rise_start=2.8135e-07, rise_end=2.814e-07, fall_start=2.8186e-07, fall_end=2.819e-07, ck_edge_ps=45.45, ck_charge=4.0467e-06, ck_cin_ff=1.249, fmax_ghz=4.5
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ff_hot vdd=1.62
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ff_hot vdd=1.62
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ff_hot vdd=1.62
row div16_pd_current, met on the schematic: 0.005699 uA (at most 0.2) at ff_hot vdd=1.62
row div16_active_current, met on the schematic: 46.0905 uA (at most 120) at ff_hot vdd=1.62
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ff_hot vdd=1.62
row range_tt, met on the schematic: 4.5 GHz (at least 2.2) at ff_hot vdd=1.62
row range_ss_cold, met on the schematic: 4.5 GHz (at least 1.8) at ff_hot vdd=1.62
row range_ff_hot, met on the schematic: 4.5 GHz (at least 2.6) at ff_hot vdd=1.62
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ff_1v62_70c/spec
```

### ff_1v62_0c

```
div16 ff_hot temp=0.0 vdd=1.62: search_edge=none, pd_current=-1.2496e-10, pd_ua=0.00012496, t_pd=2.0016e-07, edge1=2.0118e-07, first_edge_ns=1.0139, edge=2.1717e-07..2.9717e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-4.4548e-05, idd_ua_1g=44.548, t_source=2.813e-07..2.8205e-07, t_pin=2.8137e-07..2.8213e-07, load_skew_fs=5.294e-08, rise_start=2.8135e-07, rise_end=2.814e-07, fall_start=2.8186e-07, fall_end=2.8191e-07, ck_edge_ps=43.7, ck_charge=3.985e-06, ck_cin_ff=1.2299, fmax_ghz=4.25
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ff_hot temp=0.0 vdd=1.62
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ff_hot temp=0.0 vdd=1.62
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ff_hot temp=0.0 vdd=1.62
row div16_pd_current, met on the schematic: 0.000124962 uA (at most 0.2) at ff_hot temp=0.0 vdd=1.62
row div16_active_current, met on the schematic: 44.5484 uA (at most 120) at ff_hot temp=0.0 vdd=1.62
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ff_hot temp=0.0 vdd=1.62
row range_tt, met on the schematic: 4.25 GHz (at least 2.2) at ff_hot temp=0.0 vdd=1.62
row range_ss_cold, met on the schematic: 4.25 GHz (at least 1.8) at ff_hot temp=0.0 vdd=1.62
row range_ff_hot, met on the schematic: 4.25 GHz (at least 2.6) at ff_hot temp=0.0 vdd=1.62
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ff_1v62_0c/spec
```

### ff_1v98_0c

```
div16 ff_hot temp=0.0: pd_current=-2.2228e-10, pd_ua=0.00022227, t_pd=2.0014e-07, edge1=2.0094e-07, first_edge_ns=0.8065, edge=2.1694e-07..2.9694e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-5.5873e-05, idd_ua_1g=55.873, t_source=2.8105e-07..2.818e-07, t_pin=2.811e-07..2.8186e-07, load_skew_fs=5.294e-08, rise_start=2.8133e-07, rise_end=2.8138e-07, fall_start=2.8185e-07, fall_end=2.8188e-07, ck_edge_ps=39.35, ck_charge=5.3971e-06, ck_cin_ff=1.3629, search_edge=7.0793e-09..7.2438e-08, fmax_ghz=5.8
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ff_hot temp=0.0
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ff_hot temp=0.0
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ff_hot temp=0.0
row div16_pd_current, met on the schematic: 0.000222275 uA (at most 0.2) at ff_hot temp=0.0
row div16_active_current, met on the schematic: 55.873 uA (at most 120) at ff_hot temp=0.0
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ff_hot temp=0.0
row range_tt, met on the schematic: 5.8 GHz (at least 2.2) at ff_hot temp=0.0
row range_ss_cold, met on the schematic: 5.8 GHz (at least 1.8) at ff_hot temp=0.0
row range_ff_hot, met on the schematic: 5.8 GHz (at least 2.6) at ff_hot temp=0.0
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ff_1v98_0c/spec
```

### ss_rc_low

```
div16 ss_rc_low: search_edge=none, pd_current=-4.1961e-11, pd_ua=4.1961e-05, t_pd=2.0022e-07, edge1=2.0176e-07, first_edge_ns=1.5358, edge=2.1775e-07..2.9775e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-4.5494e-05, idd_ua_1g=45.494, t_source=2.818e-07..2.8255e-07, t_pin=2.819e-07..2.8266e-07, load_skew_fs=5.294e-08, rise_start=2.8237e-07, rise_end=2.8244e-07, fall_start=2.8189e-07, fall_end=2.8195e-07, ck_edge_ps=58.85, ck_charge=3.7625e-06, ck_cin_ff=1.1613, fmax_ghz=2.5
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ss_rc_low
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ss_rc_low
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ss_rc_low
row div16_pd_current, met on the schematic: 4.19609e-05 uA (at most 0.2) at ss_rc_low
row div16_active_current, met on the schematic: 45.4944 uA (at most 120) at ss_rc_low
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ss_rc_low
row range_tt, met on the schematic: 2.5 GHz (at least 2.2) at ss_rc_low
row range_ss_cold, met on the schematic: 2.5 GHz (at least 1.8) at ss_rc_low
row range_ff_hot, missed on the schematic: 2.5 GHz (at least 2.6) at ss_rc_low
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ss_rc_low/spec
```

### ff_rc_high

```
div16 ff_rc_high: pd_current=-8.064e-09, pd_ua=0.008064, t_pd=2.0013e-07, edge1=2.0095e-07, first_edge_ns=0.8111, edge=2.1694e-07..2.9694e-07, div_ratio=16, div_ratio_min=16, div_ratio_max=16, idd_avg=-5.7988e-05, idd_ua_1g=57.988, t_source=2.8105e-07..2.818e-07, t_pin=2.811e-07..2.8186e-07, load_skew_fs=5.294e-08, rise_start=2.8133e-07, rise_end=2.8138e-07, fall_start=2.8184e-07, fall_end=2.8188e-07, ck_edge_ps=41.8, ck_charge=5.3539e-06, ck_cin_ff=1.352, search_edge=7.0836e-09..7.2442e-08, fmax_ghz=5.8
row div16_ratio, met on the schematic: 16 (at least 15.99, at most 16.01) at ff_rc_high
row div16_ratio_min, met on the schematic: 16 (at least 15.99) at ff_rc_high
row div16_ratio_max, met on the schematic: 16 (at most 16.01) at ff_rc_high
row div16_pd_current, met on the schematic: 0.00806396 uA (at most 0.2) at ff_rc_high
row div16_active_current, met on the schematic: 57.9882 uA (at most 120) at ff_rc_high
row div16_dummy_load, met on the schematic: 5.29396e-08 fs (at most 300) at ff_rc_high
row range_tt, met on the schematic: 5.8 GHz (at least 2.2) at ff_rc_high
row range_ss_cold, met on the schematic: 5.8 GHz (at least 1.8) at ff_rc_high
row range_ff_hot, met on the schematic: 5.8 GHz (at least 2.6) at ff_rc_high
Not a sign-off. Schematic of whelo_div16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1; runs in build/crossings/div16/ff_rc_high/spec
```

