# rdac: resistor string and tap selector

rdac sets the level of the bottom plate of the LSB capacitor during the conversion. A string of eight equal res_high_po segments runs from vref to vss, so that its nodes lie at k/8 of vref for k = 0 to 8, and a tree of transmission gates connects one of the eight lower nodes (tap 0 is vss itself, tap 7 is 7/8 of vref) to the output tap, selected by d2, d1 and d0. The output drives the plate through the lsb switch of dacsw. One tap step of vref/8 on the one-unit LSB capacitor moves the comparison level by one LSB of VIN, as one unit of the binary capacitors moves it by eight (part c of "CMOS Successive-Approximation A/D Converter").

Each segment is six bars of 0.35 um by 7.5 um in series, 50.6 kohm at tt, and the string draws vref/(8 Rseg) from vref at all times. The bars stand side by side in one array of the kit's generator, and the bars of a segment are joined alternately at the bottom and at the top, so that both ends of every segment lie at the top of the array, where the link between two segments carries the tap. One more bar at each end of the array is shorted on itself and tied to vss, so that the outer segments have the same neighbours as the inner ones. The segment length and the bar count are the section rdac of design/sizes.yaml. Both are chosen for the 10 uA budget of the string at ff_cold (res low, -40 C), where the resistance is least, and the bar count for the least area of the floorplans that the planner finds (1827 um2 with six bars, 1921 um2 with four and 2131 um2 with two).

The tree has three levels. At the first, d0 picks tap 2i+1 over tap 2i for each pair, at the second d1 picks between neighbouring picks, and at the third d2 picks the upper half. Each gate is an nfet of 0.42 um by 0.5 um and a pfet of 0.84 um by 0.5 um, and three inverters on vdd give the complements of the selects. Because no DC current flows through the tree, the on-resistance of its gates sets only the settling time, not the tap levels.

The cell is extracted with capacitance only (parasitics = "c"). The wiring in series with a segment is metal1 links and vias of some ohms against 50.6 kohm, which moves a tap by less than 1e-4 of a step, and no DC current flows in the wiring of the tree.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V, the selects' inverters and the n-well of every pfet |
| vss | ground | bottom of the string, tap 0 and the substrate |
| vref | reference input | 3.0 V, top of the string |
| d2, d1, d0 | inputs | bits d2 to d0 of the SAR register, vdd levels; code k selects tap k |
| tap | output | k/8 of vref for code k, to the lsb switch of dacsw |

The selects must be steady while the comparator decides. In the converter they change at the edges of the bit cycles together with the bits of dacsw, and the plate settles within the share tdac (100 ns) of the bit cycle that the timing gives the DAC.

## Levels and device stress

Every tap lies between vss and 7/8 of vref (2.625 V), below vdd at every corner, so the n-well of each pfet, tied to vdd, is at or above each of its terminals. The gates swing from vss to vdd. No terminal of any device lies more than 3.6 V from another, against the 5 V gate and 10.5 V drain ratings of the g5v0d10v5 devices. At a tap near vref the nfet of a gate is off and the pfet conducts, at a tap near vss the other way round, and between them both conduct, so the selected tap is passed at every level. The res_high_po bars sit on the substrate (vss), and the string lies between vss and vref.

## Figures

The figures are from `signoff run signoff/sar_adc.toml` after `make all` on the tree of commit 139443a, with the extracted cells at the three corners without mismatch, and for dnl and inl with 20 mismatch samples at tt (SIGNOFF OPEN, with every row of rdac and the DAC met). The cell measures 81.75 um by 22.35 um (1827.6 um2, rdac.area_um2 of the same run), and its DRC, LVS and extraction pass.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| rdac_taps | 0.05 LSB | 0.000003 | 0.00003 | 0.000003 | taps |
| rdac_current | 10 uA | 7.42 | 6.38 | 8.62 | taps |
| rdac_settle | 0.125 LSB | 0.0004 | 0.0021 | 0.0001 | tapsettle |
| dnl_corners | 0.5 LSB | 0.037 (code 127) | 0.088 (code 127) | 0.014 (code 191) | linearity |
| inl_corners | 1.0 LSB | 0.021 (code 120) | 0.045 (code 128) | 0.009 (code 64) | linearity |

The worst of the 20 mismatch samples at tt is 0.177 LSB for dnl and 0.096 LSB for inl, both in sample 10, against limits of 0.5 LSB and 1.0 LSB.

