# Crossing runs

The crossings of process, supply and temperature that the locked corners do not reach are corners of runs/crossings.toml, which includes the sign-off configuration, so that every bench and row is the one of CI. The set holds every process corner at both ends of the temperature range, with the passives at the corner that the condition makes worst, and both ends of the supply where they differ. The least-area sizing reads the same file. The runs are made outside CI, on the extracted cells, with `JOBS=4 bash runs/crossings.sh` from the project's root after `make all`. For each crossing C with supply V and temperature T the script runs `signoff sim runs/crossings.toml offset memory xrange settle release overdrive hold current startup startup_off injection moving drive track taps tapsettle linearity --corner C --at vdd=V --at temp=T --samples 0`, and the weights bench, whose array has no supply pin, with `--at temp=T` alone. runs/crossings_table.py prints the table below from the logs. Rows named after a condition of a sign-off corner (tt_3v6, ff_hot, ss_cold, sf_cold) are left out, since each holds the same figure as its plain row at a crossing.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt_3v0, tt_3v6 | tt | 3.0 V, 3.6 V | 27 C | typical |
| tt_3v3_cold, tt_3v3_hot | tt | 3.3 V | -40 C, 125 C | typical |
| sf_3v0_hot, sf_3v6_hot | sf | 3.0 V, 3.6 V | 125 C | high |
| sf_3v0_cold, sf_3v6_cold | sf | 3.0 V, 3.6 V | -40 C | low |
| fs_3v0_hot, fs_3v6_hot | fs | 3.0 V, 3.6 V | 125 C | high |
| fs_3v0_cold, fs_3v6_cold | fs | 3.0 V, 3.6 V | -40 C | low |
| ff_3v0_hot | ff | 3.0 V | 125 C | low |
| ff_3v6_cold_high | ff | 3.6 V | -40 C | high |
| ss_3v0_hot_low | ss | 3.0 V | 125 C | low |
| ss_3v0_cold | ss | 3.0 V | -40 C | high |
| ff_3v6_hot, ss_3v6_hot_low | ff, ss | 3.6 V | 125 C | low |

## Figures

The figures are from the run on the tree of commit 8c59a3a, whose input switch has devices of 1.05 um (*dacsw: input switch and bottom-plate drivers*, section Injection of the input switch).

