# dacsw: input switch and bottom-plate drivers

dacsw drives the bottom plates of the capacitor array capdac. The bottom plate of C1 (c1) follows vin through a transmission gate (xin, xip) while smp is high and is pulled to vss by a stack of two nfets (xig0, xig1) while conv is high. Between the fall of smp and the rise of conv the plate floats and holds the sample. Each of the plates d7 to d3 is driven by an inverter between vref and vss (xd7n, xd7p and so on), which is itself driven from its bit input through an inverter on vdd, so that a plate is at vref while its bit is high. The plate of the LSB capacitor (lsb) is connected to the tap of the resistor string (tap) by a transmission gate while conv is high and held at vss by an nfet while it is low. The cell contains only nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, and its sizes are the section dacsw of design/sizes.yaml.

The input switch is a transmission gate of an nfet and a pfet of 1.05 um by 0.5 um (xin, xip). Each device has a dummy of 0.42 um by 0.5 um, 0.4 of its channel, with drain and source on c1 (xidn, xidp), driven in antiphase, which takes back part of the charge that the switch leaves on c1 when it opens (section Injection of the input switch). The nfet to vss is a stack of two (0.6 um by 0.5 um each) because c1 floats for more than a microsecond at 125 C. A single nfet of 0.42 um by 0.5 um leaked enough charge off c1 at ff with 3.0 V and 125 C to move the comparator-only residual to 0.19 LSB, and a single nfet of 0.42 um by 1.0 um left c1 2.75 mV from vss 100 ns after the first trial at ss_hot (1/8 LSB is 1.46 mV). These runs were made on the working tree during this design and are not kept.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | logic supply, 3.0 V to 3.6 V, and the n-well of every pfet |
| vss | ground | |
| vref | reference input | 3.0 V, the high level of the plates d7 to d3 |
| vin | analog input | 0 V to vref, sampled on c1 |
| tap | analog input | output of the resistor string rdac for the LSB capacitor |
| smp | input | high while c1 follows vin |
| conv | input | high from the first trial to the end of the conversion: c1 on vss and lsb on tap |
| b7 to b3 | inputs | bits of the SAR register; a high bit puts its plate on vref |
| c1 | output | bottom plate of C1 |
| d7 to d3 | outputs | bottom plates of the binary capacitors |
| lsb | output | bottom plate of the LSB capacitor |

smp and conv must never be high together, because vin would then be shorted to vss through the input switch and the stack. The testbenches open the input switch gap0 (450 ns) before the first-stage auto-zero switch of the comparator and raise conv at the first trial, after the last release.

## Levels and device stress

Every digital input swings between vss and vdd, while vref is 3.0 V at every corner. When a bit is high, its inverter puts the driver's gates at vss, and the pfet has its source at vref, 3.0 V of gate drive. When a bit is low, the gates are at vdd, up to 0.6 V above the pfet's source, which turns it further off, and the nfet has the whole of vdd as gate drive. The n-well of every pfet is on vdd, at or above each of its terminals, so that no well junction is forward-biased in the steady state. No terminal of any device lies more than the larger of vdd and vref (3.6 V) from another in the steady state, against the 5 V gate and 10.5 V drain ratings of the g5v0d10v5 devices. During the edges of the trials the plates are pushed beyond the rails through the array, which the drive bench records as the lowest and highest plate level. These excursions stay below a diode drop, at most 0.29 V beyond a rail (section Figures).

Every driver is fully on and the opposite device fully off at every corner, because each plate reaches the level it is driven to within 1/8 LSB in the settling window (row dacsw_settle). A driver that was partly off, or whose opposite device conducted, would leave its plate away from vref or vss and fail that row.

## Figures

The figures are from `signoff run signoff/sar_adc.toml` after `make all` on the tree of commit 8c59a3a, with the extracted comparator, capdac and dacsw at the four corners without mismatch (sf_cold is sf at 3.6 V and -40 C with low passives). The cell measures 19.28 um by 45.13 um (870 um2, dacsw.area_um2 of the same run), and its DRC, LVS and extraction pass. Every dacsw row is met at these corners except dacsw_moving_ss_cold, which stands on the pending list (section Crossings and mismatch).