The taps bench reads the output of the tree at the operating point of every code. The tap levels are those of the string to within the six digits that the deck echoes (about 10 uV, 3e-6 LSB of a step at 0.375 V), so rdac_taps shows that each code reaches its own tap and that the segments are equal, and its figure is set by that resolution. At ss_hot the steps are 4 uV to 10 uV short, the leakage of the tree's junctions at 125 C through the string. The current is the same at every code to five digits.

The tapsettle bench changes the tap by the largest steps, from code 0 to 7 and back, and from 3 to 4 and back, where every select turns at once, one bit cycle after the first trial with x floating after its release, and compares the plate tdac after the change with its level 3 us later. The largest error is that of the change from 4 to 3 at ss_hot, 0.78 mV on the plate, which is 0.0021 LSB of VIN (a plate error e is 8e/vref LSB).

## Linearity of the DAC

The linearity bench (benches/rdac/linearity.sp) holds the extracted capdac, dacsw and rdac without the comparator. x is held at 1.6 V, near the auto-zero level of the comparator, by a conductance that is released at the instant of the first-stage release, after the input switch has opened, as in the converter. For each of the codes 0 to 7, 8, 16, 32, 64 and 128 the bench samples VIN = code times one LSB, applies the code from the first trial on and reads the residue of x against its held level at the latch instant of the first trial. With the DAC at the code the residue is that of a converter deciding the transition to that code, so x stays within a fraction of an LSB of its balance point and the junction capacitance of the switches does not enter. The residue of one LSB is the step of x when the tap alone moves from code 0 to code 7, over seven, on the same netlist in the same run. Every transition error is that residue divided by the measured step, never by the drawn ratio.

Charge balance at x is linear in the plate voltages while x is at its balance point, so the transition of any code is the transition of code 0 plus the weights of its bits 7 to 3 and the tap part of its bits 2 to 0, each measured as the difference of its own transition from that of code 0. The measurement package (gumsar_sizer.measure.linearity) builds T(1) to T(255) from them, fits the line through T(1) and T(255), and prints the largest |DNL| and |INL| over codes 1 to 254. A transition that lies below the one before it is a DNL under -1 and fails the dnl row through its figure.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| residue of one LSB at x, measured | 5.681 mV | 5.706 mV | 5.650 mV |
| the same from the drawn ratio, vref/512 | 5.859 mV | 5.859 mV | 5.859 mV |
| error of the d7 weight | +0.028 LSB | +0.022 LSB | +0.045 LSB |
| error of the d6 weight | +0.034 LSB | +0.037 LSB | +0.032 LSB |
| largest error of a tap step | 0.0002 LSB | 0.0032 LSB | 0.0004 LSB |

The drawn residue over the measured one, less one, is the capacitance at x beside the array as a fraction of the array: 3.14 %, 2.68 % and 3.71 % at tt, ss_hot and ff_cold. The weights bench of the same run finds it from the sum of the steps of x with every plate group stepped in turn, a second measurement on the same capdac, as 3.12 %, 2.66 % and 3.68 % (parasitic_fraction). With the comparator on x it is about 13 % (*Comparator*, section Simulated figures), which the converter's residue carries and which does not move a transition. The weight errors of 0.02 LSB to 0.045 LSB, all positive, are the coupling of the bottom-plate wiring into x, which the array's floorplan leaves and the budget of 0.1 LSB for systematic DNL carries, together with the part of the input switch's injection that depends on the input, since each weight is measured at its own input. The tap steps at ss_hot fall from 0.0032 LSB at tap 1 to 0.0005 LSB at tap 7, the same input dependence at the low end of the input range.

The second weight-swap fault (swap_8c_16c_linearity) applies the patch of the row capdac_weights, which gives d7 eight units and d6 sixteen in the schematic and the layout alike, and must fail dnl_corners. In the sign-off run of commit 139443a it does, with T(128) 127 LSB below T(127).

## Hand calculations

### String current

The string current is vref over eight segments of six bars, each bar evaluated from the kit's res_high_po model (body with its temperature coefficients, and one head) by `gumsar_sizer.kit`: 50.55 kohm a segment at tt, 58.80 kohm at ss_hot and 43.48 kohm at ff_cold, which give 7.418 uA, 6.378 uA and 8.624 uA. The bench gives 7.418 uA, 6.378 uA and 8.624 uA, so the extracted string holds exactly the eight segments of the schematic, with no bar missing or shorted.

### Settling

