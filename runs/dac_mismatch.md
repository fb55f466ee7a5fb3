# DAC carries under mismatch

Bias and DAC on the schematic, loaded by the core's own ITAIL diode and head line (`dac_dc`). Each carry is the
ITAIL step across it in LSB, where the LSB is that sample's own (I127 - I0) / 127. Sigma is the sample standard
deviation, as in signoff's `3sigma` statistic.

## Strong-inversion bias of commit a9bea37

Made by:

    signoff sim signoff/whelo.toml dac_dc --corner tt --samples 20 -j 1 --out build/new_dac_tt
    signoff sim signoff/whelo.toml dac_dc --corner ss_cold -j 1 --out build/new_dac_ss_cold
    signoff sim signoff/whelo.toml dac_dc --corner ff_hot -j 1 --out build/new_dac_ff_hot
    signoff sim signoff/whelo.toml dac_dc --corner tt --samples 40 --seed 5000 -j 1 --out build/new_dac_mc40
    tclsh bench/post/dac_mismatch.tcl build/new_dac_tt build/new_dac_ss_cold build/new_dac_ff_hot
    tclsh bench/post/dac_mismatch.tcl build/new_dac_mc40

The sign-off draw (seeds 1 to 20) at each corner:

| Corner | Carry | Samples | Seeds | Mean (LSB) | Sigma (LSB) | Min (LSB) | Max (LSB) | Mean + 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 to 16 | 20 | 1 to 20 | 1.029 | 0.049 | 0.950 | 1.153 | 1.177 |
| tt | 31 to 32 | 20 | 1 to 20 | 0.972 | 0.066 | 0.851 | 1.103 | 1.170 |
| tt | 63 to 64 | 20 | 1 to 20 | 0.996 | 0.093 | 0.815 | 1.163 | 1.275 |
| ss_cold | 15 to 16 | 20 | 1 to 20 | 1.057 | 0.051 | 0.975 | 1.187 | 1.211 |
| ss_cold | 31 to 32 | 20 | 1 to 20 | 1.005 | 0.069 | 0.879 | 1.142 | 1.212 |
| ss_cold | 63 to 64 | 20 | 1 to 20 | 1.039 | 0.097 | 0.851 | 1.214 | 1.331 |
| ff_hot | 15 to 16 | 20 | 1 to 20 | 1.004 | 0.046 | 0.930 | 1.120 | 1.143 |
| ff_hot | 31 to 32 | 20 | 1 to 20 | 0.942 | 0.062 | 0.828 | 1.065 | 1.129 |
| ff_hot | 63 to 64 | 20 | 1 to 20 | 0.958 | 0.087 | 0.787 | 1.115 | 1.219 |