| Row | Limit | tt | ss_hot | ff_cold | sf_cold | Bench |
|---|---|---|---|---|---|---|
| dacsw_track | 0.125 LSB | 0.00002 | 0.0009 | 0.00001 | 0.00001 | track |
| dacsw_settle | 0.125 LSB | 0.0008 | 0.0044 | 0.0004 | 0.0005 | drive |
| dacsw_injection | 0.1 LSB | 0.019 | 0.008 | 0.045 | 0.080 (row dacsw_injection_sf_cold) | injection |
| dacsw_aperture | 60 ns | 34.3 | 56.1 | 20.5 | 24.9 | moving |
| dacsw_moving | 0.125 LSB | 0.061 | 0.108 | 0.038 | 0.038 | moving |
| dacsw_aperture_ss_cold | 60 ns | | 57.2 at -40 C | | | moving |
| dacsw_moving_ss_cold | 0.125 LSB | | 0.183 at -40 C (missed) | | | moving |

The decks echo their readings with six significant digits, about 10 uV near 3 V (0.001 LSB), which sets the resolution of the smallest figures of the table.

The aperture delay is the time by which the sample lags the input at the opening of the input switch. While the input moves, C1 drives a current of C1 times the slope into X, which stage 1 sinks or sources through its auto-zero switch, and the level that X holds moves by that current over the conductance that holds it. In the sign-off run of commit 5bbf508, with the switch of 0.84 um, the shifts of the flip at ss_hot are 0.91 LSB and -0.98 LSB at +0.19 V/us and -0.19 V/us, and 1.80 LSB and -2.02 LSB at +0.38 V/us and -0.38 V/us. At 0.38 V/us the current through C1 is 0.24 uA, a sizeable part of the current of stage 1, so the shifts of the two signs differ, and that difference is most of dacsw_moving. Both rows depend on the current of stage 1 at ss_hot, which the comparator's current row bounds at ff_cold with 3.0 V and 125 C. The runs that set it, each `signoff sim signoff/sar_adc.toml moving --corner ss_hot --samples 0` on a copy of the tree of commit 626acf8 with the sizes changed as given, are these:

| Change from the sizes of commit 626acf8 | dacsw_aperture at ss_hot | dacsw_moving at ss_hot | comparator current at ff_cold, 3.0 V, 125 C |
|---|---|---|---|
| none (first-stage line 3.0 um long) | 73.3 ns | 0.155 LSB | 7.08 uA |
| first-stage auto-zero nfet 0.84 um wide | 72.7 ns | 0.155 LSB | not run |
| first-stage line 3.75 um long | 62.9 ns | 0.117 LSB | not run |
| first-stage line 4.0 um long, c1 stack of 0.6 um | 58.8 ns | 0.108 LSB | 7.93 uA |
| first-stage line 4.5 um long, c1 stack of 0.6 um | 53.3 ns | 0.075 LSB | 8.34 uA (over the 8 uA row) |

A wider auto-zero switch does not shorten the delay, so the switch's resistance is not what sets it, and a longer line, which raises the current of stage 1, does. The line of 4.0 um meets both rows and the current row, the aperture and current rows with less than 3 % to spare. The first row is from the sign-off run of commit ce48548, whose sizes are those of commit 626acf8, and the last two rows ran at ff_cold with 3.0 V and 125 C as well, for the current. The choice between the unit capacitor and the bias of stage 1 belongs to the sizer's search.

The step of c1 from the opening of the input switch to the release of stage 1 is 0.48 mV at 0.5 LSB and 0.26 mV at 255.5 LSB at tt, 0.11 mV and 0.21 mV at ss_hot, 0.83 mV and 0.30 mV at ff_cold, and 1.36 mV and 0.42 mV at sf_cold (step_low_mv and step_high_mv of the same run). Its part that does not depend on the input is an offset, which the offset row and the comparator-only residual carry. The part that does, the row dacsw_injection, is a gain error of the input, which the gain budget of 0.1 LSB carries.

