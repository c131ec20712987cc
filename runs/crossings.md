# Crossing runs of the comparator

The crossings of process, supply and temperature that the three locked corners do not reach are defined as corners in runs/crossings.toml, which includes the sign-off configuration, so every bench and row is the one of CI. They run outside CI, on the extracted cell, with `bash runs/crossings.sh` from the project's root after `make all`. The script runs `signoff sim runs/crossings.toml offset memory xrange release overdrive hold current startup --corner C --at vdd=V --at temp=T --samples 0` for each crossing C, with V and T its own supply and temperature, and prints the table below with runs/crossings_table.py. The figures are from commit 18f9812, whose benches run at 125 kS/s, a bit cycle of 727 ns (the comparator document, section Phases); the runs of commit cdfd188 used a bit cycle of 800 ns. The rows named after a condition of a locked corner (tt_3v6, ff_hot, ss_cold) are left out of the table, since each holds the same figure as its plain row at a crossing.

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
| comparator_current | at most 8 | 5.7 | 7.73 | 6.03 | 6.8 | 7.84 | 8.03 (missed) | 3.76 | 4.75 | 5.7 | 4.85 |
| comparator_hold | at most 0.0625 | 0.00396 | 0.00701 | 0.000182 | 0.00127 | 0.0149 | 0.00094 | 0.00389 | 0.00334 | 0.00837 | 0.00475 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.0718 (missed) | 0.0793 (missed) | 0.0316 | 0.0314 | 0.0221 | 0.0236 | 0.222 (missed) | 0.182 (missed) | 0.112 (missed) | 0.121 (missed) |
| comparator_release | at most 0.1 | 0.0279 | 0.0345 | 0.0435 | 0.0508 | 0.0755 | 0.0672 | 0.0276 | 0.044 | 0.0265 | 0.0193 |
| comparator_residual_corners | at most 0.1 | 0.000803 | 0.00136 | 0.0178 | 0.0324 | 0.057 | 0.0435 | 0.0132 | 0.0025 | 0.00676 | 0.0084 |
| comparator_spacing | at least 5 | 6.56 | 10.4 | 11 | 10.6 | 16 | 15.9 | 6.07 | 6.78 | 8.91 | 8.76 |
| comparator_startup | at least 1 | 5.28 | 5.67 | 5.75 | 6.13 | 7.87 | 8.35 | 3.63 | 3.84 | 5.31 | 4.87 |
| comparator_x_range | at least 0 | 0.711 | 0.827 | 0.311 | 0.316 | 0.465 | 0.715 | 0.413 | 0.877 | 0.881 | 0.287 |
| offset_corners | at most 0.25 | 0.0391 | 0.0391 | 0.0391 | 0.0547 | 0.0859 | 0.0703 | 0.0234 | 0.0391 | 0.0391 | 0.0391 |

The full-range bisection of the offset bench finds the flip within 0.086 LSB of the ideal at every crossing, so the comparator decides in the right sense over the whole input range. The auto-zero level of X (xrel of the hold bench) lies between 1.05 V (sf at 3.0 V and 125 C) and 1.99 V (fs at 3.6 V and -40 C), so it is at least 1.05 V from vss and 1.01 V from vdd (fs at 3.0 V and -40 C, 1.99 V), and the first trial keeps X at least 0.29 V inside the rails (comparator_x_range, fs at 3.0 V and -40 C). The report of commit cdfd188 gave 1.61 V as the least distance from vdd, which is the distance at fs with 3.6 V and not the least one. The spacing row, which missed at seven of the ten crossings in the runs of commit d6242dd, is met at all ten. The overdrive row is met at the four crossings at 125 C and missed at the two at 27 C (0.072 LSB and 0.079 LSB, as comparator_overdrive at tt) and the four at -40 C (0.112 LSB to 0.222 LSB); at the 800 ns bit cycle of commit cdfd188 it missed only at the four at -40 C.

## Mismatch at the worst crossings

Without mismatch the comparator-only residual is largest at ff with 3.0 V and 125 C (0.057 LSB, the condition of the row comparator_residual_ff_hot) and, among the crossings that no locked corner reaches, at ss with 3.0 V, 125 C and low passives (0.044 LSB). The offset bench ran at both with 20 mismatch samples: `signoff sim runs/crossings.toml offset --corner ff_3v0_hot --at vdd=3.0 --at temp=125 --samples 20` and the same with `--corner ss_3v0_hot_low`, at commit 18f9812. At ff_3v0_hot the worst offset is 0.195 LSB (sample 16, at most 0.25 LSB), and the comparator-only residual reaches 0.110 LSB in sample 14, one of the 20 samples above its limit of 0.1 LSB. At ss_3v0_hot_low the worst offset is 0.195 LSB (sample 16), and the comparator-only residual reaches 0.101 LSB in sample 7, also one of 20 above the limit. In the sign-off run the worst of 20 samples at tt is 0.072 LSB. At the 800 ns bit cycle of commit cdfd188 the two worst residuals were 0.107 LSB and 0.0997 LSB. Both misses are listed as miss:crossing_residual_mismatch.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| comparator_current | 8.03 uA at ss, 3.0 V and 125 C with low passives | miss:crossing_current |
| comparator_overdrive | 0.072 LSB and 0.079 LSB at tt with 3.0 V and 3.6 V; 0.222 LSB at ss, 3.0 V and -40 C, 0.182 LSB at ff, 3.6 V and -40 C with high passives, 0.112 LSB and 0.121 LSB at fs, -40 C, with 3.6 V and 3.0 V | sar_adc:spec:comparator_overdrive, sar_adc:spec:comparator_overdrive_tt_3v6 (tt with 3.6 V is the condition of that row), sar_adc:spec:comparator_overdrive_ss_cold and miss:crossing_overdrive |
| comparator_residual, 20 samples | 0.110 LSB in one of 20 samples at ff, 3.0 V and 125 C, and 0.101 LSB in one of 20 at ss, 3.0 V and 125 C with low passives | miss:crossing_residual_mismatch |

The supply current that misses is not a transient of the conversion: the start-up bench, which holds the comparator in auto-zero, draws 8.35 uA there. The operating point of the schematic in auto-zero, from `signoff sim runs/crossings.toml op --corner fs_3v6_cold,ss_3v0_hot_low,tt --schematic --samples 0` at commit cdfd188, shows the beta-multiplier at 0.44 uA at ss with 3.0 V and 125 C against 0.29 uA at tt, and stage 1 at 2.13 uA against 1.18 uA. Every mirror scales with the bias, so a bias that holds its current over process and temperature would be the mend; none was tried. In the runs of commit 6189b2d the current also missed at fs with 3.6 V and -40 C (11.6 uA), because the start-up stayed on at -40 C and fed the bias (0.52 uA there); with the wider sense device of commit cdfd188 it is 5.70 uA and the bias 0.28 uA.

The overdrive shift misses at every crossing at -40 C, and at 125 kS/s also at both crossings at 27 C. At commit 6189b2d it was met at all ten crossings, but only because the start-up stayed on at -40 C and fed the bias; the attempts to recover it with the start-up off are listed in the comparator document, sections Simulated figures and Why the overdrive shift at -40 C is out of reach.