A change of the tap charges a ladder from the string's node through the three gates of the tree and the lsb switch of dacsw into the LSB capacitor. Its Elmore time constant is the sum, over each resistance of the ladder, of that resistance times all the capacitance beyond it. The string's node has the resistance of the two parts of the string in parallel, 1.875 Rseg for tap 3. The on-resistance of a gate at the level of tap 3 (1.125 V) is 8.68 kohm at tt, 17.60 kohm at ss_hot and 5.12 kohm at ff_cold for the tree and 8.69 kohm, 17.91 kohm and 5.12 kohm for the lsb switch, from the current of single devices with 1 mV across them at the operating point. The capacitance of each node is its wiring in the extraction (11.7 fF on tap 3, 15.6 fF and 20.0 fF on the two inner nodes of the tree and 22.6 fF on the output with its wire into dacsw) and about 2 fF to 3 fF of device junctions, taken from the widths of the gates on each node. The plate adds the LSB capacitor in series with the rest of the array (0.98 Cu, since x floats) and 2.7 fF. The simulated figure is the time constant of the tail of the plate between 10 mV and 1 mV from its final level after the change from 4 to 3, from a copy of the tapsettle deck that writes v(lsb), run with `signoff sim` on the extracted cells of commit 139443a. The hand figures and these device runs are scratch files under build/hand and are not committed.

| Corner | Rseg | Gate on-resistance | Capacitance of the ladder | Elmore, hand | Tail, simulated |
|---|---|---|---|---|---|
| tt | 50.55 kohm | 8.68 kohm | 103 fF | 11.8 ns | 13.0 ns |
| ss_hot | 58.80 kohm | 17.60 kohm | 107 fF | 16.1 ns | 17.4 ns |
| ff_cold | 43.48 kohm | 5.12 kohm | 100 fF | 9.3 ns | 10.4 ns |

The hand figures lie 7 % to 11 % below the simulation. Most of the time constant is the string's resistance times the wiring of the tree's nodes, about half of the capacitance. A plate error of 1/8 LSB is 46.9 mV on the plate, which the simulated change from 4 to 3 reaches in 29.4 ns at ss_hot, and tdac of 100 ns leaves 0.78 mV.

### Mismatch

A unit of 3.00 um has a relative standard deviation of 0.47 %um / (3.00 + 0.15) um = 0.149 % at tt. DNL(127) is the step from T(127) to T(128), the difference of the d7 group (16 units) and the d6 to d3 groups with 7/8 of the LSB capacitor (15 units and 7/8 of one), so its standard deviation is 8 sqrt(16 + 15 + 0.77) 0.149 % = 45.1 x 0.149 % = 0.067 LSB (0.099 LSB for a unit of 2.00 um). A segment of six bars of 0.35 um by 7.5 um has a standard deviation of 240 ohm from the bodies (2.06 %um over the root of each bar's area, on 7.71 kohm a bar) and 187 ohm from the heads (6.3 %um over the root of the width, on 0.72 kohm a head), 0.60 % of the segment at tt, so a tap step carries about 0.006 LSB, which adds nothing visible to DNL(127). The mismatch model of the sizer (*Sizing*, section Mismatch models) gives the worst of 20 samples between 0.095 LSB and 0.228 LSB for DNL (1 % and 99 % points, median 0.146 LSB) and between 0.071 LSB and 0.133 LSB for INL (median 0.095 LSB) at this unit.

The 20 samples of the sign-off run of commit 139443a, rebuilt from their logs with the same measurement package, give a standard deviation of DNL(127) of 0.062 LSB about a mean of -0.046 LSB (the systematic coupling of the weights), against 0.067 LSB by hand. A standard deviation from 20 samples has a standard error of about 16 %, so the two agree. The worst DNL of the 20 is 0.177 LSB and the worst INL 0.096 LSB, both inside the spread that the model gives, and the standard deviation of INL(128) is 0.030 LSB.

## Full transition run

The reconstruction from the weights and taps is checked once, outside CI, against a run that measures every transition 1 to 255 on its own, with the input sampled at each code in turn, on the same extracted netlist at tt. runs/dac_transfer.sh runs the linearity bench and runs/dac_transfer.sp and compares the two transfers (report *DAC transfer: every transition against the reconstruction* under runs/). On the cells of commit 139443a the two INL curves differ by at most 0.027 LSB (at code 130), and the largest DNL is 0.0351 LSB measured against 0.0375 LSB rebuilt, both at code 127. Before the endpoint fit the measured transitions lie up to 0.053 LSB below the rebuilt ones at code 255, because each weight of the reconstruction is measured at its own input and the input switch's injection does not grow in proportion to the input. The linearity bench therefore reads the INL up to 0.027 LSB low at tt.