The drive bench puts each plate within 0.0043 LSB (51 uV) of its level 100 ns after every edge of the trials of code 255 and code 0. At ss_hot the largest of these errors is that of c1 falling from 3.0 V at the first trial of code 255, and at tt and ff_cold that of c1 in the sixth bit cycle of code 0, while X still drifts (section Hand calculations). The plates reach -0.22 V and 3.29 V at ss_hot during the edges (plate_low_v and plate_high_v), pushed through the array by the other plates, which is 0.29 V above vref and vdd there, and return within the settling window.

The same moving bench with the old order, in which the input switch opens after the last release, shifts the flip by several LSB, the same way for a rising and a falling input, and finds no flip at all over the input range at -0.38 V/us at tt and ff_cold (*Sampling order: moving input and first-stage injection* under runs/). With the new order every series flips and the shifts of the two signs are nearly opposite.

## Injection of the input switch

Until commit 8c59a3a the switch devices were 0.84 um wide, each with a dummy of half its channel (0.42 um). Near 0 V only xin conducts and near 3.0 V only xip, so the row dacsw_injection is the difference between what the nfet and its dummy leave on c1 at the low end and what the pfet and its dummy leave at the high end. A dummy of half the channel cancels the gate overlap of its switch, but it draws its whole channel charge from c1, while the switch leaves only part of its own there (31 % to 50 % in the hand calculation below), so the nfet's dummy took back more than its switch gave. The step at 0.5 LSB was positive at every corner and largest at sf with 3.6 V and -40 C, where it reached 1.41 mV against 0.08 mV at 255.5 LSB, 0.114 LSB of dacsw_injection. The dummies are already at the least width of 0.42 um, so a smaller share of dummy means wider switch devices. The runs are each `signoff sim signoff/sar_adc.toml injection --corner C --samples 0` after `make all` on a copy of the tree of commit 72a3855 or 8c59a3a with the widths given (the cells and benches of the two commits differ only in these widths), except the first row, whose figures are from the sign-off run of commit 5bbf508 and, for sf_cold, from the crossing sf_3v6_cold of the crossing run on the cells of commit 72a3855 (the same condition; *Crossing runs* under runs/), and the sf_cold figure of the second row, which is from `signoff sim runs/crossings.toml injection --corner sf_3v6_cold --at vdd=3.6 --at temp=-40 --samples 0`.

| xin / xip (dummies 0.42 um) | tt | ss_hot | ff_cold | sf_cold | Steps at tt, 0.5 LSB and 255.5 LSB |
|---|---|---|---|---|---|
| 0.84 um / 0.84 um | 0.058 | 0.032 | 0.087 | 0.114 | +0.65 mV, -0.03 mV |
| 1.68 um / 0.84 um | 0.028 | 0.009 | 0.098 | 0.118 | -0.69 mV, -1.01 mV |
| 0.84 um / 1.26 um | 0.003 | 0.020 | 0.025 | 0.054 | +1.14 mV, +1.10 mV |
| 1.14 um / 0.98 um | 0.024 | 0.004 | 0.054 | 0.091 | +0.22 mV, -0.07 mV |
| 1.26 um / 1.05 um | 0.010 | 0.019 | 0.040 | 0.081 | +0.06 mV, -0.05 mV |
| 1.26 um / 1.26 um | 0.018 | 0.045 | 0.006 | 0.050 | +0.30 mV, +0.52 mV |
| 1.05 um / 1.05 um (the cell) | 0.019 | 0.008 | 0.045 | 0.080 | +0.48 mV, +0.26 mV |

