# Comparator variants and runs

These records moved here from the reference manual *Comparator*, which describes the present cell. Commits and commands are those named in each paragraph.

## Latch driver and clamp

An inverter of m in place of the current sink of the latch driver drove r faster both ways, but m rests between the rails whenever o3 lies near vr, as in auto-zero, and that inverter then drew 13.7 uA at fs with 3.6 V and -40 C (commit 2bf6c48, schematic operating point). The driver before it stopped r at the tail node of its pair (1.50 V at tt and 3.6 V, so that the latch saw no difference). The port clr drove a clamp in the first version of the cell, which was removed; a later clamp of o1 to a replica of stage 1 while clr was high moved the decision after an overdrive by 0.319 LSB at tt and was not kept.

## Bench timing before 125 kS/s

Until commit c6cf57c the benches ran a bit cycle of 800 ns with the same eleven cycles, 8.8 us per conversion or 114 kS/s, below the rate at which the timing must close. At 727 ns the overdrive shift of that cell rose from 0.048 to 0.072 LSB at tt (section How the overdrive rows were met). Until commit 52af027 stage 1 was released 300 ns before the end of the first cycle, and at ss with 3.0 V and -40 C X was then still 8 mV above the level at which it settles (1.8808 V against 1.8727 V, the extracted cell of commit 2bf6c48 run with ngspice outside the project, with the deck of the overdrive bench and az1 held closed in the second run), so stage 1 worked 0.19 V below its auto-zero level during the trials. The later stages stored the level that stage 1 drove from it, so the offset rows were met, but the sample condition was not.

## Earlier work on the overdrive and spacing rows

The runs named below as outside the project were made with `signoff sim signoff/sar_adc.toml BENCH --corner C --at vdd=V --at temp=T --samples 0` (or `runs/crossings.toml` for the crossings) on uncommitted copies of the project with one size or device changed from the commit named, and with ngspice directly on the extracted netlist of a sign-off run for the capacitance and timing probes; none of these copies was committed, so their figures name the commit that each copy started from.

The comparator of commit 44f99cf missed comparator_overdrive after extraction (0.220 LSB at tt, up to 0.453 LSB at ss with -40 C) and comparator_spacing (3.09 to 4.52), while its schematic shifted by only 0.008 LSB after an overdrive. Runs of its extracted netlist outside the project, at tt and with the overdrive bench's series, found:

- The shift has the sign of the overdrive (0.21 LSB one way after a d7 trial 64 LSB above, 0.22 LSB the other way after one 64 LSB below), and a second trial with the plates unchanged repeats the flip of the first to within 0.001 LSB, so the shift is a memory of the overdrive and not a drift between the trials.
- With every extracted capacitor removed the shift is 0.009 LSB, with the coupling capacitors removed and the grounded ones kept 0.049 LSB, and with only the couplings of o1, o2, o3 and s1 removed 0.070 LSB. The extracted capacitance on the stage outputs made stage 1 and the step through stage 2 settle with 119 ns and 129 ns at tt (stage 1 with 168 ns at ss with -40 C), against 79 ns and 73 ns at tt on the schematic, so that the stages had not recovered from the overdrive within the 700 ns before the next latch.
- An ideal 1 nF on each load line brought the shift to 0.055 LSB at tt. The load's gate-drain capacitance carries the swing of o1 onto its load line, whose 8 um by 4 um load gate and 1 um by 3 um diode give it a first-order time constant of about 40 ns (about 110 fF on the 2.7 uS of the line diode).

The cell of commit cdfd188 therefore had smaller loads in stages 1 and 2 (2 um long, 4 um and 1.7 um wide, against 8 um by 4 um and 4 um by 4 um), which cut the capacitance and time constant of the load lines, no grounded capacitors on i2 and i3, which cut the load on o1 and o2, and the diode-connected nfets ad1 and ad2, which bound the swing after an overdrive and halve the gain and the output resistance of stage 2. An earlier version of the present cell without the two diodes shifted by 1.5 LSB at tt after an overdrive, and its step through stage 2 settled with 1 us at ss with -40 C. The smaller loads first raised the supply current to 8.85 uA at ff_cold and 9.44 uA at ff_cold with 3.0 V and 125 C, so the bias resistor gained a ninth segment and the load of stage 2 went from 2.0 um to 1.7 um wide. The spacing rows needed one more step: stage 1 settled with up to 172 ns, so the sample phase has three cycles, which the architecture allows where the release spacing needs it, and the spacings were 1000 ns and 850 ns at the 800 ns bit cycle (900 ns and 780 ns now, section Phases). Variants tried on the way and not kept, each run as an extracted cell outside the project: an input device of stage 2 as wide as that of stage 1 (comparator-only residual 0.33 LSB at ff with 3.0 V and 125 C), a diode of 0.5 um length in stage 1 (0.21 LSB there), a start-up pull-up of twelve devices (overdrive shift 0.12 LSB at ss with -40 C), pull-up gates on nb (0.18 LSB there), half the current in the driver with a pull-up of eight devices (0.61 LSB there), the same with half the current in the load lines as well (1.2 LSB at tt), and ten resistor segments (0.072 LSB at tt).

