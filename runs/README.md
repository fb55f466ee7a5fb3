# Recorded runs

| File | Written by | Run |
|---|---|---|
| `signoff_table.md` | `signoff run signoff/whelo.toml`, its `spec/table.md` | `.ci/run` of commit ac384f8 in a clean clone |
| `dco_codes_tt.csv`, `dco_codes_ss_cold.csv`, `dco_codes_ff_hot.csv` | `bench/post/dco.tcl`, frequency of every code in MHz | the same run, bench `dco` |
| `design_benches.txt` | `make design-benches` | the working tree of commit ac384f8, before its post scripts shared their argument check |