A wider nfet alone moves both steps down by about the same amount and leaves their difference at sf_cold. A wider pfet alone cancels the difference best, but it lifts both steps at tt to 1.1 mV, and that part, which does not depend on the input, is an offset: with it the worst offset of 20 samples at tt rose from 0.117 LSB to 0.180 LSB and the comparator-only residual from 0.038 LSB to 0.074 LSB (`signoff run signoff/sar_adc.toml` on a copy of the tree of commit 8c59a3a with these widths). The offset bench without mismatch at the four corners (`signoff sim signoff/sar_adc.toml offset --corner C --samples 0`, on the same copies) then decided among the rest, because the step at mid-scale, where both devices conduct, adds to the comparator-only residual. Its row at ff_cold with 3.0 V and 125 C, comparator_residual_ff_hot, is 0.111 LSB with 1.14 um / 0.98 um and 0.128 LSB with 1.26 um / 1.05 um, both over 0.1 LSB, 0.094 LSB with 1.26 um / 1.26 um, and 0.078 LSB with 1.05 um / 1.05 um. The cell takes 1.05 um for both devices: dacsw_injection is 0.080 LSB at sf_cold and at most 0.045 LSB at the three locked corners, the worst offset of 20 samples at tt is 0.102 LSB and the comparator-only residual 0.038 LSB. In the crossing runs the comparator-only residual without mismatch reaches 0.092 LSB, at sf with 3.0 V and 125 C, where it was 0.075 LSB with the switch of 0.84 um, so the switch gives part of the margin of that row to the injection row. With 20 mismatch samples the comparator-only residual there reaches 0.151 LSB, against 0.134 LSB with the switch of 0.84 um; both miss 0.1 LSB and stand on the pending list as miss:crossing_residual_mismatch (*Crossing runs*, section Mismatch at the worst crossings).

## Crossings and mismatch

The crossing runs (*Crossing runs* under runs/) run the track, drive, injection and moving benches at the sixteen crossings of the crossing set. With the switch of 1.05 um every dacsw row is met at every crossing except dacsw_moving at ss with 3.0 V, -40 C and high passives (ss_3v0_cold). That crossing is the corner ss_hot at -40 C, so it is held in sign-off by the rows dacsw_moving_ss_cold and dacsw_aperture_ss_cold, and sf with 3.6 V and -40 C is the sign-off corner sf_cold, with the row dacsw_injection_sf_cold. The worst crossings, from the crossing run on the cells of commit 72a3855 and from the one on the cells of commit 8c59a3a, are these:

| Row | Limit | Worst crossing | Cells of 72a3855 | Cells of 8c59a3a |
|---|---|---|---|---|
| dacsw_injection | 0.1 LSB | sf_3v6_cold | 0.114 (missed) | 0.080 |
| dacsw_moving | 0.125 LSB | ss_3v0_cold | 0.178 (missed) | 0.183 (missed) |
| dacsw_aperture | 60 ns | ss_3v0_cold | 59.6 | 57.2 |
| dacsw_settle | 0.125 LSB | sf_3v0_hot | 0.0051 | 0.0051 |
| dacsw_track | 0.125 LSB | sf_3v0_hot | 0.00085 | 0.00085 |
| comparator_current | 8 uA | ss_3v0_hot_low | 7.98 | 7.98 |

### The moving input at ss with 3.0 V and -40 C

While the input switch is closed, stage 1 holds X in unity feedback and sinks or sources the current that C1 drives, C1 times the slope of the input. Its input device then carries the stage current plus or minus that current, so X moves by unequal amounts for a rising and a falling input once that current is a sizeable part of the stage current, and the fitted delay leaves the difference (section Figures). The operating point of the schematic in auto-zero (`signoff sim runs/crossings.toml op --corner N --at vdd=V --at temp=T --schematic --samples 0` for the crossings and `signoff sim signoff/sar_adc.toml op --corner C --schematic --samples 0` for the corners, on the tree of commit 8c59a3a) gives these currents:

| Condition | Bias line (uA) | Stage 1 (uA) |
|---|---|---|
| ss, 3.0 V, -40 C, high passives (ss_3v0_cold) | 0.209 | 1.28 |
| tt | 0.290 | 2.10 |
| ss_hot | 0.326 | 2.21 |
| ss, 3.0 V, 125 C, low passives (ss_3v0_hot_low) | 0.438 | 2.85 |