At commit 6189b2d every comparator row was met, the overdrive shift at ss with -40 C at 0.056 LSB. The crossing runs then showed 11.6 uA at fs with 3.6 V and -40 C, and its operating point showed the start-up still on at -40 C (see the start-up above). With the sense device widened to 8 um the start-up is off at every corner and the current at that crossing falls to 5.70 uA, but the overdrive shift at ss with -40 C rises to 0.175 LSB, and it misses at all four crossings at -40 C (see the crossing report), so those conditions had been met only with the start-up's current in the bias. With the start-up off, none of these brought it back (each an extracted cell run outside the project, figure at ss with 3.0 V and -40 C): eight resistor segments (0.120 LSB, with 8.73 uA at ff with 3.0 V and 125 C), a stage-2 load of 2.0 um (0.175 LSB), a stage-1 diode of 0.75 um length (0.175 LSB), a stage-1 load of 4.4 um (0.183 LSB), and MIM capacitors of 8 um on nb, on pb or on both (0.176 to 0.183 LSB). The shift is that of the series low, after a d7 trial 64 LSB above the flip, while the series high after a trial below it shifts by 0.081 LSB. The row stands on the pending list with its figure. The current at ff with 3.0 V and 125 C (7.84 uA) and at tt with 3.6 V (7.75 uA) is the closest of the met rows to its limit, and it moved by more than its margin between cells that differed in the size of one device, so a change of the cell should rerun it.

## How the overdrive rows were met

At 125 kS/s the cell of commit 18f9812 missed the overdrive rows: 0.072 LSB at tt and at ff_cold, 0.079 LSB at tt with 3.6 V and 0.222 LSB at ss with 3.0 V and -40 C. The runs below found why, and the present cell follows from them. These runs used the overdrive deck and the extracted netlist of `signoff run signoff/sar_adc.toml` at commit c6cf57c, at ss with 3.0 V and -40 C and the 800 ns bit cycle of that commit, run with `ngspice -b` outside the project. The control section was replaced by a bisection of the decision at the latch of the second trial in eleven steps, and by prints of node voltages and device currents every 50 ns. Where a device is named as changed, it was changed in the extracted netlist, so the wiring is that of commit c6cf57c throughout. One LSB of VIN moved X by 5.34 mV at this corner.

- The flip lies at X = 1.84877 V after a first trial at the flip, and at 1.84879 V one cycle later with the plates unchanged, so nothing drifts. After a d7 trial 64 LSB below the flip (series high) it lies 0.45 mV higher (0.084 LSB), and after one 64 LSB above (series low) 1.09 mV lower (0.204 LSB). The bench's own bisection of nine steps reads 0.175 LSB at the same commit.
- In the series low at the flip, o1 starts at 0.83 V, where the input device an1 is in triode with o1 next to s1, and returns to its trial level of 1.55 V through 1.04 V, 1.22 V, 1.34 V and 1.41 V at 50 ns steps. That is an exponential with about 115 ns. o2 stays at its upper bound of 1.03 V for 200 ns, and o3 stays at 0.006 V until 400 ns and crosses vr (0.89 V) at about 525 ns. r then falls from 3.0 V at about 13 mV/ns, slewed by the 0.1 uA of the sink dk, and stands at 1.43 V at the latch instant. The decision is a race between r and the strobe.
- With X held by an ideal source from 5 ns into the trial, o1 returns along the same curve, so the slow part is the stage and not X.
  - The current of an1 rises from 0.48 uA to 0.65 uA while o1 rises from 1.04 V to 1.55 V, against the 0.64 uA to 0.65 uA of the load ap1. The short-channel output conductance of the 0.5 um input device, about 0.33 uS, is therefore what pulls o1 back.
  - The diode ad1 carries 2 pA at the trial level and adds nothing there. After az1 opens, o1 lies 0.3 V below X: at this corner stage 1 settles in unity feedback with a time constant of about 195 ns (X fell from 1.8588 V at 400 ns to 1.8504 V at 495 ns), and when az1 opens 450 ns after the precharge X is still 13 mV above the 1.837 V at which it settles when az1 stays closed for 1550 ns (the last row of the table below).
  - The load line pa1 rises by 4.3 mV when o1 starts to move and then follows the slope of o1. The load's gate-drain capacitance is thus multiplied by the ratio of the load's gm to that of the line diode, which gives about 46 fF at o1 and 140 ns with 0.33 uS.
  - The shift falls with the latch instant at about that rate. Moving the strobe in the deck alone gives 2.19 mV at 600 ns, 1.09 mV at 700 ns and 0.74 mV at 760 ns, a decay of about 145 ns.