| Row | Limit | tt_3v0 | tt_3v6 | sf_3v0_hot | sf_3v6_hot | ff_3v0_hot | ss_3v0_hot_low | ss_3v0_cold | ff_3v6_cold_high | fs_3v6_cold | fs_3v0_cold | sf_3v0_cold | sf_3v6_cold | fs_3v0_hot | fs_3v6_hot | tt_3v3_cold | tt_3v3_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| capdac_weights | at most 0.1 | 0.0229 | 0.0229 | 0.0194 | 0.0194 | 0.0265 | 0.0265 | 0.0194 | 0.0194 | 0.0265 | 0.0265 | 0.0265 | 0.0265 | 0.0194 | 0.0194 | 0.0229 | 0.0229 |
| comparator_current | at most 8 | 5.46 | 5.93 | 6 | 6.37 | 7.93 | 7.98 | 3.92 | 4.69 | 6.25 | 5.47 | 4.7 | 5.24 | 6.49 | 7.16 | 4.62 | 7.16 |
| comparator_hold | at most 0.0625 | 0.000608 | 0.00181 | 0.000689 | 0.00199 | 0.0137 | 0.000417 | 0.00239 | 0.00152 | 0.000941 | 0.000379 | 0.000969 | 0.00276 | 0.0139 | 0.025 | 0.000818 | 0.00463 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.0105 | 0.00674 | 0.0392 | 0.0357 | 0.0308 | 0.0128 | 0.0118 | 0.00478 | 0.00818 | 0.00421 | 0.00468 | 0.00558 | 0.017 | 0.00944 | 0.00402 | 0.0228 |
| comparator_release | at most 0.1 | 0.0317 | 0.0425 | 0.0295 | 0.031 | 0.066 | 0.0609 | 0.044 | 0.0282 | 0.0422 | 0.0386 | 0.0345 | 0.0399 | 0.0452 | 0.0518 | 0.031 | 0.0497 |
| comparator_residual_corners | at most 0.1 | 0.0115 | 0.0117 | 0.0915 | 0.0911 | 0.0777 | 0.0475 | 0.00729 | 0.00729 | 0.00387 | 0.0194 | 0.0143 | 0.0142 | 0.0236 | 0.0381 | 0.00591 | 0.0438 |
| comparator_settling | at most 0.6 | 0.007 | 0.012 | 0.003 | 0.003 | 0.013 | 0.013 | 0.004 | 0.014 | 0.021 | 0.014 | 0.02 | 0.023 | 0.006 | 0.004 | 0.007 | 0.009 |
| comparator_spacing | at least 5 | 9.16 | 9.85 | 6.51 | 6.92 | 12.1 | 10.9 | 6.62 | 7.59 | 13.1 | 13 | 10.7 | 11.6 | 7.42 | 7.96 | 9.56 | 9.12 |
| comparator_startup | at least 1 | 5.32 | 5.73 | 5.74 | 6.09 | 7.84 | 8.36 | 3.7 | 4.37 | 6.2 | 5.67 | 4.65 | 5.08 | 6.68 | 7.09 | 4.48 | 7.05 |
| comparator_startup_off | at least 0.3 | 0.783 | 0.779 | 0.601 | 0.599 | 0.652 | 0.714 | 0.879 | 0.813 | 0.902 | 0.919 | 0.811 | 0.807 | 0.718 | 0.714 | 0.854 | 0.669 |
| comparator_x_range | at least 0 | 0.615 | 0.911 | 0.373 | 0.382 | 0.558 | 0.729 | 0.337 | 0.961 | 0.805 | 0.181 | 0.707 | 0.838 | 0.583 | 0.882 | 0.759 | 0.649 |
| dacsw_aperture | at most 60 | 37.6 | 32.1 | 53.5 | 48.4 | 26.5 | 31.8 | 57.2 | 38.6 | 20.2 | 26.5 | 29.2 | 24.9 | 50.2 | 42.6 | 33.5 | 36.1 |
| dacsw_injection | at most 0.1 | 0.00689 | 0.0299 | 0.0153 | 0.0511 | 0.00233 | 0.0086 | 0.00961 | 0.036 | 0.0221 | 0.0141 | 0.0326 | 0.0804 | 0.0146 | 0.00642 | 0.0323 | 0.00413 |
| dacsw_moving | at most 0.125 | 0.0703 | 0.0609 | 0.0938 | 0.0938 | 0.0375 | 0.0234 | 0.183 (missed) | 0.108 | 0.0234 | 0.0375 | 0.0609 | 0.0375 | 0.0844 | 0.0703 | 0.0844 | 0.0469 |
| dacsw_settle | at most 0.125 | 0.000849 | 0.000689 | 0.00512 | 0.00427 | 0.00171 | 0.000862 | 0.00143 | 0.000628 | 0.000587 | 0.000737 | 0.000605 | 0.000489 | 0.0023 | 0.00102 | 0.000802 | 0.000853 |
| dacsw_track | at most 0.125 | 2.22e-05 | 1.79e-05 | 0.000853 | 0.000853 | 1.96e-05 | 2.47e-05 | 4.86e-05 | 1.28e-05 | 1.11e-05 | 1.54e-05 | 1.19e-05 | 9.39e-06 | 5.29e-05 | 3.07e-05 | 1.28e-05 | 2.82e-05 |
| dnl_corners | at most 0.5 | 0.0524 | 0.0242 | 0.261 | 0.246 | 0.215 | 0.135 | 0.0494 | 0.0115 | 0.0297 | 0.0698 | 0.0747 | 0.0431 | 0.0846 | 0.0604 | 0.0425 | 0.128 |
| inl_corners | at most 1 | 0.0277 | 0.0154 | 0.147 | 0.141 | 0.112 | 0.0694 | 0.0257 | 0.00654 | 0.0158 | 0.0379 | 0.0375 | 0.026 | 0.0434 | 0.0313 | 0.0234 | 0.0661 |
| offset_corners | at most 0.25 | 0.00781 | 0.00781 | 0.0703 | 0.0703 | 0.0547 | 0.0234 | 0.00781 | 0.00781 | 0.0234 | 0.0391 | 0.00781 | 0.00781 | 0.00781 | 0.0234 | 0.0234 | 0.0234 |
| rdac_current | at most 10 | 7.42 | 7.42 | 6.18 | 6.18 | 7.95 | 8.49 | 6.92 | 6.48 | 8.92 | 8.92 | 8.92 | 8.92 | 6.17 | 6.17 | 7.62 | 7.02 |
| rdac_settle | at most 0.125 | 0.00048 | 0.0004 | 0.00176 | 0.00163 | 0.000267 | 0.000347 | 0.0008 | 0.000933 | 5.33e-05 | 0.000107 | 5.33e-05 | 2.67e-05 | 0.00229 | 0.00216 | 0.000267 | 0.000853 |
| rdac_taps | at most 0.05 | 2.67e-06 | 5.33e-06 | 0.000587 | 0.00056 | 0.000187 | 2.67e-05 | 2.67e-06 | 5.33e-06 | 2.67e-06 | 2.67e-06 | 2.67e-06 | 2.67e-06 | 1.13e-05 | 2.67e-05 | 2.67e-06 | 8e-05 |