The beta-multiplier's current rises with temperature and falls with the resistance of its res_high_po resistor, and every mirror follows it, so over the crossing set the bias spreads by a factor of 2.1 and the comparator current from 3.92 uA (ss_3v0_cold) to 7.98 uA (ss_3v0_hot_low), a factor of 2.04. At ss_3v0_cold the 0.24 uA that C1 drives at 0.38 V/us is a fifth of the 1.28 uA of stage 1. The part that the delay does not remove grows about as the square of that ratio, so the row needs about 1.6 uA in stage 1 there to hold 10 % to spare. Raised by a longer line, the current of stage 1 rises by the same factor at ss_3v0_hot_low, about 0.74 uA more, where comparator_current is already 7.98 uA of its 8 uA. Stage 1 also has a diode-connected nfet in its source, which halves its transconductance and so doubles both the aperture delay and the moving error for the same current; the diode keeps the auto-zero level of X two gate-source voltages above vss (finding P3 of *Design review*).

The attempts, each at ss_3v0_cold unless given:

| Change | Run | dacsw_moving | dacsw_aperture | What it breaks |
|---|---|---|---|---|
| stage-1 line 4.5 um long instead of 4.0 um | `signoff sim signoff/sar_adc.toml moving --corner ss_hot --samples 0` on a copy of the tree of commit 626acf8 (section Figures) | 0.075 LSB at ss_hot | 53.3 ns at ss_hot | comparator current 8.34 uA at ff, 3.0 V, 125 C |
| latch driver tail 2 um by 2 um, stage-3 load 1 um by 4 um, replica nfet 1.0 um by 0.5 um, to give current to stage 1 | `signoff sim runs/crossings.toml overdrive current --corner N --at vdd=3.0 --at temp=T --samples 0` on a copy of the tree of commit 72a3855 | not run, the run was cut off | not run | comparator current 9.06 uA at ss_3v0_hot_low, more and not less, which was not followed further; comparator_overdrive 0.045 LSB at ss_3v0_cold |
| unit capacitor 2.5 um instead of 3.0 um (C1 of 0.71 times the area) | `signoff sim runs/crossings.toml moving current --corner ss_3v0_cold --at vdd=3.0 --at temp=-40 --samples 0` and `signoff sim signoff/sar_adc.toml offset --corner tt --samples 20` on a copy of the tree of commit 72a3855 | 0.108 LSB | 41.5 ns | the worst offset of 20 samples at tt is 0.164 LSB, met in this draw, but the worst of 20 of the C16/C1 term alone has its 99 % point at 0.255 LSB, over the offset limit of 0.25 LSB (`gumsar-sizer mismatch --unit 2.5 --segment 0.35 45`, 1000 draws, seed 7, against 0.215 LSB at 3.0 um), so the unit fails the quantile rule of the sizing |
| stage 1 without its source diode (xan1 and xad1 with their sources on vss), on the schematic | `signoff sim runs/crossings.toml moving xrange --corner N --at vdd=V --at temp=T --samples 0 --schematic` on a copy of the tree of commit 72a3855 with the comparator netlist changed, against the same run without the change | 0.084 LSB, against 0.183 LSB | 32.1 ns, against 62.3 ns | comparator_x_range at sf with 3.0 V and 125 C: X falls to -0.253 V, against 0.349 V above vss with the diode (finding P3) |
| stage 1 with its source held by a flipped voltage follower (sink 1 um by 1 um, follower and two-diode stack 0.5 um by 0.5 um, each fed by a 0.5 um by 4 um pfet from pb), with stage 3, the replica and the latch driver's tail and sink at half their current, on the schematic; the extracted runs had stack and follower of 2 um by 1 um and a 5 um MIM capacitor on the stack | `signoff sim runs/crossings.toml moving xrange current --corner ss_3v0_cold,fs_3v0_cold,ff_3v0_hot --schematic --samples 0`, and `signoff run signoff/sar_adc.toml` for the extracted cell, on working trees of this change | 0.094 LSB, against 0.206 LSB on the schematic of commit 8c59a3a | 34.0 ns, against 60.1 ns | nothing on the schematic; after extraction comparator_residual reads 0.23 LSB to 0.47 LSB at every corner and comparator_overdrive up to 0.56 LSB, because o1 couples into s1 and pb (finding V8 of *Design review*) |
| latch driver line and the line of stages 2 and 3 at half their current, stage-3 load 1 um by 4 um, replica load 0.5 um by 8 um, with stage 1 as in commit 8c59a3a, extracted | `signoff run signoff/sar_adc.toml` on a working tree of this change | not judged, the run failed first on the rows at the right | not judged | comparator_overdrive 0.180 LSB at sf_cold and 0.658 LSB at ss_hot with -40 C, comparator_spacing 4.66 at ss_hot, comparator_residual 0.278 LSB in the worst of 20 samples at tt |

