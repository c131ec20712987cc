# Crossing runs of the comparator

The crossings of process, supply and temperature that the three locked corners do not reach are defined as corners in runs/crossings.toml, which includes the sign-off configuration, so every bench and row is the one of CI. They run outside CI, on the extracted cell, with `bash runs/crossings.sh` from the project's root after `make all`. The script runs `signoff sim runs/crossings.toml offset memory xrange release overdrive hold current startup --corner C --at vdd=V --at temp=T --samples 0` for each crossing C, with V and T its own supply and temperature, and prints the table below with runs/crossings_table.py. The figures are from commit 52af027, whose benches run at 125 kS/s, a bit cycle of 727 ns (the comparator document, section Phases); the runs of commit cdfd188 used a bit cycle of 800 ns. The rows named after a condition of a locked corner (tt_3v6, ff_hot, ss_cold) are left out of the table, since each holds the same figure as its plain row at a crossing.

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
| comparator_current | at most 8 | 4.96 | 5.58 | 5.46 | 6.06 | 7.15 | 7.18 | 3.61 | 4.69 | 5.65 | 4.93 |
| comparator_hold | at most 0.0625 | 0.000751 | 0.00169 | 0.000545 | 0.00164 | 0.0165 | 0.000564 | 0.000749 | 0.000749 | 0.00059 | 0.00078 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.000671 | 0.00772 | 0.0391 | 0.039 | 0.0287 | 0.0153 | 0.0389 | 0.0148 | 0.00859 | 0.00789 |
| comparator_release | at most 0.1 | 0.0279 | 0.0272 | 0.0343 | 0.0337 | 0.0672 | 0.0603 | 0.013 | 0.0193 | 0.0294 | 0.0229 |
| comparator_residual_corners | at most 0.1 | 0.00829 | 0.00805 | 0.0181 | 0.0173 | 0.0428 | 0.0444 | 0.0121 | 0.00994 | 0.000357 | 0.00151 |
| comparator_spacing | at least 5 | 12.2 | 11.6 | 9.14 | 7.75 | 23.4 | 19.5 | 7.3 | 6.7 | 15.2 | 16 |
| comparator_startup | at least 1 | 4.82 | 5.19 | 5.19 | 5.5 | 7.06 | 7.64 | 3.38 | 3.96 | 5.66 | 5.18 |
| comparator_x_range | at least 0 | 0.683 | 0.858 | 0.323 | 0.33 | 0.49 | 0.717 | 0.387 | 0.92 | 0.838 | 0.246 |
| offset_corners | at most 0.25 | 0.0391 | 0.0391 | 0.0391 | 0.0391 | 0.0703 | 0.0703 | 0.0234 | 0.0234 | 0.0391 | 0.0391 |

The full-range bisection of the offset bench finds the flip within 0.071 LSB of the ideal at every crossing, so the comparator decides in the right sense over the whole input range. The auto-zero level of X (xrel of the hold bench) lies between 1.06 V (sf at 3.0 V and 125 C) and 2.04 V (fs at 3.6 V and -40 C), so it is at least 1.06 V from vss and 0.97 V from vdd (fs at 3.0 V and -40 C, 2.03 V), and the first trial keeps X at least 0.25 V inside the rails (comparator_x_range, fs at 3.0 V and -40 C). The report of commit cdfd188 gave 1.61 V as the least distance from vdd, which is the distance at fs with 3.6 V and not the least one. Every row is met at all ten crossings. In the runs of commit 18f9812, at the same timing but before the loads of stages 1 and 2 were narrowed, the overdrive row missed at the four crossings at -40 C (0.112 LSB to 0.222 LSB) and at both at 27 C (0.072 LSB and 0.079 LSB), and the current at ss with 3.0 V, 125 C and low passives (8.03 uA).

## Mismatch at the worst crossings

Without mismatch the comparator-only residual is largest at ss with 3.0 V, 125 C and low passives (0.044 LSB) and at ff with 3.0 V and 125 C (0.043 LSB, the condition of the row comparator_residual_ff_hot). The offset bench ran at both with 20 mismatch samples: `signoff sim runs/crossings.toml offset --corner ff_3v0_hot --at vdd=3.0 --at temp=125 --samples 20` and the same with `--corner ss_3v0_hot_low`, at commit 52af027. At ff_3v0_hot the worst offset is 0.195 LSB (sample 16, at most 0.25 LSB), and the comparator-only residual reaches 0.106 LSB in sample 14, one of the 20 samples above its limit of 0.1 LSB. At ss_3v0_hot_low the worst offset is 0.195 LSB (sample 16) and the worst comparator-only residual 0.097 LSB (sample 8). In the sign-off run the worst of 20 samples at tt is 0.069 LSB. At commit 18f9812 the two worst residuals were 0.110 LSB and 0.101 LSB, and at the 800 ns bit cycle of commit cdfd188 0.107 LSB and 0.0997 LSB. The miss at ff_3v0_hot is listed as miss:crossing_residual_mismatch.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| comparator_residual, 20 samples | 0.106 LSB in one of 20 samples at ff, 3.0 V and 125 C | miss:crossing_residual_mismatch |

The supply current that missed at commit 18f9812 at ss with 3.0 V, 125 C and low passives (8.03 uA) is 7.18 uA now. The beta-multiplier's current still rises over temperature: the operating point of the schematic in auto-zero, from `signoff sim runs/crossings.toml op --corner fs_3v6_cold,ss_3v0_hot_low,tt --schematic --samples 0` at commit cdfd188, shows it at 0.44 uA at ss with 3.0 V and 125 C against 0.29 uA at tt, and every mirror scales with it; the present cell has one load line fewer, a narrower stage-2 load and a wider stage-1 load than the cell of commit 18f9812. In the runs of commit 6189b2d the current also missed at fs with 3.6 V and -40 C (11.6 uA), because the start-up stayed on at -40 C and fed the bias (0.52 uA there); with the wider sense device of commit cdfd188 the start-up is off there. At commit 2bf6c48, whose latch driver was an inverter of m, the same crossing drew 8.13 uA, because m rests between the rails in auto-zero and the inverter then conducted; commit 52af027 keeps the current sink (comparator document, section How the overdrive rows were met).