The same run on the cells of commit 72a3855, with the crossing set and script of commit 8c59a3a, gave the comparator's current, spacing, x_range and startup rows within 0.3 %, the weights, string current and tap rows unchanged, dnl_corners and inl_corners within 0.015 LSB, and comparator_hold, comparator_memory, comparator_overdrive and comparator_release within 0.008 LSB at every crossing. The rows that the switch moves most had these worst figures there:

| Row | Limit | Worst crossing | Cells of 72a3855 | Cells of 8c59a3a |
|---|---|---|---|---|
| dacsw_injection | at most 0.1 | sf_3v6_cold | 0.114 (missed) | 0.080 |
| dacsw_moving | at most 0.125 | ss_3v0_cold | 0.178 (missed) | 0.183 (missed) |
| dacsw_aperture | at most 60 | ss_3v0_cold | 59.6 | 57.2 |
| comparator_residual_corners | at most 0.1 | sf_3v0_hot | 0.075 | 0.092 |
| offset_corners | at most 0.25 | sf_3v0_hot | 0.055 | 0.070 |

The comparator current runs from 3.92 uA at ss_3v0_cold to 7.98 uA at ss_3v0_hot_low in both runs, a spread of 2.04, because the bias was not changed (*dacsw: input switch and bottom-plate drivers*, section Crossings and mismatch). The largest DNL, 0.261 LSB at sf_3v0_hot, and the DNL of 0.2 LSB or more at the other crossings at 125 C with sf and ff, lie within the limit of 0.5 LSB but well above the 0.1 LSB of the locked corners. At sf_3v0_hot the linearity bench reads each of the weights d7 to d3 0.055 LSB to 0.090 LSB above its drawn value, against 0.005 LSB to 0.035 LSB at tt_3v0 (err_d7_lsb to err_d3_lsb in the same logs), about the same for each bit rather than in proportion to its weight. That points at X drifting between the two readings of each step at 125 C rather than at the weights themselves, but it was not examined further. The string current reaches 8.92 uA at the four crossings at -40 C with low passives (at most 10 uA). The auto-zero level of X keeps the first trial at least 0.18 V inside the rails (comparator_x_range at fs_3v0_cold).

## Mismatch at the worst crossings

The offset bench ran with 20 mismatch samples at the crossings where the comparator-only residual is largest without mismatch, with `signoff sim runs/crossings.toml offset --corner C --at vdd=3.0 --at temp=125 --samples 20` on the tree of commit 8c59a3a, and at sf_3v0_hot and ff_3v0_hot on the cells of commit 72a3855 as well. Every offset stays within 0.25 LSB; the comparator-only residual, which the sign-off row holds only at tt, does not.

| Crossing | Cells | offset, worst of 20 | comparator-only residual, worst of 20 |
|---|---|---|---|
| sf_3v0_hot | 72a3855 | 0.117 LSB | 0.134 LSB (missed in 3 of 20, sample 18) |
| sf_3v0_hot | 8c59a3a | 0.133 LSB | 0.151 LSB (missed in 4 of 20, sample 18) |
| ff_3v0_hot | 72a3855 | 0.102 LSB | 0.105 LSB (missed in 1 of 20, sample 18) |
| ff_3v0_hot | 8c59a3a | 0.117 LSB | 0.122 LSB (missed in 2 of 20, sample 18) |
| ss_3v0_hot_low | 8c59a3a | 0.086 LSB | 0.075 LSB |

At commit 694d359, with the cells of that commit, the worst residuals of 20 samples were 0.105 LSB at ff_3v0_hot and 0.099 LSB at ss_3v0_hot_low. The row comparator_residual holds its samples only at tt, where the worst of 20 is 0.038 LSB in the sign-off run of commit 8c59a3a. The wider switch raised the worst residual at both crossings, by 0.017 LSB at each. The case at sf_3v0_hot was not run with mismatch before, and it misses with the switch of 0.84 um as well. The misses are listed as miss:crossing_residual_mismatch.