The schematic run without the diode halves both figures, as the transconductance predicts, and breaks the rule that keeps the junctions on X reverse-biased. A smaller unit meets the row but costs offset, and more current in stage 1 meets it but breaks the current row at the other end of the range. The row therefore stands on the pending list as sar_adc:spec:dacsw_moving_ss_cold with 0.183 LSB. A first stage with its whole transconductance whose auto-zero level still keeps X clear of both rails was built as a flipped voltage follower in the source of stage 1 after a design review (section *Review of the change to the first stage* of *Design review*). It halved both rows on the schematic, but the follower's source and lines are nodes that the input sees with a gain of one, and the extracted cell lost the comparator-only residual through their couplings to o1, so it was not kept. A bias whose current varies less over temperature and the resistor's corners is not built. Between the unit, the first-stage bias and the offset, the choice is the sizer's (*gumsar-sizer architecture*, section Sizing), which holds each of these rows at the worst of the locked corners and of the crossing set.

### Mismatch at ss_hot

`sh runs/moving_mismatch.sh ss_hot 6067 20` runs the moving bench with 20 mismatch samples at ss_hot with seed 6067, apart from sign-off's draw, and judges the rows dacsw_aperture and dacsw_moving on each sample.

| Cells | dacsw_aperture | dacsw_moving |
|---|---|---|
| 72a3855 (switch of 0.84 um) | 51.9 ns to 69.2 ns, 9 of 20 over 60 ns | 0.070 LSB to 0.145 LSB, 2 of 20 over 0.125 LSB |
| 8c59a3a (switch of 1.05 um) | 48.7 ns to 66.8 ns, 3 of 20 over 60 ns (worst sample 60670004) | 0.061 LSB to 0.141 LSB, 2 of 20 over 0.125 LSB (worst sample 60670012) |

Without mismatch the cell has 0.108 LSB and 56.1 ns at ss_hot in the sign-off run, which leaves less to spare than the spread of the samples (a standard deviation of 0.020 LSB and 4.6 ns over these 20). Which part of the comparator or the array moves each sample was not examined. Both misses stand on the pending list as miss:dacsw_aperture_mismatch_ss_hot and miss:dacsw_moving_mismatch_ss_hot, and the same levers as at ss_3v0_cold apply.

## Hand calculations

### Settling

The hand calculation treats a plate as one resistor charging one capacitor. The resistance of a device is its large-signal average over the swing, taken as the time its DC current needs to discharge a fixed capacitor from 3.0 V to 1.46 mV (1/8 LSB), divided by that capacitance and by ln(3.0/1.46e-3) = 7.62. It comes from DC sweeps of the single devices on the kit models with the corner settings of the sign-off decks, the stack with its gate at vdd, the driver pfet with its gate at vss, its source at vref and its well at vdd, and the driver nfet with its gate at vdd. A transient discharge of 517 fF through the stack at ss_hot takes 56.6 ns, within 1 % of the 56.3 ns that the resistance gives. The load of c1 is C1 and its 40.3 fF of coupling to x, in series with everything else on x (861 fF at ss_hot, because x floats), plus the 103 fF to 104 fF between c1 and vss, the substrate, the other plates and the switch devices. The load of d7 is found in the same way. The capacitances are those of the extracted netlist, with the unit of the kit's model (19.85 fF at tt, 23.48 fF at ss_hot, 16.61 fF at ff_cold). The sweeps, the capacitance of the switch devices and the discharge are from `ngspice -b devices_CORNER.sp` and `ngspice -b devcap_CORNER.sp`, and the resistances, loads and hand times from `python3 resistance.py` and `python3 load.py CELLS CORNER` on the cells.spice of each corner of the drive run below. These are scratch files in build/hand and are not committed.

