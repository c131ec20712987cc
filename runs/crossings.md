# Crossing runs of the comparator

The crossings of process, supply and temperature that the three locked corners do not reach are defined as corners in runs/crossings.toml, which includes the sign-off configuration, so every bench and row is the one of CI. They run outside CI, on the extracted cell, with `bash runs/crossings.sh` from the project's root after `make all`. The script runs `signoff sim runs/crossings.toml offset memory xrange release overdrive hold current startup --corner C --at vdd=V --at temp=T --samples 0` for each crossing C, with V and T its own supply and temperature, and prints the table below with runs/crossings_table.py. The figures are from commit 55b19b9. The rows named after a condition of a locked corner (tt_3v6, ff_hot, ss_cold) are left out of the table, since each holds the same figure as its plain row at a crossing.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt_3v0, tt_3v6 | tt | 3.0 V, 3.6 V | 27 C | typical |
| sf_3v0_hot, sf_3v6_hot | sf | 3.0 V, 3.6 V | 125 C | high |
| ff_3v0_hot | ff | 3.0 V | 125 C | low |
| ss_3v0_hot_low | ss | 3.0 V | 125 C | low |
| ss_3v0_cold | ss | 3.0 V | -40 C | high |
| ff_3v6_cold_high | ff | 3.6 V | -40 C | high |
| fs_3v6_cold, fs_3v0_cold | fs | 3.6 V, 3.0 V | -40 C | low |

## Figures

| Row | Limit | tt_3v0 | tt_3v6 | sf_3v0_hot | sf_3v6_hot | ff_3v0_hot | ss_3v0_hot_low | ss_3v0_cold | ff_3v6_cold_high | fs_3v6_cold | fs_3v0_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| comparator_current | at most 8 | 5.71 | 6.39 | 6.02 | 6.78 | 7.84 | 8.04 (missed) | 4.6 | 7.19 | 11.6 (missed) | 6.52 |
| comparator_hold | at most 0.0625 | 0.00435 | 0.00285 | 0.00219 | 0.00365 | 0.018 | 0.00244 | 0.0032 | 0.000756 | 0.0002 | 0.000596 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.0478 | 0.0231 | 0.0158 | 0.0235 | 0.0209 | 0.0157 | 0.0556 | 0.00758 | 0.000283 | 0.00788 |
| comparator_release | at most 0.1 | 0.0258 | 0.0343 | 0.0399 | 0.0389 | 0.0743 | 0.0664 | 0.0105 | 0.0186 | 0.0296 | 0.0198 |
| comparator_residual_corners | at most 0.1 | 0.00346 | 0.00697 | 0.0149 | 0.0145 | 0.0572 | 0.0439 | 0.0133 | 0.00676 | 0.00154 | 0.000719 |
| comparator_spacing | at least 5 | 10.5 | 11.5 | 10.1 | 13.6 | 17.8 | 17.9 | 5.82 | 11.7 | 22.9 | 12.9 |
| comparator_startup | at least 1 | 5.28 | 6.02 | 5.75 | 6.13 | 7.87 | 8.35 | 4.56 | 6.5 | 11.8 | 6.72 |
| comparator_x_range | at least 0 | 0.714 | 0.833 | 0.304 | 0.31 | 0.464 | 0.714 | 0.398 | 0.927 | 0.79 | 0.251 |
| offset_corners | at most 0.25 | 0.0391 | 0.0391 | 0.0391 | 0.0391 | 0.0859 | 0.0703 | 0.0234 | 0.0234 | 0.0391 | 0.0391 |

The full-range bisection of the offset bench finds the flip within 0.086 LSB of the ideal at every crossing, so the comparator decides in the right sense over the whole input range. The auto-zero level of X (xrel of the hold bench) lies between 1.04 V (sf at 3.0 V and 125 C) and 2.09 V (fs at 3.6 V and -40 C), so it is at least 1.04 V from vss and 1.51 V from vdd, and the first trial keeps X at least 0.25 V inside the rails (comparator_x_range, fs at 3.0 V and -40 C). The overdrive and spacing rows, which missed at seven of the ten crossings in the runs of commit d6242dd, are met at all ten.

## Mismatch at the worst crossings

Without mismatch the comparator-only residual is largest at ff with 3.0 V and 125 C (0.057 LSB, the condition of the row comparator_residual_ff_hot) and, among the crossings that no locked corner reaches, at ss with 3.0 V, 125 C and low passives (0.044 LSB). The offset bench ran at both with 20 mismatch samples: `signoff sim runs/crossings.toml offset --corner ff_3v0_hot --at vdd=3.0 --at temp=125 --samples 20` and the same with `--corner ss_3v0_hot_low`, at commit 55b19b9. At ss_3v0_hot_low the worst offset is 0.180 LSB (sample 16, at most 0.25 LSB) and the worst comparator-only residual 0.094 LSB (sample 2, at most 0.1 LSB). At ff_3v0_hot the worst offset is 0.180 LSB (sample 16), but the comparator-only residual reaches 0.110 LSB in sample 8, one of the 20 samples above its limit of 0.1 LSB; in the sign-off run the worst of 20 samples at tt is 0.069 LSB. This miss is listed as miss:crossing_residual_mismatch.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| comparator_current | 11.6 uA at fs, 3.6 V and -40 C, and 8.04 uA at ss, 3.0 V and 125 C with low passives | miss:crossing_current |
| comparator_residual, 20 samples | 0.110 LSB in one of 20 samples at ff, 3.0 V and 125 C | miss:crossing_residual_mismatch |

The supply current that misses is not a transient of the conversion: the start-up bench, which holds the comparator in auto-zero, draws 11.8 uA at fs with 3.6 V and -40 C. The operating point of the schematic in auto-zero, from `signoff sim runs/crossings.toml op --corner fs_3v6_cold,ss_3v0_hot_low,tt --schematic --samples 0` at commit 55b19b9, shows why: the beta-multiplier sets 0.52 uA at fs with 3.6 V and -40 C and 0.44 uA at ss with 3.0 V and 125 C against 0.29 uA at tt, the first load line carries 0.69 uA, 0.46 uA and 0.31 uA, and stage 1 draws 2.93 uA, 2.13 uA and 1.18 uA. Every mirror scales with the bias, so a bias that holds its current over process and temperature would be the mend; none was tried.