## The highest supply at 125 C

The crossings ff_3v6_hot and ss_3v6_hot_low were added when the comparator's current was found to peak there (finding V7 of *Design review*). They ran on the tree of commit eb52d6a, whose cells are those of commit 8c59a3a, with the commands that runs/crossings.sh gives each crossing (`signoff sim runs/crossings.toml BENCHES --corner C --at vdd=3.6 --at temp=125 --samples 0 -j 1`, and the weights bench at 125 C alone), and the table from `python3 runs/crossings_table.py` on their two logs. The other sixteen crossings were not run again, because the cells are unchanged.

| Row | Limit | ff_3v6_hot | ss_3v6_hot_low |
|---|---|---|---|
| capdac_weights | at most 0.1 | 0.0265 | 0.0265 |
| comparator_current | at most 8 | 8.63 (missed) | 8.74 (missed) |
| comparator_hold | at most 0.0625 | 0.0197 | 0.00238 |
| comparator_memory | at most 0.0625 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.0248 | 0.017 |
| comparator_release | at most 0.1 | 0.0772 | 0.0663 |
| comparator_residual_corners | at most 0.1 | 0.0932 | 0.0631 |
| comparator_settling | at most 0.6 | 0.018 | 0.014 |
| comparator_spacing | at least 5 | 12.8 | 11.7 |
| comparator_startup | at least 1 | 8.34 | 8.82 |
| comparator_startup_off | at least 0.3 | 0.651 | 0.713 |
| comparator_x_range | at least 0 | 0.567 | 0.795 |
| dacsw_aperture | at most 60 | 23.1 | 26 |
| dacsw_injection | at most 0.1 | 0.0226 | 0.0146 |
| dacsw_moving | at most 0.125 | 0.0234 | 0.0234 |
| dacsw_settle | at most 0.125 | 0.00171 | 0.000704 |
| dacsw_track | at most 0.125 | 1.79e-05 | 2.22e-05 |
| dnl_corners | at most 0.5 | 0.191 | 0.11 |
| inl_corners | at most 1 | 0.107 | 0.0567 |
| offset_corners | at most 0.25 | 0.0703 | 0.0391 |
| rdac_current | at most 10 | 7.95 | 8.49 |
| rdac_settle | at most 0.125 | 0.000267 | 0.00024 |
| rdac_taps | at most 0.05 | 0.00016 | 2.67e-05 |

comparator_current is missed at both, by 0.63 uA and 0.74 uA, and over all eighteen crossings it runs from 3.92 uA (ss_3v0_cold) to 8.74 uA (ss_3v6_hot_low), a spread of 2.23. Every other row is met.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| dacsw_moving | 0.183 LSB at ss_3v0_cold | sar_adc:spec:dacsw_moving_ss_cold |
| comparator_current | 8.63 uA at ff_3v6_hot and 8.74 uA at ss_3v6_hot_low | sar_adc:spec:comparator_current_ff_hot_3v6 |
| comparator_residual, 20 samples | 0.151 LSB at sf_3v0_hot (4 of 20 samples) and 0.122 LSB at ff_3v0_hot (2 of 20) | miss:crossing_residual_mismatch |

## Earlier runs

The runs of commit 74d5d29 (cells of commit 694d359) held the comparator benches at the first ten crossings, every row met. The supply current that missed at commit 18f9812 at ss with 3.0 V, 125 C and low passives (8.03 uA) is 7.19 uA now. The beta-multiplier's current still rises over temperature: the operating point of the schematic in auto-zero, from `signoff sim runs/crossings.toml op --corner fs_3v6_cold,ss_3v0_hot_low,tt --schematic --samples 0` at commit cdfd188, shows it at 0.44 uA at ss with 3.0 V and 125 C against 0.29 uA at tt, and every mirror scales with it; the present cell has one load line fewer, a narrower stage-2 load and a wider stage-1 load than the cell of commit 18f9812. In the runs of commit 6189b2d the current also missed at fs with 3.6 V and -40 C (11.6 uA), because the start-up stayed on at -40 C and fed the bias (0.52 uA there); with the wider sense device of commit cdfd188 the start-up is off there. At commit 2bf6c48, whose latch driver was an inverter of m, the same crossing drew 8.13 uA, because m rests between the rails in auto-zero and the inverter then conducted; commit 52af027 keeps the current sink (*Comparator variants and runs*, section How the overdrive rows were met).
