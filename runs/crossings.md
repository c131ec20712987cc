# Crossing runs of the comparator

The crossings of process, supply and temperature that the three locked corners do not reach are defined as corners in runs/crossings.toml, which includes the sign-off configuration, so every bench and row is the one of CI. They run outside CI, on the extracted cell, with `bash runs/crossings.sh` from the project's root after `make all`. The script runs `signoff sim runs/crossings.toml offset memory xrange release overdrive hold current startup --corner C --at vdd=V --at temp=T --samples 0` for each crossing C, with V and T its own supply and temperature, and prints the table below with runs/crossings_table.py. The figures are from commit d6242dd. The rows named after a condition of a locked corner (tt_3v6, ff_hot, ss_cold) are left out of the table, since each holds the same figure as its plain row at a crossing.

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
| comparator_current | at most 8 | 4.83 | 5.5 | 5.36 | 5.79 | 7.2 | 7.31 | 3.98 | 5.4 | 9.18 (missed) | 5.38 |
| comparator_hold | at most 0.0625 | 0.00436 | 0.00513 | 0.00127 | 0.00273 | 0.0191 | 0.00192 | 0.00567 | 0.00322 | 0.00101 | 0.0018 |
| comparator_memory | at most 0.0625 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_overdrive | at most 0.0625 | 0.213 (missed) | 0.236 (missed) | 0.16 (missed) | 0.177 (missed) | 0.0371 | 0.0488 | 0.453 (missed) | 0.0867 (missed) | 0.00781 | 0.0561 |
| comparator_release | at most 0.1 | 0.0289 | 0.0133 | 0.00507 | 0.00302 | 0.0425 | 0.0441 | 0.0294 | 0.00634 | 0.0307 | 0.0369 |
| comparator_residual_corners | at most 0.1 | 0.00613 | 0.00148 | 0.0223 | 0.0114 | 0.036 | 0.011 | 0.021 | 0.0206 | 0.0461 | 0.0374 |
| comparator_spacing | at least 5 | 3.74 (missed) | 3.21 (missed) | 3.44 (missed) | 2.43 (missed) | 5.85 | 5.5 | 3.09 (missed) | 3.89 (missed) | 7.92 | 4.89 (missed) |
| comparator_startup | at least 1 | 5.49 | 5.79 | 5.85 | 6.15 | 7.94 | 8.74 | 4.47 | 6.18 | 11.5 | 6.56 |
| comparator_x_range | at least 0 | 0.714 | 0.823 | 0.293 | 0.298 | 0.45 | 0.707 | 0.398 | 0.921 | 0.793 | 0.254 |
| offset_corners | at most 0.25 | 0.0234 | 0.00781 | 0.00781 | 0.00781 | 0.0391 | 0.0391 | 0.0234 | 0.00781 | 0.0234 | 0.0391 |

The full-range bisection of the offset bench finds the flip within 0.039 LSB of the ideal at every crossing, so the comparator decides in the right sense over the whole input range. The auto-zero level of X lies between 1.03 V (sf at 125 C) and 2.08 V (fs at 3.6 V and -40 C), so it is at least 0.98 V from either rail, and the first trial keeps X at least 0.25 V inside the rails (comparator_x_range, fs at 3.0 V and -40 C).

## Mismatch at the worst crossing

The comparator-only residual is largest at fs with 3.6 V and -40 C (0.046 LSB without mismatch), so the offset bench ran there with 20 mismatch samples: `signoff sim runs/crossings.toml offset --corner fs_3v6_cold --at vdd=3.6 --at temp=-40 --samples 20`. The worst offset is 0.164 LSB (sample 16, at most 0.25 LSB) and the worst comparator-only residual 0.078 LSB (sample 15, at most 0.1 LSB), against 0.148 LSB and 0.069 LSB at tt in the sign-off run.

## Misses

| Row | Crossings where it misses | Listed as |
|---|---|---|
| comparator_current | 9.18 uA at fs, 3.6 V and -40 C | miss:crossing_current |
| comparator_overdrive | 0.087 to 0.453 LSB at tt with both supplies, sf at 125 C with both supplies, ss at -40 C and ff at 3.6 V and -40 C | sar_adc:spec:comparator_overdrive and miss:crossing_overdrive |
| comparator_spacing | 2.43 to 4.89 at tt with both supplies, sf at 125 C with both supplies, ss at -40 C, ff at 3.6 V and -40 C and fs at 3.0 V and -40 C | sar_adc:spec:comparator_spacing and miss:crossing_spacing |

The misses of comparator_overdrive and comparator_spacing are the same as at the locked corners and have the causes given in the comparator document. The start-up bench also draws 11.5 uA at fs with 3.6 V and -40 C, against 4.5 uA to 8.7 uA at the other crossings, so the supply current that misses there is not a transient of the conversion; its cause was not looked for.