| Corner | Code | Samples | Seeds | ITAIL mean (uA) | Sigma (uA) | Sigma/mean (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 20 | 1 to 20 | 32.158 | 0.606 | 1.89 |
| tt | 127 | 20 | 1 to 20 | 95.389 | 1.770 | 1.86 |
| ss_cold | 0 | 20 | 1 to 20 | 31.375 | 0.604 | 1.92 |
| ss_cold | 127 | 20 | 1 to 20 | 93.522 | 1.782 | 1.91 |
| ff_hot | 0 | 20 | 1 to 20 | 32.689 | 0.583 | 1.78 |
| ff_hot | 127 | 20 | 1 to 20 | 96.314 | 1.679 | 1.74 |

40 samples of another draw at tt:

| Corner | Carry | Samples | Seeds | Mean (LSB) | Sigma (LSB) | Min (LSB) | Max (LSB) | Mean + 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 to 16 | 40 | 50000001 to 50000040 | 0.995 | 0.037 | 0.914 | 1.091 | 1.106 |
| tt | 31 to 32 | 40 | 50000001 to 50000040 | 1.011 | 0.083 | 0.826 | 1.195 | 1.259 |
| tt | 63 to 64 | 40 | 50000001 to 50000040 | 1.007 | 0.122 | 0.799 | 1.325 | 1.373 |

| Corner | Code | Samples | Seeds | ITAIL mean (uA) | Sigma (uA) | Sigma/mean (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 40 | 50000001 to 50000040 | 32.073 | 0.639 | 1.99 |
| tt | 127 | 40 | 50000001 to 50000040 | 95.168 | 1.859 | 1.95 |

The same 40 samples of the bias of commit df80a58, for comparison:

| Corner | Code | Samples | Seeds | ITAIL mean (uA) | Sigma (uA) | Sigma/mean (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 40 | 50000001 to 50000040 | 32.680 | 1.342 | 4.11 |
| tt | 127 | 40 | 50000001 to 50000040 | 96.929 | 4.008 | 4.14 |

The sections below were made with the weak-inversion nbias mirror of commit 2f1fe62, which commit df80a58
still had, and are kept as a record. Their ITAIL figures no longer hold, and the 300-sample run was not
repeated with the new bias.

## Weak-inversion bias of commit 2f1fe62

### 300 samples at tt, another draw

Made by:

    signoff sim signoff/whelo.toml dac_dc --corner tt --samples 300 --seed 5000 -j 8 --out build/mc300
    tclsh bench/post/dac_mismatch.tcl build/mc300

| Corner | Carry | Samples | Seeds | Mean (LSB) | Sigma (LSB) | Min (LSB) | Max (LSB) | Mean + 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 to 16 | 300 | 50000001 to 50000300 | 0.998 | 0.050 | 0.857 | 1.132 | 1.149 |
| tt | 31 to 32 | 300 | 50000001 to 50000300 | 1.000 | 0.070 | 0.774 | 1.193 | 1.209 |
| tt | 63 to 64 | 300 | 50000001 to 50000300 | 1.007 | 0.104 | 0.745 | 1.242 | 1.321 |

Over the same 300 samples ITAIL has a sigma of 1.18 uA at code 0 (3.6% of its 32.6 uA) and 3.51 uA at code 127.

### 20 samples at each corner, the sign-off draw

Made by:

    signoff sim signoff/whelo.toml dac_dc --corner tt,ss_cold,ff_hot -j 8 --out build/mcfinal
    tclsh bench/post/dac_mismatch.tcl build/mcfinal

| Corner | Carry | Samples | Seeds | Mean (LSB) | Sigma (LSB) | Min (LSB) | Max (LSB) | Mean + 3 sigma (LSB) |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 15 to 16 | 20 | 1 to 20 | 0.980 | 0.039 | 0.919 | 1.063 | 1.095 |
| ff_hot | 31 to 32 | 20 | 1 to 20 | 0.971 | 0.069 | 0.799 | 1.088 | 1.178 |
| ff_hot | 63 to 64 | 20 | 1 to 20 | 0.971 | 0.113 | 0.716 | 1.177 | 1.311 |
| ss_cold | 15 to 16 | 20 | 1 to 20 | 1.030 | 0.043 | 0.961 | 1.121 | 1.158 |
| ss_cold | 31 to 32 | 20 | 1 to 20 | 1.037 | 0.077 | 0.846 | 1.167 | 1.267 |
| ss_cold | 63 to 64 | 20 | 1 to 20 | 1.053 | 0.126 | 0.771 | 1.283 | 1.431 |
| tt | 15 to 16 | 20 | 1 to 20 | 1.003 | 0.041 | 0.938 | 1.091 | 1.127 |
| tt | 31 to 32 | 20 | 1 to 20 | 1.002 | 0.073 | 0.819 | 1.127 | 1.223 |
| tt | 63 to 64 | 20 | 1 to 20 | 1.010 | 0.121 | 0.739 | 1.230 | 1.372 |

The rows `dac_carry15`, `dac_carry31` and `dac_carry63` (every sample positive) and `dac_carry15_3sigma` to
`dac_carry63_3sigma` (mean plus and minus 3 sigma within 0 to 1.5 LSB) judge the 20 tt samples. The same
draw at ss_cold and ff_hot is run here only, because sampled rows run at the typical corner.