- A load three times as wide draws 1.53 uA (2.3 times), but the net conductance at o1 is still 0.30 uS: an1 gives 0.55 uS, and ap1 takes back 0.25 uS as its current rises with the recovering line, which now jumps by 10 mV. o1 returns with the same 115 ns to 125 ns. More current through a wider load therefore does not speed the stage, because the Miller term of the load grows with it.

Changes tried, each a change of the extracted netlist. Figures are the shifts of the series high and low in LSB, against 0.084 and 0.204 for the unchanged cell in the same runs.

| Change | high | low | Cost |
|---|---|---|---|
| followers from vdd with their gates on x, i2 and i3, which bound o1, o2 and o3 from below | 0.096 | 0.185 | none |
| clamps of o1, o2 and o3 to replicas of their balance levels while clr is high | 0.028 | 0.352 | o1 lies 0.3 V below its replica's level in the trials (see above) |
| sink dk three times wider | 0.084 | 0.120 | 0.29 uA at tt |
| dk and the driver's tail three times wider | 0.073 | 0.097 | 0.87 uA at tt |
| dk and the tail six times wider | 0.073 | 0.084 | 2.2 uA at tt |
| dk as an nfet with its gate on m, so that ds and dk form an inverter | 0.105 | 0.088 | no sink current (0.15 uA at tt), but current through both devices while m passes the inverter's threshold |
| the same with dk as long and wide as now | 0.170 | 0.103 | as above |
| six times the driver with the stage-1 load twice as wide | 0.034 | 0.071 | about 5 uA at ff with 3.0 V and 125 C (3.1 uA for the driver, 1.9 uA for the load), where the cell draws 7.84 of its 8 uA |
| the same with the stage-2 load twice as wide as well | 0.034 | 0.069 | about 6.5 uA there |
| six times the driver with the stage-1 load three times as wide | 0.024 | 0.067 | about 7 uA there |
| six times the driver, twice the stage-1 load and the followers | 0.039 | 0.066 | about 5 uA there |
| the stage-2 diode ad2 twice as wide | 0.084 | 0.204 | none |
| stage 1 settled in unity feedback before its release (a sample phase of five cycles, az1 open at 1600 ns) | 0.047 | 0.371 | two more cycles per conversion |
| a stage-1 load of 1 um by 1.5 um, by 1 um and by 0.75 um, which carries 0.51 uA, 0.84 uA and 1.28 uA against the 0.66 uA of the 4 um by 2 um load | 0.127, 0.028, 0.009 | 0.180, 0.094, 0.032 | the stage current |
| a stage-1 load of 1 um by 0.5 um (2.94 uA) | 0.004 | 0.011 | 2.3 uA at ss with -40 C alone |

Variants built as whole cells, laid out, extracted and run with `signoff sim` on uncommitted copies of commit c6cf57c. All ran at the 800 ns bit cycle except the wider driver, which ran at 125 kS/s, and each figure is that of the bench:

