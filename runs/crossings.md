# Crossing runs of the comparator

The crossings of process, supply and temperature that the three locked corners do not reach are defined as corners in runs/crossings.toml, which includes the sign-off configuration, so every bench and row is the one of CI. They run outside CI, on the extracted cell, with `bash runs/crossings.sh` from the project's root after `make all`. The script runs `signoff sim runs/crossings.toml offset memory xrange settle release overdrive hold current startup --corner C --at vdd=V --at temp=T --samples 0` for each crossing C, with V and T its own supply and temperature, and prints the table below with runs/crossings_table.py. The figures are from commit 74d5d29, which adds the settle bench to runs/crossings.sh and gives that bench as_printed = ["error_mv"] (the comparator and the benches are those of commit 694d359), whose benches run at 125 kS/s, a bit cycle of 727 ns (the comparator document, section Phases); the runs of commit cdfd188 used a bit cycle of 800 ns. The rows named after a condition of a locked corner (tt_3v6, ff_hot, ss_cold) are left out of the table, since each holds the same figure as its plain row at a crossing.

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
| comparator_current | at most 8 | 4.83 | 5.33 | 5.3 | 5.76 | 7.01 | 7.19 | 3.55 | 4.25 | 5.65 | 4.94 |
| comparator_hold | at most 0.0625 | 0.000938 | 0.00207 | 0.000727 | 0.002 | 0.0166 | 0.00113 | 0.000751 | 0.000938 | 0.000983 | 0.00039 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.000751 | 0.00768 | 0.0312 | 0.031 | 0.0288 | 0.00755 | 0.0467 | 0.0148 | 0.00856 | 0.0079 |
| comparator_release | at most 0.1 | 0.0278 | 0.027 | 0.0315 | 0.0313 | 0.067 | 0.068 | 0.0108 | 0.0182 | 0.0291 | 0.0228 |
| comparator_residual_corners | at most 0.1 | 0.0126 | 0.0115 | 0.0218 | 0.0215 | 0.0435 | 0.0462 | 0.00233 | 0.00539 | 9.27e-05 | 0.00208 |
| comparator_settling | at most 0.6 | 0.034 | 0.023 | 0.548 | 0.383 | 0.015 | 0.016 | 0.281 | 0.05 | 0.009 | 0.005 |
| comparator_spacing | at least 5 | 9.68 | 9.18 | 7 | 6.03 | 17.1 | 14.6 | 5.49 | 5.05 | 11.7 | 11.8 |
| comparator_startup | at least 1 | 4.82 | 5.19 | 5.19 | 5.5 | 7.06 | 7.64 | 3.38 | 3.96 | 5.66 | 5.18 |
| comparator_x_range | at least 0 | 0.686 | 0.856 | 0.31 | 0.319 | 0.489 | 0.715 | 0.394 | 0.917 | 0.838 | 0.246 |
| offset_corners | at most 0.25 | 0.0391 | 0.0391 | 0.0391 | 0.0391 | 0.0703 | 0.0703 | 0.0234 | 0.0234 | 0.0391 | 0.0391 |

The full-range bisection of the offset bench finds the flip within 0.071 LSB of the ideal at every crossing, so the comparator decides in the right sense over the whole input range. The auto-zero level of X (xrel of the hold bench) lies between 1.05 V (sf at 3.0 V and 125 C) and 2.04 V (fs at 3.6 V and -40 C), so it is at least 1.05 V from vss and 0.97 V from vdd (fs at 3.0 V and -40 C, 2.03 V), and the first trial keeps X at least 0.25 V inside the rails (comparator_x_range, fs at 3.0 V and -40 C). The report of commit cdfd188 gave 1.61 V as the least distance from vdd, which is the distance at fs with 3.6 V and not the least one. Every row is met at all ten crossings; the closest to their limits are the spacing at ff with 3.6 V and -40 C (5.05 against at least 5) and the settling at sf with 3.0 V and 125 C (0.55 mV against at most 0.6 mV). In the runs of commit 18f9812, at the same bit cycle but before the loads of stages 1 and 2 were narrowed, the overdrive row missed at the four crossings at -40 C (0.112 LSB to 0.222 LSB) and at both at 27 C (0.072 LSB and 0.079 LSB), and the current at ss with 3.0 V, 125 C and low passives (8.03 uA).

## Mismatch at the worst crossings

Without mismatch the comparator-only residual is largest at ss with 3.0 V, 125 C and low passives (0.046 LSB) and at ff with 3.0 V and 125 C (0.044 LSB, the condition of the row comparator_residual_ff_hot). The offset bench ran at both with 20 mismatch samples: `signoff sim runs/crossings.toml offset --corner ff_3v0_hot --at vdd=3.0 --at temp=125 --samples 20` and the same with `--corner ss_3v0_hot_low`, at commit 694d359. At ff_3v0_hot the worst offset is 0.195 LSB (sample 16, at most 0.25 LSB), and the comparator-only residual reaches 0.105 LSB in sample 14, one of the 20 samples above its limit of 0.1 LSB. At ss_3v0_hot_low the worst offset is 0.195 LSB (sample 16) and the worst comparator-only residual 0.099 LSB (sample 15). In the sign-off run the worst of 20 samples at tt is 0.078 LSB. At commit 18f9812 the two worst residuals were 0.110 LSB and 0.101 LSB, and at the 800 ns bit cycle of commit cdfd188 0.107 LSB and 0.0997 LSB. The miss at ff_3v0_hot is listed as miss:crossing_residual_mismatch.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| comparator_residual, 20 samples | 0.105 LSB in one of 20 samples at ff, 3.0 V and 125 C | miss:crossing_residual_mismatch |

The supply current that missed at commit 18f9812 at ss with 3.0 V, 125 C and low passives (8.03 uA) is 7.19 uA now. The beta-multiplier's current still rises over temperature: the operating point of the schematic in auto-zero, from `signoff sim runs/crossings.toml op --corner fs_3v6_cold,ss_3v0_hot_low,tt --schematic --samples 0` at commit cdfd188, shows it at 0.44 uA at ss with 3.0 V and 125 C against 0.29 uA at tt, and every mirror scales with it; the present cell has one load line fewer, a narrower stage-2 load and a wider stage-1 load than the cell of commit 18f9812. In the runs of commit 6189b2d the current also missed at fs with 3.6 V and -40 C (11.6 uA), because the start-up stayed on at -40 C and fed the bias (0.52 uA there); with the wider sense device of commit cdfd188 the start-up is off there. At commit 2bf6c48, whose latch driver was an inverter of m, the same crossing drew 8.13 uA, because m rests between the rails in auto-zero and the inverter then conducted; commit 52af027 keeps the current sink (*Comparator variants and runs*, section How the overdrive rows were met).
