# Cost of the comparator benches

The comparator benches find each flip input by bisection, and every trial of a bisection is one transient of 2400 ns (3200 ns for the second bit cycle of the overdrive bench). From commit 55b19b9 on, the sample phase has three cycles instead of two, so each trial is 3200 ns (4000 ns) long; the comparisons below were made with the sample phase of two cycles, and the last four rows of the wall-time table with that of three. Nearly all of the simulation time goes into these trials, so their cost is set by the largest time step of the transient. The benches forced a step of at most 0.2 ns, which gives at least 12000 time points per trial. A step of at most 2 ns cuts a trial from about 3.4 s to 0.4 s on the schematic and from about 4.5 s to 0.8 s on the extracted cell, while the flips move by about 0.001 LSB.

## Changes

The bench files at commit b015f00 differ from those at 50ad00e as follows. No limit, row, bisection count, bound or measure script was changed.

| Bench | Before | After |
|---|---|---|
| offset | 14 trials of 2400 ns, step at most 0.2 ns | step at most 2 ns |
| memory | 2 series of 11 trials, 0.2 ns | 2 ns |
| release | 8 series of 11 trials, 0.2 ns, then one run of 1600 ns for the time constants | trials at 2 ns, the time-constant run stopped at 1250 ns (last sample at 1240 ns) and kept at 0.2 ns |
| overdrive | 27 trials of 3200 ns, 0.2 ns | 2 ns, and the 9 trials of the series mid stopped at 2400 ns because nothing after 2390 ns is measured |
| hold | one run of 9000 ns, 0.2 ns | 2 ns |
| current | one run of 20 us, 0.2 ns | 2 ns |
| xrange, startup | unchanged | unchanged |

The time-constant run of the release bench keeps the 0.2 ns step, because o2 after the release of stage 2 moves by up to 12 mV at a 2 ns step (9 mV at tt, stage2_c) and by 3.4 mV even at 0.5 ns. The run costs about 2 s. Since commit d6242dd the time constants come from small steps of x through the lsb plate after each release instead of from the settling after the release itself, still at 0.2 ns, so the time-constant figures of this report belong to the earlier method.

## Levers measured and not taken

| Lever | Result | Decision |
|---|---|---|
| `.options klu` | ngspice-45 here uses SPARSE 1.3 by default. KLU gave the same flip and 2.62 s against 2.80 s for six trials, within the noise of the shared machine | not taken |
| step of at most 10 ns (the earlier try) | 0.94 s against 1.32 s for one trial at 2 ns including the start of ngspice, but xrel moves by 113 uV at tt | not taken |
| step of at most 1 ns | 0.64 s a trial at tt, flip within 0.001 LSB of the 0.2 ns result, against 0.35 s and 0.0015 LSB at 2 ns | not taken |
| offset bisection from VREF/2 plus and minus 32 LSB, 14 steps (1/256 LSB) | extracted cell, tt and ss_hot: comp_signed_lsb moves by up to 0.012 LSB because the line through X is fitted through other trials | tried in 597d6b3, withdrawn in e218726 |
| offset bisection of 16 steps over the full range (1/256 LSB) | the same 0.012 LSB, from the two added trials next to the flip | tried in e218726, withdrawn in a28e280 |
| `option reltol=1e-4` for the swept spacings of the release bench | one sweep figure came within 0.003 LSB, others still moved by one or two steps | tried in f9ef5d7, reverted in b015f00 |
| release and memory bounds of 4 LSB instead of 8 LSB, 10 steps | replay of the tt schematic log: the x-return fit moves by up to 0.006 LSB | not taken |
| one step fewer in release and memory | the flip moves by 1/256 LSB (0.0039 LSB) | not taken, because the cost goal is met without it |
| the release series design in place of the offset bench | different bounds and a different previous decision, so the figures are not the same | not taken |

## Wall time