- ad1 twice as wide: 0.199 LSB.
- ad1 4 um wide and 0.5 um long: 0.245 LSB, and an offset of 0.21 LSB at tt.
- A stage-1 load twice as wide: 0.207 LSB, and 9.78 uA at ff with 3.0 V and 125 C.
- An input device of half the width: 1.20 LSB.
- Unit-device load mirrors (line diodes of 1 um by 2 um, loads of four and three such units, because the kit's models bin 1 um and 4 um devices apart): 0.263 LSB. The step through stage 2 then settled with 291 ns, which gives a spacing ratio of 2.9.
- The driver's tail and sink three times wider through the layout: 0.83 LSB.
- The inverter driver through the layout: 0.83 LSB. Each of the last two changed the floorplan, which in the inverter variant coupled o2 onto o1 by 1.82 fF (0.10 fF in the present cell) and o3 onto i2 by 0.47 fF (none now).

The narrow loads are what the analysis above points to. A load of 1 um width has a quarter of the gate-drain capacitance of the 4 um one, so the line's part of the capacitance at o1 falls with it, and a shorter load carries more current from the same line. The load of 1 um by 0.75 um alone brought the shift at 125 kS/s to 0.050 LSB at ss with -40 C and 0.019 LSB at tt and at tt with 3.6 V, but with 8.96 uA at ff with 3.0 V and 125 C. The current was found by changes that do not slow the decision: stage 3 and the replica on the line of stage 2, which saves a line, and a stage-2 load of 1 um by 2 um. With a stage-1 load of 1 um by 0.9 um, an inverter of m in place of the sink, the shared line and the narrower stage-2 load, the shift was 0.029 LSB at ss with -40 C, 0.018 LSB at tt and 0.019 LSB at tt with 3.6 V, with 7.46 uA at ff with 3.0 V and 125 C, still on the extracted netlist of commit c6cf57c. Laid out anew (commit 2bf6c48), the cell first took the floorplan of least area, which coupled o2 onto o1 (section Layout) and missed every overdrive row by more than 1 LSB; the floorplan with the fewest signal trunks met every row. The crossing runs of that commit then showed the inverter of m drawing 13.7 uA at fs with 3.6 V and -40 C, where m rests between the rails, so commit 52af027 keeps the sink on nd and makes it twice as wide. On the extracted netlist of commit c6cf57c that variant shifted by 0.038 LSB at ss with -40 C and 0.013 LSB at tt and at tt with 3.6 V, with 7.09 uA at ff with 3.0 V and 125 C, and the sign-off figures of the present cell are in section Simulated figures.


## Figures of the cell before the capacitor array

The section Simulated figures of *Comparator* gave these figures until the benches moved onto the extracted capdac. They are from `signoff run signoff/sar_adc.toml` after `make all` at commit 694d359, with the bench's own array of 64 kit MIM units and stage 1 released 650 ns before stage 2; the last column is commit 18f9812, the cell before its loads were narrowed.

| Row | Limit | tt | ss_hot | ff_cold | At the supply and temperature ends | Commit 18f9812 |
|---|---|---|---|---|---|---|
| offset, worst of 20 samples at tt | 0.25 LSB | 0.164 | | | | 0.164 |
| offset_corners | 0.25 LSB | 0.039 | 0.039 | 0.039 | 0.039 at tt and 3.6 V, 0.070 at ff_cold with 3.0 V and 125 C, 0.023 at ss_hot with -40 C | 0.039 to 0.086 |
| comparator_residual, worst of 20 samples at tt | 0.1 LSB | 0.078 | | | | 0.072 |
| comparator_residual_corners | 0.1 LSB | 0.012 | 0.022 | 0.002 | 0.012 at tt and 3.6 V, 0.043 at ff_cold with 3.0 V and 125 C | up to 0.057 |
| comparator_memory | 1/16 LSB | 0 | 0 | 0 | | up to 0.008 |
| comparator_x_range | at least 0 V | 0.85 | 0.67 | 0.94 | | 0.68 least |
| comparator_settling | at most 0.6 mV | 0.026 | 0.484 | 0.013 | 0.281 at ss_hot with -40 C | not measured; 8 mV at ss_hot with -40 C at commit 2bf6c48 |
| comparator_release | 0.1 LSB | 0.027 | 0.039 | 0.030 | 0.067 at ff_cold with 3.0 V and 125 C | up to 0.076 |
| comparator_spacing | at least 5 | 9.32 | 7.92 | 12.3 | 5.49 at ss_hot with -40 C | 6.07 least |
| comparator_overdrive | 1/16 LSB | 0.001 | 0.008 | 0.007 | 0.008 at tt and 3.6 V, 0.029 at ff_cold with 3.0 V and 125 C, 0.047 at ss_hot with -40 C | 0.072, 0.047, 0.072; 0.079, 0.022, 0.222 |
| comparator_hold | 1/16 LSB | 0.002 | 0.0005 | 0.002 | | up to 0.005 |
| comparator_current | 8 uA | 5.07 | 5.63 | 5.16 | 5.33 at tt and 3.6 V, 7.01 at ff_cold with 3.0 V and 125 C | 6.46, 6.18, 5.70; 7.73, 7.84 |
| comparator_startup | at least 1 uA | 5.00 | 5.84 | 5.04 | | 5.00 least |
| comparator_startup_off | at least 0.3 V | 0.78 | 0.69 | 0.83 | 0.88 at ss_hot with -40 C | same |

The settling figure was checked once by a second simulation at commit 694d359: the settle deck at ss_hot with X printed every 100 ns in both runs gave 1.41088 V at the release (900 ns) and 1.41040 V from 1400 ns to the end of the sample phase with az1 closed, 0.48 mV apart, as the bench printed, and the approach decayed with 142 ns.

## Loads, lines, start-up and stage-1 diode

The 4 um load of stage 1 carried 1.18 uA at tt, against 1.58 uA for the present 1 um by 0.9 um load. In the first version the load of stage 1 hung on pb and the loads of stages 2 and 3 on one decoupled line, and the decoupled line took longer than a bit cycle to recover from an overdrive. With the 2 um sense device of commit 6189b2d the pull-up, whose gates see the whole supply, was stronger than sn0 at -40 C: st stood at 1.69 V at ff_cold and 1.90 V at ss with -40 C, above nb, so sn1 stayed on and fed the bias, and at fs with 3.6 V and -40 C the bias ran at 0.52 uA against 0.29 uA at tt. Without the diode of stage 1 (ad1 alone removed, an extracted cell run outside the project at commit cdfd188) the shift after an overdrive was 0.93 LSB at tt and the comparator-only residual 0.32 LSB at ff_cold with 3.0 V and 125 C.

## Extracted capacitances of earlier floorplans

The table gives the sum of the extracted capacitances of each net, and the coupling between the nets named, from the extracted netlist that `signoff run signoff/sar_adc.toml` writes after `make all`, and the area from the same run. The floorplan with rows by device kind is the one of commit e83aa25, and the first floorplan by blocks that of commit d23fea7. Both drew the comparator before the stacked diode, the transmission gate and the latch driver were added. The column of commit f0440f7 is the comparator before its stages got their diodes and lost their grounded capacitors, the column of commit cdfd188 the comparator before its loads were narrowed and its driver became an inverter, and the last column the present comparator at commit 52af027, where DRC, LVS and extraction pass.

| Net | Rows by kind (e83aa25) | Blocks (d23fea7) | Blocks (f0440f7) | Blocks (cdfd188) | Present cell (52af027) |
|---|---|---|---|---|---|
| cell area | 46.7 um x 169.8 um, 7926 um2 | 56.5 um x 59.9 um, 3386 um2 | 69.6 um x 63.1 um, 4396 um2 | 60.2 um x 68.5 um, 4127 um2 | 67.8 um x 61.2 um, 4153 um2 |
| o1 | 24.2 fF | 9.9 fF | 14.8 fF | 13.2 fF | 13.1 fF |
| o2 | 24.2 fF | 7.2 fF | 8.6 fF | 8.3 fF | 8.2 fF |
| o3 | 31.4 fF | 11.7 fF | 13.0 fF | 11.3 fF | 11.4 fF |
| x | 17.2 fF | 3.6 fF | 8.4 fF | 9.2 fF | 9.4 fF |
| i2 | 15.5 fF | 8.3 fF | 11.2 fF | 8.8 fF | 8.8 fF |
| i3 | 9.2 fF | 8.3 fF | 11.2 fF | 8.1 fF | 8.1 fF |
| out and outb to i2 and i3 | 0.27 fF | none | none | none | none |
| pre_n to x | | | 0.57 fF | 0.49 fF | 0.49 fF |
| az1 and az1b to x | | | 0.26 fF | 0.12 fF | 0.37 fF |
| az2 and az2b to i2 | | | 0.23 fF | 0.20 fF | 0.20 fF |
| az3 and az3b to i3 | 0.49 fF | 0.12 fF | 0.18 fF | 0.19 fF | 0.20 fF |

## Floorplan of least area

A trunk runs beside the tracks of every stack it passes; with the sizes of commit 2bf6c48 the floorplan of least area (42.6 um by 96.7 um, 4121 um2) put eighteen signal nets on trunks and coupled o2 onto o1 by 2.38 fF (0.10 fF in the cell taken) after extraction, which moved the offset by 0.55 LSB and the overdrive shift by up to 1.1 LSB at tt (an extracted cell run outside the project).