| Corner | Stack | d7 pfet | d7 nfet | Load of c1 | c1 alone, hand | c1 with d7, hand | c1, simulated |
|---|---|---|---|---|---|---|---|
| tt | 8.71 kohm | 9.77 kohm | 6.53 kohm | 458 fF | 30.4 ns | 40.0 ns | 42.2 ns |
| ss_hot | 14.30 kohm | 12.24 kohm | 10.75 kohm | 517 fF | 56.3 ns | 68.6 ns | 74.1 ns |
| ff_cold | 6.05 kohm | 7.87 kohm | 4.58 kohm | 405 fF | 18.7 ns | 25.8 ns | 27.4 ns |

The times are those from the first trial of code 255 until c1 stays within 1/8 LSB of vss. The simulated times are from a copy of benches/dacsw/drive.sp, not committed, whose control section writes v(c1) and v(d7) at a 0.05 ns step over the first two bit cycles. It was run with `signoff sim build/hand/hand.toml drivewave --corner tt,ss_hot,ff_cold --samples 0 --out build/hand/drivewave2` on the extracted cells on the tree of commit 5bbf508, and read with `python3 settling.py`. The hand figure for c1 alone falls short of the simulation by a factor of 1.3 to 1.5, because d7 rises at the same instant and both plates are coupled through x, so c1 settles with the slower mode of the network of c1, d7 and x. That mode, with the resistances of the table and the extracted capacitances, gives the column c1 with d7 within 8 % of the simulation. With the resistances at zero drain voltage (11.94 kohm for the stack and 10.57 kohm for the pfet at ss_hot) it gives a time constant of 7.58 ns, against 7.67 ns for the simulated tail of c1 between 30 mV and 3 mV.

In the hand calculation d7 alone takes 34.4 ns to rise through its pfet and 30.2 ns to fall through its nfet at ss_hot (369 fF), against 53.5 ns and 47.5 ns simulated in code 0, where c1 is held by the stack but still takes part through x. The sign-off figure settle_lsb is 0.00076 LSB at tt, 0.00432 LSB (50.6 uV) at ss_hot and 0.00036 LSB at ff_cold, from `signoff sim signoff/sar_adc.toml drive --corner tt,ss_hot,ff_cold --samples 0 --out build/hand/drive2` on the same tree. At ss_hot the largest error is that of c1 in the first bit cycle of code 255 (worst_code 1, worst_cycle 0, worst_plate 0), which is what the 3.0 V edge of c1 leaves at tdac. The simulated waveform accounts for it, since c1 reaches 1/8 LSB at 74.1 ns and falls with the 7.67 ns of its tail for the remaining 26 ns, to 50 uV. At tt and ff_cold the same edge leaves 0.24 uV and 0.03 uV. There the largest error is that of c1 100 ns into the sixth bit cycle of code 0 (worst_code 0, worst_cycle 5, worst_plate 0), 8.9 uV at tt and 4.2 uV at ff_cold, when x still drifts by 0.17 mV in 50 ns and c1 carries C1 times that slope through the stack. C1 times the slope of x at tdac, through the stack at zero drain voltage, gives 7.0 uV at tt and 3.5 uV at ff_cold. These slopes are from a second copy of the drive deck that writes v(c1) and v(x) of code 0 over the whole conversion, run with `signoff sim build/hand/hand.toml drivelate --corner tt,ss_hot,ff_cold --samples 0 --out build/hand/drivelate2` on the same tree and read with `python3 late.py`. At ss_hot the error of c1 in that cycle is 16.4 uV.