| Run | Commit | Wall time |
|---|---|---|
| comparator share of the CI run, schematic of 50ad00e, before | 50ad00e | 36.4 min on two cores, estimated as half the sum of the one-core times of every CI run below (4372 s), with 46 s a mismatch sample and the two faults counted as six offset runs |
| the same estimate after | ad77c36, 6c36557 | 4.3 min (517 s of one core), longest single run 41 s |
| `signoff run signoff/sar_adc.toml -j 2 --only spec,faults --out RUN`, extracted cell, after | b015f00 | 395 s (spec 360 s, faults 34 s) |
| `signoff sim signoff/sar_adc.toml offset --corner tt --samples 20 --seed 1 -j 1`, extracted, before | 745cb48 | 1623 s |
| the same, after | a28e280 | 230 s |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, whole run with the unit tests and the build, 8 cores, machine otherwise idle | 3996d48 | 220 s (spec 162 s, faults 16 s) |
| the same under `taskset -c 0,1` on a second clean clone | 3996d48 | 479 s (spec 399 s, faults 36 s) |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, 8 cores, machine otherwise idle, with the sample phase of three cycles | 6189b2d | 204 s (spec 150 s, faults 20 s) |
| the same under `taskset -c 0,1` on a second clean clone | 6189b2d | 521 s (spec 450 s, faults 35 s) |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, 8 cores, machine otherwise idle, with the start-up rows | 7c03ffb | 189 s (spec 134 s, faults 22 s) |
| the same under `taskset -c 0,1` on a second clean clone | 7c03ffb | 466 s (spec 401 s, faults 34 s) |
| `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, 8 cores, machine otherwise idle, benches at 125 kS/s with the settle bench | 74d5d29 | 260 s (spec 190 s, faults 23 s) |
| the same under `taskset -c 0,1` on a second clean clone | 74d5d29 | 584 s (spec 493 s, faults 43 s) |

The machine was shared with other workers during the runs before the two clean-clone runs (load 4 to 7 on 8 cores), so those times are upper bounds for an idle machine. The CI run before the change was not run; the estimate from the schematic stands in for it.

## Figures

A bisection figure moves in steps of its search, which are 1/64 LSB (0.0156 LSB) for the offset bench and 1/128 LSB (0.0078 LSB) for the release, memory and overdrive benches. Where a flip lies within about 0.002 LSB of a trial input, the 2 ns step can turn that trial's decision, and the figure then moves by one step although the flip itself moved by about 0.002 LSB. Because the offset step is larger than 0.01 LSB, such a move breaks the tolerance of 0.01 LSB. This was seen at the following points, and nowhere else:

| Run | Point | Figure | Move |
|---|---|---|---|
| schematic, 50ad00e against ad77c36 | offset ff_cold_temp_125_vdd_3.0 | residual_lsb, comp_residual_lsb, comp_signed_lsb | +0.0156 LSB (one step) |
| extracted, 20 samples at tt, 745cb48 against a28e280 | samples 10009, 10012, 10017, 10018 | residual_lsb and comp_residual_lsb | +0.0156 LSB (one step) |
| extracted, 745cb48 against 597d6b3 | release tt, tt_temp_-40, ss_hot_temp_-40 | residual_50ns_lsb and other swept spacings, 6 figures | -0.015 to -0.016 LSB (two steps) |

The swept spacings of the release bench (residual_100ns_lsb to residual_2ns_lsb) are printed for information and judged by no row. On the extracted cell their flips move systematically with the step. A fine bisection of the 50 ns spacing at tt and -40 C (9 steps over 0.05 LSB, run directly in ngspice on the deck of the run) gives 0.5807 LSB at 0.2 ns, 0.5782 LSB at 0.5 ns, 0.5713 LSB at 1 ns and 0.5670 LSB at 2 ns. Holding 0.01 LSB for these figures would need a step of about 0.5 ns for the swept series, which is 2.4 times the cost of a 2 ns trial and would bring the CI share back to about 11 minutes. The designed spacing (residual_lsb) moves by less than 0.0002 LSB everywhere.

The 20-sample row comparator_residual keeps its worst sample: comp_residual_lsb 0.043345 LSB before and 0.043331 LSB after (sample 10019), and residual_lsb 0.16406 LSB before and after (sample 10005). The other samples move by less than 0.0003 LSB except the four listed above.

On the extracted cell of 745cb48 the post script of the release bench fails at every point but ss_hot and ss_hot_temp_125_vdd_3.0 with "samples ... do not settle exponentially" (o1 after the release of stage 1), before and after the change alike. The residuals of that bench are then taken from its log by the same bisection replay, without the time constants. This failure belongs to the design, not to the benches.

Every uA figure moved by less than 0.25 % and every V figure by less than 0.2 mV. The time constants, the spacing ratio and the stage samples are unchanged, because their run keeps its step. The samples xrel, xtrial and decision of each trial moved by at most 0.51 mV.

## Commands

Every run used `nice -n 5`, one thread per ngspice run and a run folder of its own, from a clean work tree of the named commit built with `make all` and the project's venv.

| Table | Before | After | Command for each bench and corner |
|---|---|---|---|
| schematic | 50ad00e | ad77c36 (release from 6c36557; the two differ only in release.sp, whose bench files equal those of b015f00) | `signoff sim signoff/sar_adc.toml BENCH --corner C --samples 0 --schematic --out RUN/BENCH_C -j 1`, C in tt, ss_hot, ff_cold |
| extracted | 745cb48 (layout of the repaired comparator) | 597d6b3 for every bench but offset (its other bench files equal those of b015f00), a28e280 for offset | the same without `--schematic`, C in tt and ss_hot |
| mismatch | 745cb48 | a28e280 | `signoff sim signoff/sar_adc.toml offset --corner tt --samples 20 --seed 1 --out RUN -j 1` (extracted) |

A run at one corner also runs the at-points of the rows at that corner, which gives the points named `tt_vdd_3.6` and so on. A point whose figures equal those of another point before and after (the same supply and temperature) is listed once. Wall times are those of each point, taken from the times at which its deck and log were written.

## Not run

- The extracted comparison at ff_cold. The worst corner was taken to be ss_hot, which carries most of the open rows.
- The schematic comparison on the design of 745cb48, and the 20-sample run on the schematic after the change. The schematic 20-sample run before the change (50ad00e) took 558 s on two cores and is not compared.
- The whole CI run before the change.
- `make unit` at 745cb48, where the layout test `test_area_is_within_the_budget` failed (4750 um2 against the bound of that commit). It does not concern the benches.

### Schematic (50ad00e against ad77c36 and 6c36557)

| offset point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 54 s | 9 s | 5.9 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.061 mV |
| tt | flip_v | 1.49936 | 1.49936 | +0 mV |
| tt | residual_lsb | 0.0546875 | 0.0546875 | +0 LSB |
| tt | comp_residual_lsb | 0.0328126 | 0.0327829 | -3e-05 LSB |
| tt | comp_signed_lsb | -0.0328126 | -0.0327829 | +3e-05 LSB |
| tt | flip_found | 1 | 1 | +0 |
| ss_hot | wall time | 55 s | 5 s | 10.0 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.067 mV |
| ss_hot | flip_v | 1.49954 | 1.49954 | +0 mV |
| ss_hot | residual_lsb | 0.0390625 | 0.0390625 | +0 LSB |
| ss_hot | comp_residual_lsb | 0.0245718 | 0.0246172 | +4.5e-05 LSB |
| ss_hot | comp_signed_lsb | -0.0245718 | -0.0246172 | -4.5e-05 LSB |
| ss_hot | flip_found | 1 | 1 | +0 |
| ff_cold | wall time | 44 s | 6 s | 7.2 times shorter |
| ff_cold | xrel, xtrial, decision of every trial | | | at most 0.35 mV |
| ff_cold | flip_v | 1.49936 | 1.49936 | +0 mV |
| ff_cold | residual_lsb | 0.0546875 | 0.0546875 | +0 LSB |
| ff_cold | comp_residual_lsb | 0.0224721 | 0.0223892 | -8.3e-05 LSB |
| ff_cold | comp_signed_lsb | -0.0224721 | -0.0223892 | +8.3e-05 LSB |
| ff_cold | flip_found | 1 | 1 | +0 |
| tt_vdd_3.6 | wall time | 46 s | 6 s | 7.3 times shorter |
| tt_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.11 mV |
| tt_vdd_3.6 | flip_v | 1.49936 | 1.49936 | +0 mV |
| tt_vdd_3.6 | residual_lsb | 0.0546875 | 0.0546875 | +0 LSB |
| tt_vdd_3.6 | comp_residual_lsb | 0.0327827 | 0.0328692 | +8.6e-05 LSB |
| tt_vdd_3.6 | comp_signed_lsb | -0.0327827 | -0.0328692 | -8.6e-05 LSB |
| tt_vdd_3.6 | flip_found | 1 | 1 | +0 |
| tt_temp_-40 | wall time | 48 s | 6 s | 8.4 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.36 mV |
| tt_temp_-40 | flip_v | 1.49954 | 1.49954 | +0 mV |
| tt_temp_-40 | residual_lsb | 0.0390625 | 0.0390625 | +0 LSB |
| tt_temp_-40 | comp_residual_lsb | 0.0110634 | 0.0109619 | -0.0001 LSB |
| tt_temp_-40 | comp_signed_lsb | -0.0110634 | -0.0109619 | +0.0001 LSB |
| tt_temp_-40 | flip_found | 1 | 1 | +0 |
| ss_hot_vdd_3.6 | wall time | 56 s | 6 s | 10.0 times shorter |
| ss_hot_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.36 mV |
| ss_hot_vdd_3.6 | flip_v | 1.49936 | 1.49936 | +0 mV |
| ss_hot_vdd_3.6 | residual_lsb | 0.0546875 | 0.0546875 | +0 LSB |
| ss_hot_vdd_3.6 | comp_residual_lsb | 0.0400134 | 0.040154 | +0.00014 LSB |
| ss_hot_vdd_3.6 | comp_signed_lsb | -0.0400134 | -0.040154 | -0.00014 LSB |
| ss_hot_vdd_3.6 | flip_found | 1 | 1 | +0 |
| ff_cold_vdd_3.6 | every figure | as ff_cold | as ff_cold | |
| ss_hot_temp_-40 | wall time | 44 s | 6 s | 8.0 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.14 mV |
| ss_hot_temp_-40 | flip_v | 1.49973 | 1.49973 | +0 mV |
| ss_hot_temp_-40 | residual_lsb | 0.0234375 | 0.0234375 | +0 LSB |
| ss_hot_temp_-40 | comp_residual_lsb | 0.000647829 | 0.000557306 | -9.1e-05 LSB |
| ss_hot_temp_-40 | comp_signed_lsb | -0.000647829 | -0.000557306 | +9.1e-05 LSB |
| ss_hot_temp_-40 | flip_found | 1 | 1 | +0 |
| ff_cold_temp_-40 | every figure | as ff_cold | as ff_cold | |
| tt_temp_125_vdd_3.0 | wall time | 50 s | 7 s | 7.7 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.24 mV |
| tt_temp_125_vdd_3.0 | flip_v | 1.49918 | 1.49918 | +0 mV |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.0703125 | 0.0703125 | +0 LSB |
| tt_temp_125_vdd_3.0 | comp_residual_lsb | 0.0528493 | 0.0529027 | +5.3e-05 LSB |
| tt_temp_125_vdd_3.0 | comp_signed_lsb | -0.0528493 | -0.0529027 | -5.3e-05 LSB |
| tt_temp_125_vdd_3.0 | flip_found | 1 | 1 | +0 |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |
| ff_cold_temp_125_vdd_3.0 | wall time | 48 s | 5 s | 9.0 times shorter |
| ff_cold_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.23 mV |
| ff_cold_temp_125_vdd_3.0 | flip_v | 1.49899 | 1.49881 | -0.18 mV |
| ff_cold_temp_125_vdd_3.0 | residual_lsb | 0.0859375 | 0.101562 | +0.016 LSB |
| ff_cold_temp_125_vdd_3.0 | comp_residual_lsb | 0.0669172 | 0.0824658 | +0.016 LSB |
| ff_cold_temp_125_vdd_3.0 | comp_signed_lsb | -0.0669172 | -0.0824658 | -0.016 LSB |
| ff_cold_temp_125_vdd_3.0 | flip_found | 1 | 1 | +0 |

| memory point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 72 s | 8 s | 8.7 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.061 mV |
| tt | zero_lsb | -0.0492132 | -0.0491681 | +4.5e-05 LSB |
| tt | one_lsb | -0.0492132 | -0.0491681 | +4.5e-05 LSB |
| tt | shift_lsb | 0 | 0 | +0 LSB |
| tt | signed_shift_lsb | 0 | 0 | +0 LSB |
| ss_hot | wall time | 80 s | 9 s | 9.1 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.067 mV |
| ss_hot | zero_lsb | -0.0421826 | -0.0422575 | -7.5e-05 LSB |
| ss_hot | one_lsb | -0.0421826 | -0.0422575 | -7.5e-05 LSB |
| ss_hot | shift_lsb | 0 | 0 | +0 LSB |
| ss_hot | signed_shift_lsb | 0 | 0 | +0 LSB |
| ff_cold | wall time | 71 s | 9 s | 8.2 times shorter |
| ff_cold | xrel, xtrial, decision of every trial | | | at most 0.35 mV |
| ff_cold | zero_lsb | -0.0482348 | -0.0481312 | +0.0001 LSB |
| ff_cold | one_lsb | -0.0482348 | -0.0481312 | +0.0001 LSB |
| ff_cold | shift_lsb | 0 | 0 | +0 LSB |
| ff_cold | signed_shift_lsb | 0 | 0 | +0 LSB |

| xrange point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 2 s | 2 s | 1.2 times shorter |
| tt | x_low_v | 0.809308 | 0.809308 | +0 mV |
| tt | x_high_v | 2.28917 | 2.28917 | +0 mV |
| tt | margin_v | 0.809308 | 0.809308 | +0 mV |
| ss_hot | wall time | 2 s | 2 s | 1.1 times shorter |
| ss_hot | x_low_v | 0.638271 | 0.638271 | +0 mV |
| ss_hot | x_high_v | 2.12288 | 2.12288 | +0 mV |
| ss_hot | margin_v | 0.638271 | 0.638271 | +0 mV |
| ff_cold | wall time | 2 s | 3 s | 0.7 times shorter |
| ff_cold | x_low_v | 0.912495 | 0.912495 | +0 mV |
| ff_cold | x_high_v | 2.38625 | 2.38625 | +0 mV |
| ff_cold | margin_v | 0.912495 | 0.912495 | +0 mV |

| release point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 328 s | 41 s | 7.9 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.35 mV |
| tt | stage1_a | 1.50883 | 1.50883 | +0 mV |
| tt | stage1_b | 1.4492 | 1.4492 | +0 mV |
| tt | stage1_c | 1.42517 | 1.42517 | +0 mV |
| tt | stage2_a | 0.920121 | 0.920121 | +0 mV |
| tt | stage2_b | 1.132 | 1.132 | +0 mV |
| tt | stage2_c | 1.17801 | 1.17801 | +0 mV |
| tt | residual_lsb | 0.0492132 | 0.0491681 | -4.5e-05 LSB |
| tt | residual_100ns_lsb | 0.162108 | 0.161968 | -0.00014 LSB |
| tt | residual_50ns_lsb | 0.570423 | 0.570308 | -0.00011 LSB |
| tt | residual_20ns_lsb | 1.10374 | 1.1036 | -0.00014 LSB |
| tt | residual_10ns_lsb | 1.33848 | 1.34612 | +0.0076 LSB |
| tt | residual_5ns_lsb | 1.46353 | 1.46335 | -0.00018 LSB |
| tt | residual_2ns_lsb | 1.51827 | 1.52586 | +0.0076 LSB |
| tt | residual_1ns_lsb | 1.53367 | 1.53367 | +0 LSB |
| tt | tau1_ns | 66.0286 | 66.0286 | +0 % |
| tt | tau2_ns | 39.291 | 39.291 | +0 % |
| tt | spacing_ratio | 9.08697 | 9.08697 | +0 % |
| ss_hot | wall time | 342 s | 38 s | 9.0 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.26 mV |
| ss_hot | stage1_a | 1.27172 | 1.27172 | +0 mV |
| ss_hot | stage1_b | 1.11467 | 1.11467 | +0 mV |
| ss_hot | stage1_c | 1.0495 | 1.0495 | +0 mV |
| ss_hot | stage2_a | 0.800461 | 0.800461 | +0 mV |
| ss_hot | stage2_b | 0.948256 | 0.948256 | +0 mV |
| ss_hot | stage2_c | 0.991883 | 0.991883 | +0 mV |
| ss_hot | residual_lsb | 0.0421826 | 0.0422575 | +7.5e-05 LSB |
| ss_hot | residual_100ns_lsb | 0.710232 | 0.710366 | +0.00013 LSB |
| ss_hot | residual_50ns_lsb | 1.91466 | 1.91469 | +2.4e-05 LSB |
| ss_hot | residual_20ns_lsb | 3.24019 | 3.24019 | +0 LSB |
| ss_hot | residual_10ns_lsb | 3.76394 | 3.7639 | -4.1e-05 LSB |
| ss_hot | residual_5ns_lsb | 4.01613 | 4.0083 | -0.0078 LSB |
| ss_hot | residual_2ns_lsb | 4.12531 | 4.12546 | +0.00014 LSB |
| ss_hot | residual_1ns_lsb | 4.15655 | 4.15641 | -0.00014 LSB |
| ss_hot | tau1_ns | 68.2031 | 68.2031 | +0 % |
| ss_hot | tau2_ns | 49.1736 | 49.1736 | +0 % |
| ss_hot | spacing_ratio | 8.79726 | 8.79726 | +0 % |
| ff_cold | wall time | 345 s | 37 s | 9.3 times shorter |
| ff_cold | xrel, xtrial, decision of every trial | | | at most 0.39 mV |
| ff_cold | stage1_a | 1.64759 | 1.64759 | +0 mV |
| ff_cold | stage1_b | 1.64298 | 1.64298 | +0 mV |
| ff_cold | stage1_c | 1.64112 | 1.64112 | +0 mV |
| ff_cold | stage2_a | 1.07848 | 1.07848 | +0 mV |
| ff_cold | stage2_b | 1.35055 | 1.35055 | +0 mV |
| ff_cold | stage2_c | 1.38101 | 1.38101 | +0 mV |
| ff_cold | residual_lsb | 0.0482348 | 0.0481312 | -0.0001 LSB |
| ff_cold | residual_100ns_lsb | 0.0324372 | 0.0323569 | -8e-05 LSB |
| ff_cold | residual_50ns_lsb | 0.0532735 | 0.0533172 | +4.4e-05 LSB |
| ff_cold | residual_20ns_lsb | 0.23402 | 0.234065 | +4.5e-05 LSB |
| ff_cold | residual_10ns_lsb | 0.360133 | 0.360179 | +4.6e-05 LSB |
| ff_cold | residual_5ns_lsb | 0.438706 | 0.438801 | +9.4e-05 LSB |
| ff_cold | residual_2ns_lsb | 0.478 | 0.478095 | +9.5e-05 LSB |
| ff_cold | residual_1ns_lsb | 0.485813 | 0.485934 | +0.00012 LSB |
| ff_cold | tau1_ns | 65.9792 | 65.9792 | +0 % |
| ff_cold | tau2_ns | 27.4017 | 27.4017 | +0 % |
| ff_cold | spacing_ratio | 9.09378 | 9.09378 | +0 % |
| tt_temp_-40 | wall time | 329 s | 38 s | 8.5 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.37 mV |
| tt_temp_-40 | stage1_a | 1.7367 | 1.7367 | +0 mV |
| tt_temp_-40 | stage1_b | 1.69745 | 1.69745 | +0 mV |
| tt_temp_-40 | stage1_c | 1.67889 | 1.67889 | +0 mV |
| tt_temp_-40 | stage2_a | 1.02948 | 1.02948 | +0 mV |
| tt_temp_-40 | stage2_b | 1.2604 | 1.2604 | +0 mV |
| tt_temp_-40 | stage2_c | 1.30422 | 1.30422 | +0 mV |
| tt_temp_-40 | residual_lsb | 0.0327749 | 0.0326732 | -0.0001 LSB |
| tt_temp_-40 | residual_100ns_lsb | 0.10776 | 0.10777 | +1e-05 LSB |
| tt_temp_-40 | residual_50ns_lsb | 0.359337 | 0.359387 | +5e-05 LSB |
| tt_temp_-40 | residual_20ns_lsb | 0.674137 | 0.674105 | -3.3e-05 LSB |
| tt_temp_-40 | residual_10ns_lsb | 0.815409 | 0.815418 | +9.4e-06 LSB |
| tt_temp_-40 | residual_5ns_lsb | 0.886038 | 0.886066 | +2.8e-05 LSB |
| tt_temp_-40 | residual_2ns_lsb | 0.925136 | 0.925163 | +2.6e-05 LSB |
| tt_temp_-40 | residual_1ns_lsb | 0.925158 | 0.925163 | +4.2e-06 LSB |
| tt_temp_-40 | tau1_ns | 80.1187 | 80.1187 | +0 % |
| tt_temp_-40 | tau2_ns | 36.0977 | 36.0977 | +0 % |
| tt_temp_-40 | spacing_ratio | 7.48889 | 7.48889 | +0 % |
| ss_hot_temp_-40 | wall time | 330 s | 38 s | 8.7 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.24 mV |
| ss_hot_temp_-40 | stage1_a | 1.8109 | 1.8109 | +0 mV |
| ss_hot_temp_-40 | stage1_b | 1.70641 | 1.70641 | +0 mV |
| ss_hot_temp_-40 | stage1_c | 1.64798 | 1.64798 | +0 mV |
| ss_hot_temp_-40 | stage2_a | 0.997966 | 0.997966 | +0 mV |
| ss_hot_temp_-40 | stage2_b | 1.17135 | 1.17135 | +0 mV |
| ss_hot_temp_-40 | stage2_c | 1.22925 | 1.22925 | +0 mV |
| ss_hot_temp_-40 | residual_lsb | 0.0176393 | 0.0253523 | +0.0077 LSB |
| ss_hot_temp_-40 | residual_100ns_lsb | 0.681574 | 0.681484 | -9e-05 LSB |
| ss_hot_temp_-40 | residual_50ns_lsb | 1.30153 | 1.30149 | -4.4e-05 LSB |
| ss_hot_temp_-40 | residual_20ns_lsb | 1.84036 | 1.83249 | -0.0079 LSB |
| ss_hot_temp_-40 | residual_10ns_lsb | 2.04251 | 2.03467 | -0.0078 LSB |
| ss_hot_temp_-40 | residual_5ns_lsb | 2.12829 | 2.12826 | -2.7e-05 LSB |
| ss_hot_temp_-40 | residual_2ns_lsb | 2.15937 | 2.15934 | -2.9e-05 LSB |
| ss_hot_temp_-40 | residual_1ns_lsb | 2.16712 | 2.16712 | +0 LSB |
| ss_hot_temp_-40 | tau1_ns | 103.204 | 103.204 | +0 % |
| ss_hot_temp_-40 | tau2_ns | 54.7014 | 54.7014 | +0 % |
| ss_hot_temp_-40 | spacing_ratio | 5.81371 | 5.81371 | +0 % |
| ff_cold_temp_-40 | every figure | as ff_cold | as ff_cold | |
| tt_temp_125_vdd_3.0 | wall time | 341 s | 37 s | 9.2 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.19 mV |
| tt_temp_125_vdd_3.0 | stage1_a | 1.21312 | 1.21312 | +0 mV |
| tt_temp_125_vdd_3.0 | stage1_b | 1.14123 | 1.14123 | +0 mV |
| tt_temp_125_vdd_3.0 | stage1_c | 1.11691 | 1.11691 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_a | 0.794483 | 0.794483 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_b | 0.95703 | 0.95703 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_c | 0.986436 | 0.986436 | +0 mV |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.0657343 | 0.0657759 | +4.2e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_100ns_lsb | 0.14527 | 0.145198 | -7.2e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_50ns_lsb | 0.631317 | 0.631248 | -6.9e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_20ns_lsb | 1.40634 | 1.40625 | -8.9e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_10ns_lsb | 1.78117 | 1.78116 | -7.6e-06 LSB |
| tt_temp_125_vdd_3.0 | residual_5ns_lsb | 1.97634 | 1.98413 | +0.0078 LSB |
| tt_temp_125_vdd_3.0 | residual_2ns_lsb | 2.0775 | 2.07737 | -0.00013 LSB |
| tt_temp_125_vdd_3.0 | residual_1ns_lsb | 2.10091 | 2.10086 | -4.1e-05 LSB |
| tt_temp_125_vdd_3.0 | tau1_ns | 55.3722 | 55.3722 | +0 % |
| tt_temp_125_vdd_3.0 | tau2_ns | 35.0925 | 35.0925 | +0 % |
| tt_temp_125_vdd_3.0 | spacing_ratio | 10.8358 | 10.8358 | +0 % |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |
| ff_cold_temp_125_vdd_3.0 | wall time | 332 s | 39 s | 8.6 times shorter |
| ff_cold_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.14 mV |
| ff_cold_temp_125_vdd_3.0 | stage1_a | 1.15125 | 1.15125 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | stage1_b | 1.1353 | 1.1353 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | stage1_c | 1.13171 | 1.13171 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | stage2_a | 0.8073 | 0.8073 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | stage2_b | 0.965153 | 0.965153 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | stage2_c | 0.980666 | 0.980666 | +0 mV |
| ff_cold_temp_125_vdd_3.0 | residual_lsb | 0.0904966 | 0.0982692 | +0.0078 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_100ns_lsb | 0.0593453 | 0.0670724 | +0.0077 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_50ns_lsb | 0.0654415 | 0.0654644 | +2.3e-05 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_20ns_lsb | 0.402406 | 0.402406 | +0 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_10ns_lsb | 0.637759 | 0.645576 | +0.0078 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_5ns_lsb | 0.794375 | 0.802214 | +0.0078 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_2ns_lsb | 0.880497 | 0.880497 | +0 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_1ns_lsb | 0.903897 | 0.903952 | +5.4e-05 LSB |
| ff_cold_temp_125_vdd_3.0 | tau1_ns | 40.2599 | 40.2599 | +0 % |
| ff_cold_temp_125_vdd_3.0 | tau2_ns | 25.8629 | 25.8629 | +0 % |
| ff_cold_temp_125_vdd_3.0 | spacing_ratio | 14.9032 | 14.9032 | +0 % |

| overdrive point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 130 s | 13 s | 9.7 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.053 mV |
| tt | mid_lsb | -0.0508591 | -0.0508003 | +5.9e-05 LSB |
| tt | high_lsb | 0.27627 | 0.276335 | +6.5e-05 LSB |
| tt | low_lsb | 0.081657 | 0.0817665 | +0.00011 LSB |
| tt | residual_lsb | 0.27627 | 0.276335 | +6.5e-05 LSB |
| ss_hot | wall time | 140 s | 13 s | 10.8 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.067 mV |
| ss_hot | mid_lsb | -0.0429661 | -0.0430374 | -7.1e-05 LSB |
| ss_hot | high_lsb | 0.385342 | 0.384935 | -0.00041 LSB |
| ss_hot | low_lsb | 0.0479766 | 0.0481917 | +0.00022 LSB |
| ss_hot | residual_lsb | 0.385342 | 0.384935 | -0.00041 LSB |
| ff_cold | wall time | 125 s | 13 s | 9.3 times shorter |
| ff_cold | xrel, xtrial, decision of every trial | | | at most 0.49 mV |
| ff_cold | mid_lsb | -0.0509545 | -0.0508741 | +8e-05 LSB |
| ff_cold | high_lsb | 0.00053316 | 0.000380449 | -0.00015 LSB |
| ff_cold | low_lsb | 0.000388945 | 0.000218721 | -0.00017 LSB |
| ff_cold | residual_lsb | 0.00053316 | 0.000380449 | -0.00015 LSB |
| tt_vdd_3.6 | wall time | 119 s | 16 s | 7.5 times shorter |
| tt_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.51 mV |
| tt_vdd_3.6 | mid_lsb | -0.0508693 | -0.0587765 | -0.0079 LSB |
| tt_vdd_3.6 | high_lsb | 0.301698 | 0.294014 | -0.0077 LSB |
| tt_vdd_3.6 | low_lsb | 0.0738049 | 0.0817424 | +0.0079 LSB |
| tt_vdd_3.6 | residual_lsb | 0.301698 | 0.294014 | -0.0077 LSB |
| tt_temp_-40 | wall time | 113 s | 13 s | 9.0 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.17 mV |
| tt_temp_-40 | mid_lsb | -0.0351454 | -0.0350007 | +0.00014 LSB |
| tt_temp_-40 | high_lsb | 0.0158075 | 0.0158493 | +4.2e-05 LSB |
| tt_temp_-40 | low_lsb | 0.000274568 | 0.000146405 | -0.00013 LSB |
| tt_temp_-40 | residual_lsb | 0.0158075 | 0.0158493 | +4.2e-05 LSB |
| ss_hot_vdd_3.6 | wall time | 120 s | 12 s | 9.8 times shorter |
| ss_hot_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.11 mV |
| ss_hot_vdd_3.6 | mid_lsb | -0.0508166 | -0.0587689 | -0.008 LSB |
| ss_hot_vdd_3.6 | high_lsb | 0.418721 | 0.410435 | -0.0083 LSB |
| ss_hot_vdd_3.6 | low_lsb | 0.0479082 | 0.0558818 | +0.008 LSB |
| ss_hot_vdd_3.6 | residual_lsb | 0.418721 | 0.410435 | -0.0083 LSB |
| ff_cold_vdd_3.6 | every figure | as ff_cold | as ff_cold | |
| ss_hot_temp_-40 | wall time | 119 s | 12 s | 10.0 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.25 mV |
| ss_hot_temp_-40 | mid_lsb | -0.0195376 | -0.0272127 | -0.0077 LSB |
| ss_hot_temp_-40 | high_lsb | 0.106557 | 0.114183 | +0.0076 LSB |
| ss_hot_temp_-40 | low_lsb | 0.00849289 | 0.00842264 | -7e-05 LSB |
| ss_hot_temp_-40 | residual_lsb | 0.106557 | 0.114183 | +0.0076 LSB |
| ff_cold_temp_-40 | every figure | as ff_cold | as ff_cold | |
| tt_temp_125_vdd_3.0 | wall time | 116 s | 12 s | 9.4 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.24 mV |
| tt_temp_125_vdd_3.0 | mid_lsb | -0.0669691 | -0.0669768 | -7.7e-06 LSB |
| tt_temp_125_vdd_3.0 | high_lsb | 0.237241 | 0.237004 | -0.00024 LSB |
| tt_temp_125_vdd_3.0 | low_lsb | 0.0480753 | 0.0404293 | -0.0076 LSB |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.237241 | 0.237004 | -0.00024 LSB |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |
| ff_cold_temp_125_vdd_3.0 | wall time | 136 s | 13 s | 10.5 times shorter |
| ff_cold_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.041 mV |
| ff_cold_temp_125_vdd_3.0 | mid_lsb | -0.0919042 | -0.0997047 | -0.0078 LSB |
| ff_cold_temp_125_vdd_3.0 | high_lsb | 0.0116377 | 0.019985 | +0.0083 LSB |
| ff_cold_temp_125_vdd_3.0 | low_lsb | 0.000293636 | 0.00755102 | +0.0073 LSB |
| ff_cold_temp_125_vdd_3.0 | residual_lsb | 0.0116377 | 0.019985 | +0.0083 LSB |

| hold point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 12 s | 2 s | 4.8 times shorter |
| tt | xrel | 1.55227 | 1.55226 | -0.01 mV |
| tt | xback | 1.55229 | 1.55228 | -0.012 mV |
| tt | xstep | 1.55774 | 1.55773 | -0.012 mV |
| tt | residue_per_lsb_mv | 5.446 | 5.446 | +0 % |
| tt | drift_lsb | 0.0034888 | 0.00312156 | -0.00037 LSB |
| ss_hot | wall time | 12 s | 2 s | 6.5 times shorter |
| ss_hot | xrel | 1.38234 | 1.38233 | -0.016 mV |
| ss_hot | xback | 1.38237 | 1.38235 | -0.018 mV |
| ss_hot | xstep | 1.38796 | 1.38794 | -0.018 mV |
| ss_hot | residue_per_lsb_mv | 5.595 | 5.595 | +0 % |
| ss_hot | drift_lsb | 0.00375335 | 0.00339589 | -0.00036 LSB |
| ff_cold | wall time | 12 s | 2 s | 5.7 times shorter |
| ff_cold | xrel | 1.65393 | 1.65393 | +0.002 mV |
| ff_cold | xback | 1.65395 | 1.65395 | +0 mV |
| ff_cold | xstep | 1.65921 | 1.65921 | +0 mV |
| ff_cold | residue_per_lsb_mv | 5.259 | 5.259 | +0 % |
| ff_cold | drift_lsb | 0.00323255 | 0.00285225 | -0.00038 LSB |

| current point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 26 s | 4 s | 6.3 times shorter |
| tt | supply_ua | 3.59658 | 3.59151 | -0.14 % |
| ss_hot | wall time | 26 s | 3 s | 7.8 times shorter |
| ss_hot | supply_ua | 4.0032 | 3.99684 | -0.16 % |
| ff_cold | wall time | 26 s | 4 s | 6.1 times shorter |
| ff_cold | supply_ua | 4.12778 | 4.13754 | +0.24 % |
| tt_vdd_3.6 | wall time | 30 s | 4 s | 8.6 times shorter |
| tt_vdd_3.6 | supply_ua | 3.77683 | 3.77602 | -0.021 % |
| ss_hot_vdd_3.6 | wall time | 27 s | 3 s | 7.8 times shorter |
| ss_hot_vdd_3.6 | supply_ua | 4.38282 | 4.38358 | +0.017 % |
| ff_cold_vdd_3.6 | every figure | as ff_cold | as ff_cold | |
| tt_temp_125_vdd_3.0 | wall time | 29 s | 4 s | 7.3 times shorter |
| tt_temp_125_vdd_3.0 | supply_ua | 4.40586 | 4.40566 | -0.0046 % |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |
| ff_cold_temp_125_vdd_3.0 | wall time | 29 s | 3 s | 8.4 times shorter |
| ff_cold_temp_125_vdd_3.0 | supply_ua | 4.88013 | 4.88201 | +0.038 % |

| startup point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 3 s | 2 s | 1.5 times shorter |
| tt | fast_ua | 4.3974 | 4.3974 | +0 % |
| tt | slow_ua | 4.3974 | 4.3974 | +0 % |
| tt | held_ua | 4.3974 | 4.3974 | +0 % |
| tt | supply_ua | 4.3974 | 4.3974 | +0 % |
| ss_hot | wall time | 2 s | 2 s | 0.9 times shorter |
| ss_hot | fast_ua | 4.92148 | 4.92148 | +0 % |
| ss_hot | slow_ua | 4.92148 | 4.92148 | +0 % |
| ss_hot | held_ua | 4.92151 | 4.92151 | +0 % |
| ss_hot | supply_ua | 4.92148 | 4.92148 | +0 % |
| ff_cold | wall time | 2 s | 2 s | 1.0 times shorter |
| ff_cold | fast_ua | 4.84566 | 4.84566 | +0 % |
| ff_cold | slow_ua | 4.84559 | 4.84559 | +0 % |
| ff_cold | held_ua | 4.8456 | 4.8456 | +0 % |
| ff_cold | supply_ua | 4.84559 | 4.84559 | +0 % |

### Extracted cell (745cb48 against 597d6b3 and a28e280), tt and ss_hot

| offset point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 67 s | 10 s | 6.4 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.29 mV |
| tt | flip_v | 1.49918 | 1.49918 | +0 mV |
| tt | residual_lsb | 0.0703125 | 0.0703125 | +0 LSB |
| tt | comp_residual_lsb | 0.0476725 | 0.047834 | +0.00016 LSB |
| tt | comp_signed_lsb | -0.0476725 | -0.047834 | -0.00016 LSB |
| tt | flip_found | 1 | 1 | +0 |
| ss_hot | wall time | 87 s | 12 s | 7.5 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.12 mV |
| ss_hot | flip_v | 1.49936 | 1.49936 | +0 mV |
| ss_hot | residual_lsb | 0.0546875 | 0.0546875 | +0 LSB |
| ss_hot | comp_residual_lsb | 0.0388808 | 0.0388806 | -1.7e-07 LSB |
| ss_hot | comp_signed_lsb | -0.0388808 | -0.0388806 | +1.7e-07 LSB |
| ss_hot | flip_found | 1 | 1 | +0 |
| tt_vdd_3.6 | wall time | 73 s | 10 s | 7.5 times shorter |
| tt_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.17 mV |
| tt_vdd_3.6 | flip_v | 1.49918 | 1.49918 | +0 mV |
| tt_vdd_3.6 | residual_lsb | 0.0703125 | 0.0703125 | +0 LSB |
| tt_vdd_3.6 | comp_residual_lsb | 0.0486089 | 0.0485636 | -4.5e-05 LSB |
| tt_vdd_3.6 | comp_signed_lsb | -0.0486089 | -0.0485636 | +4.5e-05 LSB |
| tt_vdd_3.6 | flip_found | 1 | 1 | +0 |
| tt_temp_-40 | wall time | 78 s | 9 s | 8.5 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.037 mV |
| tt_temp_-40 | flip_v | 1.49973 | 1.49973 | +0 mV |
| tt_temp_-40 | residual_lsb | 0.0234375 | 0.0234375 | +0 LSB |
| tt_temp_-40 | comp_residual_lsb | 0.00633789 | 0.00625539 | -8.3e-05 LSB |
| tt_temp_-40 | comp_signed_lsb | 0.00633789 | 0.00625539 | -8.3e-05 LSB |
| tt_temp_-40 | flip_found | 1 | 1 | +0 |
| ss_hot_vdd_3.6 | wall time | 83 s | 8 s | 11.0 times shorter |
| ss_hot_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.27 mV |
| ss_hot_vdd_3.6 | flip_v | 1.49918 | 1.49918 | +0 mV |
| ss_hot_vdd_3.6 | residual_lsb | 0.0703125 | 0.0703125 | +0 LSB |
| ss_hot_vdd_3.6 | comp_residual_lsb | 0.0548228 | 0.0548079 | -1.5e-05 LSB |
| ss_hot_vdd_3.6 | comp_signed_lsb | -0.0548228 | -0.0548079 | +1.5e-05 LSB |
| ss_hot_vdd_3.6 | flip_found | 1 | 1 | +0 |
| ss_hot_temp_-40 | wall time | 78 s | 12 s | 6.5 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.16 mV |
| ss_hot_temp_-40 | flip_v | 1.50009 | 1.50009 | +0 mV |
| ss_hot_temp_-40 | residual_lsb | 0.0078125 | 0.0078125 | +0 LSB |
| ss_hot_temp_-40 | comp_residual_lsb | 0.0283482 | 0.0284718 | +0.00012 LSB |
| ss_hot_temp_-40 | comp_signed_lsb | -0.0283482 | -0.0284718 | -0.00012 LSB |
| ss_hot_temp_-40 | flip_found | 1 | 1 | +0 |
| tt_temp_125_vdd_3.0 | wall time | 85 s | 8 s | 10.3 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.088 mV |
| tt_temp_125_vdd_3.0 | flip_v | 1.49918 | 1.49918 | +0 mV |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.0703125 | 0.0703125 | +0 LSB |
| tt_temp_125_vdd_3.0 | comp_residual_lsb | 0.0518324 | 0.0520372 | +0.0002 LSB |
| tt_temp_125_vdd_3.0 | comp_signed_lsb | -0.0518324 | -0.0520372 | -0.0002 LSB |
| tt_temp_125_vdd_3.0 | flip_found | 1 | 1 | +0 |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |

| memory point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 118 s | 16 s | 7.2 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.29 mV |
| tt | zero_lsb | -0.0681079 | -0.0681998 | -9.2e-05 LSB |
| tt | one_lsb | -0.0681079 | -0.0681998 | -9.2e-05 LSB |
| tt | shift_lsb | 0 | 0 | +0 LSB |
| tt | signed_shift_lsb | 0 | 0 | +0 LSB |
| ss_hot | wall time | 103 s | 18 s | 5.7 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.12 mV |
| ss_hot | zero_lsb | -0.0592775 | -0.0592544 | +2.3e-05 LSB |
| ss_hot | one_lsb | -0.0592775 | -0.0592544 | +2.3e-05 LSB |
| ss_hot | shift_lsb | 0 | 0 | +0 LSB |
| ss_hot | signed_shift_lsb | 0 | 0 | +0 LSB |

| xrange point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 2 s | 3 s | 0.7 times shorter |
| tt | x_low_v | 0.815559 | 0.815559 | +0 mV |
| tt | x_high_v | 2.28432 | 2.28432 | +0 mV |
| tt | margin_v | 0.815559 | 0.815559 | +0 mV |
| ss_hot | wall time | 2 s | 3 s | 0.7 times shorter |
| ss_hot | x_low_v | 0.648959 | 0.648959 | +0 mV |
| ss_hot | x_high_v | 2.12431 | 2.12431 | +0 mV |
| ss_hot | margin_v | 0.648959 | 0.648959 | +0 mV |

| release point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 357 s | 57 s | 6.2 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.42 mV |
| tt | stage1_a | 1.51691 | 1.51691 | +0 mV |
| tt | stage1_b | 1.50888 | 1.50888 | +0 mV |
| tt | stage1_c | 1.49141 | 1.49141 | +0 mV |
| tt | stage2_a | 0.894922 | 0.894922 | +0 mV |
| tt | stage2_b | 1.2274 | 1.2274 | +0 mV |
| tt | stage2_c | 1.40485 | 1.40485 | +0 mV |
| tt | residual_lsb | 0.0681079 | 0.0681998 | +9.2e-05 LSB |
| tt | residual_100ns_lsb | 0.657299 | 0.649603 | -0.0077 LSB |
| tt | residual_50ns_lsb | 1.09399 | 1.07795 | -0.016 LSB |
| tt | residual_20ns_lsb | 1.34514 | 1.3372 | -0.0079 LSB |
| tt | residual_10ns_lsb | 1.45422 | 1.44638 | -0.0078 LSB |
| tt | residual_5ns_lsb | 1.56423 | 1.56422 | -1e-05 LSB |
| tt | residual_2ns_lsb | 1.66555 | 1.65763 | -0.0079 LSB |
| tt | residual_1ns_lsb | 1.71976 | 1.71994 | +0.00018 LSB |
| tt | post | fails: samples 1.51691, 1.50888, 1.49141 V do not settle exponentially | fails: samples 1.51691, 1.50888, 1.49141 V do not settle exponentially | |
| ss_hot | wall time | 432 s | 60 s | 7.2 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.099 mV |
| ss_hot | stage1_a | 1.31438 | 1.31438 | +0 mV |
| ss_hot | stage1_b | 1.24411 | 1.24411 | +0 mV |
| ss_hot | stage1_c | 1.19018 | 1.19018 | +0 mV |
| ss_hot | stage2_a | 0.801025 | 0.801025 | +0 mV |
| ss_hot | stage2_b | 1.04775 | 1.04775 | +0 mV |
| ss_hot | stage2_c | 1.18385 | 1.18385 | +0 mV |
| ss_hot | residual_lsb | 0.0592775 | 0.0592544 | -2.3e-05 LSB |
| ss_hot | residual_100ns_lsb | 1.62539 | 1.61762 | -0.0078 LSB |
| ss_hot | residual_50ns_lsb | 2.57937 | 2.57161 | -0.0078 LSB |
| ss_hot | residual_20ns_lsb | 3.24696 | 3.24697 | +9.5e-06 LSB |
| ss_hot | residual_10ns_lsb | 3.51148 | 3.50392 | -0.0076 LSB |
| ss_hot | residual_5ns_lsb | 3.68282 | 3.67501 | -0.0078 LSB |
| ss_hot | residual_2ns_lsb | 3.79957 | 3.79168 | -0.0079 LSB |
| ss_hot | residual_1ns_lsb | 3.85394 | 3.85393 | -8.5e-06 LSB |
| ss_hot | tau1_ns | 226.727 | 226.727 | +0 % |
| ss_hot | tau2_ns | 100.851 | 100.851 | +0 % |
| ss_hot | spacing_ratio | 2.64635 | 2.64635 | +0 % |
| tt_temp_-40 | wall time | 412 s | 57 s | 7.3 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.34 mV |
| tt_temp_-40 | stage1_a | 1.74582 | 1.74582 | +0 mV |
| tt_temp_-40 | stage1_b | 1.7539 | 1.7539 | +0 mV |
| tt_temp_-40 | stage1_c | 1.74737 | 1.74737 | +0 mV |
| tt_temp_-40 | stage2_a | 1.00284 | 1.00284 | +0 mV |
| tt_temp_-40 | stage2_b | 1.3759 | 1.3759 | +0 mV |
| tt_temp_-40 | stage2_c | 1.57257 | 1.57257 | +0 mV |
| tt_temp_-40 | residual_lsb | 0.0292858 | 0.0291979 | -8.8e-05 LSB |
| tt_temp_-40 | residual_100ns_lsb | 0.359437 | 0.343714 | -0.016 LSB |
| tt_temp_-40 | residual_50ns_lsb | 0.600661 | 0.584756 | -0.016 LSB |
| tt_temp_-40 | residual_20ns_lsb | 0.711362 | 0.703507 | -0.0079 LSB |
| tt_temp_-40 | residual_10ns_lsb | 0.75076 | 0.73488 | -0.016 LSB |
| tt_temp_-40 | residual_5ns_lsb | 0.815112 | 0.799425 | -0.016 LSB |
| tt_temp_-40 | residual_2ns_lsb | 0.894165 | 0.886368 | -0.0078 LSB |
| tt_temp_-40 | residual_1ns_lsb | 0.941858 | 0.941774 | -8.4e-05 LSB |
| tt_temp_-40 | post | fails: samples 1.74582, 1.7539, 1.74737 V do not settle exponentially | fails: samples 1.74582, 1.7539, 1.74737 V do not settle exponentially | |
| ss_hot_temp_-40 | wall time | 423 s | 58 s | 7.3 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.47 mV |
| ss_hot_temp_-40 | stage1_a | 1.83328 | 1.83328 | +0 mV |
| ss_hot_temp_-40 | stage1_b | 1.80736 | 1.80736 | +0 mV |
| ss_hot_temp_-40 | stage1_c | 1.7787 | 1.7787 | +0 mV |
| ss_hot_temp_-40 | stage2_a | 0.997687 | 0.997687 | +0 mV |
| ss_hot_temp_-40 | stage2_b | 1.26827 | 1.26827 | +0 mV |
| ss_hot_temp_-40 | stage2_c | 1.44404 | 1.44404 | +0 mV |
| ss_hot_temp_-40 | residual_lsb | 0.0176456 | 0.0176216 | -2.4e-05 LSB |
| ss_hot_temp_-40 | residual_100ns_lsb | 1.00611 | 0.998408 | -0.0077 LSB |
| ss_hot_temp_-40 | residual_50ns_lsb | 1.40145 | 1.39386 | -0.0076 LSB |
| ss_hot_temp_-40 | residual_20ns_lsb | 1.61948 | 1.61168 | -0.0078 LSB |
| ss_hot_temp_-40 | residual_10ns_lsb | 1.70421 | 1.69673 | -0.0075 LSB |
| ss_hot_temp_-40 | residual_5ns_lsb | 1.7733 | 1.76564 | -0.0077 LSB |
| ss_hot_temp_-40 | residual_2ns_lsb | 1.83438 | 1.81915 | -0.015 LSB |
| ss_hot_temp_-40 | residual_1ns_lsb | 1.8496 | 1.84949 | -0.0001 LSB |
| ss_hot_temp_-40 | post | fails: samples 1.83328, 1.80736, 1.7787 V do not settle exponentially | fails: samples 1.83328, 1.80736, 1.7787 V do not settle exponentially | |
| tt_temp_125_vdd_3.0 | wall time | 401 s | 62 s | 6.5 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.15 mV |
| tt_temp_125_vdd_3.0 | stage1_a | 1.23148 | 1.23148 | +0 mV |
| tt_temp_125_vdd_3.0 | stage1_b | 1.21071 | 1.21071 | +0 mV |
| tt_temp_125_vdd_3.0 | stage1_c | 1.18815 | 1.18815 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_a | 0.781843 | 0.781843 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_b | 1.0696 | 1.0696 | +0 mV |
| tt_temp_125_vdd_3.0 | stage2_c | 1.20483 | 1.20483 | +0 mV |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.0752516 | 0.075435 | +0.00018 LSB |
| tt_temp_125_vdd_3.0 | residual_100ns_lsb | 0.659325 | 0.651419 | -0.0079 LSB |
| tt_temp_125_vdd_3.0 | residual_50ns_lsb | 1.2417 | 1.2416 | -9.4e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_20ns_lsb | 1.66393 | 1.65617 | -0.0078 LSB |
| tt_temp_125_vdd_3.0 | residual_10ns_lsb | 1.84318 | 1.83548 | -0.0077 LSB |
| tt_temp_125_vdd_3.0 | residual_5ns_lsb | 1.99127 | 1.9835 | -0.0078 LSB |
| tt_temp_125_vdd_3.0 | residual_2ns_lsb | 2.11532 | 2.10759 | -0.0077 LSB |
| tt_temp_125_vdd_3.0 | residual_1ns_lsb | 2.17742 | 2.17748 | +6.6e-05 LSB |
| tt_temp_125_vdd_3.0 | post | fails: samples 1.23148, 1.21071, 1.18815 V do not settle exponentially | fails: samples 1.23148, 1.21071, 1.18815 V do not settle exponentially | |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |

| overdrive point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 187 s | 24 s | 7.9 times shorter |
| tt | xrel, xtrial, decision of every trial | | | at most 0.29 mV |
| tt | mid_lsb | -0.0674242 | -0.0675531 | -0.00013 LSB |
| tt | high_lsb | 0.233567 | 0.233552 | -1.5e-05 LSB |
| tt | low_lsb | 0.40755 | 0.400194 | -0.0074 LSB |
| tt | residual_lsb | 0.40755 | 0.400194 | -0.0074 LSB |
| ss_hot | wall time | 189 s | 27 s | 7.1 times shorter |
| ss_hot | xrel, xtrial, decision of every trial | | | at most 0.1 mV |
| ss_hot | mid_lsb | -0.0591851 | -0.059152 | +3.3e-05 LSB |
| ss_hot | high_lsb | 0.253502 | 0.253211 | -0.00029 LSB |
| ss_hot | low_lsb | 0.293172 | 0.292555 | -0.00062 LSB |
| ss_hot | residual_lsb | 0.293172 | 0.292555 | -0.00062 LSB |
| tt_vdd_3.6 | wall time | 195 s | 25 s | 7.7 times shorter |
| tt_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.25 mV |
| tt_vdd_3.6 | mid_lsb | -0.0758074 | -0.0757119 | +9.5e-05 LSB |
| tt_vdd_3.6 | high_lsb | 0.242843 | 0.24311 | +0.00027 LSB |
| tt_vdd_3.6 | low_lsb | 0.439089 | 0.431562 | -0.0075 LSB |
| tt_vdd_3.6 | residual_lsb | 0.439089 | 0.431562 | -0.0075 LSB |
| tt_temp_-40 | wall time | 178 s | 22 s | 8.1 times shorter |
| tt_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.16 mV |
| tt_temp_-40 | mid_lsb | -0.028458 | -0.0282763 | +0.00018 LSB |
| tt_temp_-40 | high_lsb | 0.173601 | 0.173925 | +0.00032 LSB |
| tt_temp_-40 | low_lsb | 0.334735 | 0.326677 | -0.0081 LSB |
| tt_temp_-40 | residual_lsb | 0.334735 | 0.326677 | -0.0081 LSB |
| ss_hot_vdd_3.6 | wall time | 203 s | 23 s | 8.7 times shorter |
| ss_hot_vdd_3.6 | xrel, xtrial, decision of every trial | | | at most 0.21 mV |
| ss_hot_vdd_3.6 | mid_lsb | -0.0670612 | -0.0670281 | +3.3e-05 LSB |
| ss_hot_vdd_3.6 | high_lsb | 0.294082 | 0.29428 | +0.0002 LSB |
| ss_hot_vdd_3.6 | low_lsb | 0.356804 | 0.349008 | -0.0078 LSB |
| ss_hot_vdd_3.6 | residual_lsb | 0.356804 | 0.349008 | -0.0078 LSB |
| ss_hot_temp_-40 | wall time | 195 s | 21 s | 9.2 times shorter |
| ss_hot_temp_-40 | xrel, xtrial, decision of every trial | | | at most 0.16 mV |
| ss_hot_temp_-40 | mid_lsb | 0.0124178 | 0.0124138 | -4e-06 LSB |
| ss_hot_temp_-40 | high_lsb | 0.530496 | 0.530492 | -4e-06 LSB |
| ss_hot_temp_-40 | low_lsb | 0.710021 | 0.718127 | +0.0081 LSB |
| ss_hot_temp_-40 | residual_lsb | 0.710021 | 0.718127 | +0.0081 LSB |
| tt_temp_125_vdd_3.0 | wall time | 189 s | 25 s | 7.6 times shorter |
| tt_temp_125_vdd_3.0 | xrel, xtrial, decision of every trial | | | at most 0.088 mV |
| tt_temp_125_vdd_3.0 | mid_lsb | -0.0754295 | -0.0756121 | -0.00018 LSB |
| tt_temp_125_vdd_3.0 | high_lsb | 0.0360073 | 0.0357725 | -0.00023 LSB |
| tt_temp_125_vdd_3.0 | low_lsb | 0.127895 | 0.127856 | -4e-05 LSB |
| tt_temp_125_vdd_3.0 | residual_lsb | 0.127895 | 0.127856 | -4e-05 LSB |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |

| hold point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 19 s | 4 s | 4.3 times shorter |
| tt | xrel | 1.55299 | 1.55299 | -0.003 mV |
| tt | xback | 1.55306 | 1.55306 | -0.003 mV |
| tt | xstep | 1.5584 | 1.55839 | -0.003 mV |
| tt | residue_per_lsb_mv | 5.34 | 5.34 | +0 % |
| tt | drift_lsb | 0.0125468 | 0.0125468 | +0 LSB |
| ss_hot | wall time | 16 s | 3 s | 6.4 times shorter |
| ss_hot | xrel | 1.3883 | 1.3883 | +0.001 mV |
| ss_hot | xback | 1.38835 | 1.38835 | +0 mV |
| ss_hot | xstep | 1.39385 | 1.39385 | +0 mV |
| ss_hot | residue_per_lsb_mv | 5.501 | 5.501 | +0 % |
| ss_hot | drift_lsb | 0.00763498 | 0.00745319 | -0.00018 LSB |

| current point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 45 s | 5 s | 9.4 times shorter |
| tt | supply_ua | 4.08825 | 4.09288 | +0.11 % |
| ss_hot | wall time | 40 s | 7 s | 5.9 times shorter |
| ss_hot | supply_ua | 4.70461 | 4.70638 | +0.038 % |
| tt_vdd_3.6 | wall time | 40 s | 5 s | 8.7 times shorter |
| tt_vdd_3.6 | supply_ua | 4.28425 | 4.28484 | +0.014 % |
| ss_hot_vdd_3.6 | wall time | 42 s | 6 s | 6.7 times shorter |
| ss_hot_vdd_3.6 | supply_ua | 5.30368 | 5.3091 | +0.1 % |
| tt_temp_125_vdd_3.0 | wall time | 44 s | 5 s | 8.6 times shorter |
| tt_temp_125_vdd_3.0 | supply_ua | 5.21935 | 5.22151 | +0.041 % |
| ss_hot_temp_125_vdd_3.0 | every figure | as ss_hot | as ss_hot | |

| startup point | Figure | Before | After | Difference |
|---|---|---|---|---|
| tt | wall time | 2 s | 3 s | 0.6 times shorter |
| tt | fast_ua | 4.94336 | 4.94336 | +0 % |
| tt | slow_ua | 4.94335 | 4.94335 | +0 % |
| tt | held_ua | 4.94335 | 4.94335 | +0 % |
| tt | supply_ua | 4.94335 | 4.94335 | +0 % |
| ss_hot | wall time | 2 s | 3 s | 0.7 times shorter |
| ss_hot | fast_ua | 5.51254 | 5.51254 | +0 % |
| ss_hot | slow_ua | 5.51254 | 5.51254 | +0 % |
| ss_hot | held_ua | 5.51254 | 5.51254 | +0 % |
| ss_hot | supply_ua | 5.51254 | 5.51254 | +0 % |