### Injection

This calculation was made for the switch of 0.84 um of commit 5bbf508 (section Injection of the input switch). When smp falls, the conducting device of the input switch gives up its channel charge Q = Cox W L (Vgs - Vt). Cox follows from toxe (11.6 nm for the nfet and 11.75 nm for the pfet, 2.98 and 2.94 fF/um2), and Vt from an operating point of the device with both ends at the input and its body at vss or vdd. Near 0 V only xin conducts, and near 3.0 V only xip. The half-width dummy on c1 draws the channel charge of half a switch (Qd) from c1 as it turns on. If the channel charge split evenly between vin and c1, the dummy would cancel it except for the lower Vt of the narrower device. The step is the net charge over the capacitance of c1 with x held by stage 1, which is 32 Cu plus 143 fF to 144 fF of extracted coupling and switch devices (779 fF at tt, 896 fF at ss_hot, 675 fF at ff_cold). The limit on one side is the step if the whole channel charge went to vin (Qd over that capacitance) or to c1 (Q - Qd over it). The operating points are from the same `ngspice -b devices_CORNER.sp`, and the hand figures from `python3 injection.py` in build/hand.

| Corner | Input | Q | Qd | Even split, hand | One side, hand | Simulated |
|---|---|---|---|---|---|---|
| tt | 0.5 LSB (xin) | 3.07 fC | 1.56 fC | +0.03 mV | ±2.00 mV | +0.65 mV |
| tt | 255.5 LSB (xip) | 2.54 fC | 1.29 fC | -0.03 mV | ±1.66 mV | -0.03 mV |
| ss_hot | 0.5 LSB (xin) | 2.77 fC | 1.40 fC | +0.02 mV | ±1.57 mV | +0.28 mV |
| ss_hot | 255.5 LSB (xip) | 2.83 fC | 1.43 fC | -0.02 mV | ±1.59 mV | -0.10 mV |
| ff_cold | 0.5 LSB (xin) | 3.43 fC | 1.74 fC | +0.04 mV | ±2.58 mV | +0.99 mV |
| ff_cold | 255.5 LSB (xip) | 2.37 fC | 1.21 fC | -0.04 mV | ±1.79 mV | -0.03 mV |

The simulated steps are step_low_mv and step_high_mv from `signoff sim signoff/sar_adc.toml injection --corner tt,ss_hot,ff_cold --samples 0 --out build/hand/injection2` on the same tree, which gives injection_lsb of 0.058, 0.032 and 0.087 LSB. The deck echoes c1 to six significant digits, so step_high_mv is resolved only to 0.01 mV. The hand figure does not predict the step within a factor of 2. Every simulated step lies within the one-sided limit, but the even split gives 0.02 mV to 0.04 mV where the simulation gives up to 0.99 mV. It matches the simulated -0.03 mV at 255.5 LSB at tt and ff_cold within that resolution, while it falls short by a factor of 13 to 24 at 0.5 LSB and by a factor of about 7 at 255.5 LSB at ss_hot. Read against Q and Qd, the simulated steps put between 31 % and 50 % of the channel charge on c1 rather than half.

The split depends on how fast the gate falls (2 ns in the testbench) against the time the channel needs to return its charge to vin, and on smpb following smp through an inverter, so that the dummy turns on after the switch has opened. The gate overlap of the switch (0.23 fF for xin, 0.76 fC at tt) is cancelled in the final charge by the two half-width overlaps of the dummy, so it shifts the step only through that timing. Note that BSIM holds about 20 % less channel charge than Cox W L (Vgs - Vt) at the same bias, which narrows the one-sided limit but does not change the even split.

The hand calculation of the injection therefore bounds the step but does not check it to a factor of 2, and this stands on the pending list as miss:dacsw_injection_hand.
