# Comparator

The comparator decides the sign of X, the common top plate of the capacitor array, against the level that X held when it was released from auto-zero. It follows the sampling comparator of part a of "CMOS Successive-Approximation A/D Converter": during sampling the first amplifier stage is closed in unity feedback through X, so that X stores the stage's own trip point, and after the release every later change of X is amplified open loop.

The preamplifier has three common-source stages, each an nfet_g5v0d10v5 input with a pfet_g5v0d10v5 current-source load. Stage 1 takes X at its gate and has a diode-connected nfet of the same size in its source (s1), so that its trip point, which is the level that X stores, lies two gate-source voltages above vss (1.2 V to 1.9 V over the corners) instead of one. The first trial moves X by up to 0.65 V either way, so X then stays clear of both rails at every corner and crossing, where a plain nfet input left it at 0.53 V at sf and 125 C. The auto-zero switch of stage 1 is a transmission gate (az1 with its own inverter for az1b), because the nfet alone would not pass a level this high at 3.0 V. Stages 2 and 3 are coupled by MIM capacitors (cc1, cc2), and each has a grounded MIM capacitor (cg1, cg2) on its input, so that a full swing of the stage before moves the input by only half of it and never forward-biases the switch junction there. Each of stages 2 and 3 has an nfet auto-zero switch from output to input (az2, az3). These switches are 1 um long, because after a trial far from balance the stage output rests at a rail with the switch's gate at vss, and a 0.5 um switch then leaked enough charge off i2 at ff, 3.0 V and 125 C to move the next decision by 0.2 LSB. Each has a dummy nfet of half its channel (0.42 um by 0.5 um) with drain and source on the stage input, driven by the inverse of its phase, which takes back most of the charge that the switch leaves on the input when it opens. Without the dummy on i2 the injection of az2 moved o2 by 1.1 V at its release, and the part of that step still settling at the next release, which varies with mismatch, gave a comparator-only residual of 0.125 LSB in the worst of 20 samples at tt. The stages are released in order, first stage first, so that each later stage stores the charge-injection error of the one before it. 

The last stage output o3 is compared with vr, the output of a diode-connected replica of a later stage. A differential pair with a mirror load (dn0, dn1, dp0, dp1) turns o3 - vr into a single-ended swing at m, which drives a common-source pfet (ds) against a current sink (dk). The pfet is wider than the mirror, so that r rests high at balance and swings from rail to rail, and an inverter makes rb from r. Both latch inputs therefore reach the rails at every corner and supply, where the earlier driver stopped r at the tail node of its pair (1.50 V at tt and 3.6 V, so that the latch saw no difference). A strongarm latch resolves r and rb while lat is high, and a set-reset latch of two NAND gates holds the decision while the strongarm latch is reset. The port clr is kept in the port list and drives nothing, because the clamp that it drove in the first version was removed (see Simulated figures).

All bias comes from vdd. A beta-multiplier of nfets with a 4:1 ratio and a res_high_po resistor of eight segments sets about 0.32 uA in its gate lines nb and pb. Each preamplifier stage has a load line of its own (pa1, pa2, pa3), made by an nfet mirror of nb into a diode-connected pfet, and the replica shares the line of stage 3, which it copies. Stage 1 runs at six times the bias current (1.9 uA), stage 2 at four times and stage 3 at twice it. The lines carry no decoupling capacitor. In the first version the load of stage 1 hung on pb and the loads of stages 2 and 3 on one decoupled line. After a trial far from balance the swing of each stage output reached its line through the load's gate-drain and channel charge, and the decoupled lines took longer than a bit cycle to recover, so the fine decision of the next trial moved by 0.28 LSB at tt on the schematic and by up to 0.60 LSB after extraction. With a line of its own for each stage no swing of one stage reaches another, and on the schematic the shift after an overdrive falls to 0.008 LSB at tt. After extraction it does not (see Simulated figures). The driver takes its pfet bias from pb and has its own nfet bias line nd for its tail and sink, decoupled to vss.

Before stage 1 is closed, a pfet precharges X to vdd. Stage 1 then pulls X down to its trip point through its own input transistor, which is fast from above, while from below the load current would need microseconds to lift the 1.27 pF at X.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vss | ground | substrate |
| x | analog | common top plate of the array |
| pre_n | input | precharge of x to vdd, active low |
| az1, az2, az3 | input | auto-zero of stages 1 to 3, switch closed while high |
| clr | input | drives no device in the present cell; the benches still drive it high for the first 100 ns of every bit cycle |
| lat | input | latch, evaluates while high, reset while low |
| out | output | 1 where VIN is above the DAC level of the trial, held from the latch instant to the next evaluation |

## Phases

The benches use the conversion timing at 125 kS/s (a cycle of 800 ns, ten cycles a conversion). Times are from the start of the conversion.

| Phase | Time |
|---|---|
| pre_n low | 0 to 40 ns |
| az1 high | 50 ns to 500 ns |
| az2 high | 0 to 1100 ns |
| az3 high | 0 to 1550 ns |
| trial starts (C1 to VSS, d7 to VREF) | 1600 ns |
| clr high | first 100 ns of every bit cycle |
| lat high | 700 ns to 780 ns of every bit cycle |

## Hand calculation

The figures below are first-order estimates. The simulated figures are in the next section.

| Quantity | Estimate | Budget |
|---|---|---|
| bias current | 0.32 uA: n UT ln 4 = 54 mV (n = 1.5) across 167 kΩ (eight segments of 20.9 kΩ) | |
| supply current | 6.4 uA: bias core 0.64, three line mirrors 0.96, stage 1 1.9, stage 2 1.3, stage 3 0.64, replica 0.16, latch driver 0.64, precharge of 1.27 pF by 1.5 V at 100 kHz 0.2 | 8 uA |
| stage gain | about 16 for stage 1, whose diode in the source halves its transconductance, and about 32 for stages 2 and 3: gm/ID of 16 at L = 0.5 um times an Early voltage of about 2 V | |
| attenuation of a coupling | 0.18: cc and cg of 19.8 fF each against about 16 fF of wiring and gate and the gate-drain capacitance of the next input multiplied by its gain (1.2 fF times 44) | |
| open-loop time constant of stage 1 | about 35 ns: 0.9 MΩ (its gain over 26 uS) on about 36 fF of wiring, devices and the coupling capacitor in series with the next input | 120 ns for gap1 (600 ns), 90 ns for gap2 (450 ns) |
| injection of az1 on X | 0.7 mV: half of 1.2 fC of channel charge plus 0.3 fC of overlap on 1.27 pF, 0.12 LSB referred to VIN, stored by stage 2 | |
| injection of az3 on i3 | about 20 mV on 45 fF without the dummy; divided by the gain of stages 1 and 2 and two attenuations (16 x 0.18 x 32 x 0.18), 0.6 mV at X or 0.1 LSB, which is why stage 3 has a dummy switch | 0.1 LSB |
| latch and replica offset | 30 mV divided by about 3,000, 0.002 LSB | |
| resolution | 1/16 LSB at VIN is 0.37 mV at X, about 1 V at o3 in the linear limit, so the trial is limited by settling, not gain | 1/16 LSB |

The simulated supply current is 5.27 uA at tt in the sign-off run of commit d6242dd, within 20 % of the estimate. The extracted cell at tt gives gains of 22, 23 and 23 for stages 1 to 3 and attenuations of 0.21 and 0.25 from o1 to i2 and from o2 to i3, from the node voltages at the end of two trials 0.05 LSB apart next to the flip (the offset bench's deck at tt from the same run, rerun outside the project). The gain from X to o3 is therefore about 620, so the latch and replica offset is about 0.01 LSB. The settling of stage 1 in the release bench of that run is 119 ns at tt, three times the estimate. The estimate leaves out the load line, on which o1 acts through the gate-drain capacitance of ap1 and which sets the load current at six times its own.

The X-referred size of one LSB is VREF/256 times C1 over the total capacitance at X, 5.86 mV for the drawn ratio of one half. The hold bench measures it in the same run as one step of the LSB plate.

## Layout

The layout generator (gumsar_sizer.layout) draws every device with the kit's own generator and routes the cell in metal2 and metal3. It places whatever device list the netlist gives, by the group of each device and the layout hints of the cell, and names no net of its own.

| Hint | Use |
|---|---|
| blocks | groups that share rows, from the bottom of the cell up: bias and start-up, the preamplifier, then the latch and the output latch |
| widest | the widest transistor written in one piece (6 um); a wider one is written by the netlist generator as equal pieces in parallel (an1, as1 and ap1 as two each) |
| substrate, well | the nets that tap the substrate (vss) and the n-wells (vdd) |
| quiet | nets whose charge holds a sample (x, i2, i3) |
| shield | the net of the tracks drawn beside every quiet track (vss) |
| probes | internal nets that get a label for the benches |

Devices of one group, kind and size that are joined in series through nets used by nothing else (no port, probe or quiet net) are drawn as one array of the kit generator. The start-up pullups sp0 to sp5 are one pfet with m = 6 in one guard ring, joined at alternate ends by metal1 jumpers, with their gates on a metal1 spine down the middle and the gate contacts cut short to keep clear of the jumpers. The bias resistor br0 to br7 is one res_high_po with nx = 8, joined the same way at the ends of its bars. Only the two free ends, the gate and the ring are routed. Transistor chains must be at least 2 um long, so that the spine keeps clear of the end pins. Each run of abutted pfets gets one n-well over the outline of the whole run, because wells of unequal height would otherwise leave notches under the 1.27 um n-well spacing.

Each block has rows of its own. The nfets, resistors and MIM capacitors of a block are placed in lower rows and its pfets in upper rows facing them, both in the order of the device list, so that each stage sits with its coupling and grounded capacitors and matched devices are side by side. Each pfet is moved over the lower pins of its own nets, and it abuts its neighbour unless that would move it by more than half the n-well gap of 2 um. A block is mirrored where that brings its nets closer to the same nets in the blocks below. The width of the cell is the one of least area among widths 1 um apart, taken first among the widths at which no quiet net needs a trunk.

Every net has one metal3 track in each pair of rows that it reaches. The tracks run over both rows and the gap between them, and keep 1.25 um from every MIM bottom plate, so the rows need no routing channel. Metal2 stubs join the pins to the tracks. A net that reaches more than one pair of rows also has a metal2 trunk on the left or right side of the cell, whichever gives the shorter tracks. A track through the rows of a quiet net counts four times its length in that choice, so that long tracks stay out of the preamplifier. Each quiet track has a vss track on either side over its whole length, tied to the vss trunk, so that no other wire runs beside it. A quiet net that still needs a trunk gets it outside the vss trunk, on the same side.

The table gives the sum of the extracted capacitances of each net, and the coupling between the nets named, from the extracted netlist that `signoff run signoff/sar_adc.toml` writes after `make all`, and the area from the same run. The floorplan with rows by device kind is the one of commit e83aa25, and the first floorplan by blocks that of commit d23fea7. Both drew the comparator before the stacked diode, the transmission gate and the latch driver were added. The last column is the present comparator at commit f0440f7, where DRC, LVS and extraction pass.

| Net | Rows by kind (e83aa25) | Blocks (d23fea7) | Present cell (f0440f7) |
|---|---|---|---|
| cell area | 46.7 um x 169.8 um, 7926 um2 | 56.5 um x 59.9 um, 3386 um2 | 69.6 um x 63.1 um, 4396 um2 |
| o1 | 24.2 fF | 9.9 fF | 14.8 fF |
| o2 | 24.2 fF | 7.2 fF | 8.6 fF |
| o3 | 31.4 fF | 11.7 fF | 13.0 fF |
| x | 17.2 fF | 3.6 fF | 8.4 fF |
| i2 | 15.5 fF | 8.3 fF | 11.2 fF |
| i3 | 9.2 fF | 8.3 fF | 11.2 fF |
| out and outb to i2 and i3 | 0.27 fF | none | none |
| pre_n to x | | | 0.57 fF |
| az1 and az1b to x | | | 0.26 fF |
| az2 and az2b to i2 | | | 0.23 fF |
| az3 and az3b to i3 | 0.49 fF | 0.12 fF | 0.18 fF |

No other digital net (lat, r, rb, on, op) couples into x, i2 or i3 in the present cell. The first stage is three times as wide as before and samples x through a transmission gate, so more pins and wiring meet on o1 and x. The cell misses the area goal of 4000 um2 by 396 um2. The floorplan fills about half of its box, because each block leaves part rows of its own and the gaps between rows grow to fit the tracks.

Most of the capacitance of i2 and i3 is to vss, through the shields and the grounded capacitors' own plates, and most of that of o1 and o2 is to vss and vdd.

## Simulated figures

All figures are from the extracted comparator, from `signoff run signoff/sar_adc.toml` after `make all` at commit d6242dd. The rows with samples are judged on 20 mismatch samples at tt, the others at the three corners without mismatch, and each row named after a condition (tt_3v6, ff_hot, ss_cold) at its one corner with the supply and temperature given in its configuration. The figures per corner come from the same run's bench logs.

| Row | Limit | tt | ss_hot | ff_cold | At the supply and temperature ends |
|---|---|---|---|---|---|
| offset, worst of 20 samples at tt | 0.25 LSB | 0.148 | | | |
| offset_corners | 0.25 LSB | 0.023 | 0.039 | 0.008 | 0.008 at tt and 3.6 V, 0.039 at ff_cold with 3.0 V and 125 C, 0.023 at ss_hot with -40 C |
| comparator_residual, worst of 20 samples at tt | 0.1 LSB | 0.069 | | | |
| comparator_residual_corners | 0.1 LSB | 0.004 | 0.036 | 0.031 | 0.001 at tt and 3.6 V, 0.036 at ff_cold with 3.0 V and 125 C |
| comparator_memory | 1/16 LSB | 0 | 0 | 0 | |
| comparator_x_range | at least 0 V | 0.82 | 0.66 | 0.93 | |
| comparator_release | 0.1 LSB | 0.021 | 0.036 | 0.015 | 0.042 at ff_cold with 3.0 V and 125 C |
| comparator_spacing | at least 5 | 3.48 (missed) | 3.75 (missed) | 4.52 (missed) | 3.09 at ss_hot with -40 C (missed) |
| comparator_overdrive | 1/16 LSB | 0.220 (missed) | 0.249 (missed) | 0.063 (missed) | 0.236 at tt and 3.6 V (missed), 0.037 at ff_cold with 3.0 V and 125 C, 0.453 at ss_hot with -40 C (missed) |
| comparator_hold | 1/16 LSB | 0.005 | 0.002 | 0.004 | |
| comparator_current | 8 uA | 5.27 | 5.57 | 5.97 | 5.50 at tt and 3.6 V, 7.20 at ff_cold with 3.0 V and 125 C |
| comparator_startup | at least 1 uA | 5.64 | 6.38 | 6.32 | |

The auto-zero level of x is 1.56 V at tt, 1.40 V at ss_hot and 1.66 V at ff_cold (xrel of the hold bench). The residue of one LSB at x is 5.27 mV at tt in the hold bench, against 5.86 mV for the drawn ratio, so the parasitic capacitance at x is about 11 % of the array.

The time constants behind comparator_spacing come from small steps of x through the lsb plate 20 ns after the release of each stage, sampled from 60 ns after the step. Stage 1 settles with 119 ns at tt, 122 ns at ss_hot, 99 ns at ff_cold and 168 ns at ss_hot with -40 C, and the step through stages 1 and 2 with 129 ns, 120 ns, 100 ns and 146 ns. The spacings of 600 ns and 450 ns therefore hold about 3.5 time constants, while the residual at the design's spacing stays at 0.042 LSB or less, because the dummy switches leave little injection to store. The shift after an overdrive is 0.008 LSB at tt on the schematic, from `signoff sim signoff/sar_adc.toml overdrive --corner tt --schematic --samples 0`, and 0.220 LSB after extraction. An ideal 1 nF from each load line to vdd, added to the extracted netlist in a run outside the project, brings it to 0.055 LSB at tt, so the swing after the overdrive reaches the next trial through the load lines. The path onto the lines was not found. A 5 um MIM capacitor on each line with the replica on pb (0.270 LSB at tt), a clamp of o1 to a replica of stage 1 while clr is high (0.319 LSB, on an earlier version of the lines) and loads of half the length (0.172 LSB, with comparator_release missed at 0.119 LSB) were tried and not kept. Both rows stand on the pending list with these figures. The runs at the crossings of process, supply and temperature that the locked corners do not reach, made outside CI, are reported in "Crossing runs of the comparator".

## Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| no_autozero | removes the transmission gate az1, azp1 and its inverter from the schematic and, through the shared device list, from the layout; X is precharged to vdd and never sampled | spec:offset_corners | 128 LSB at all three corners, where the limit is 0.25 LSB, because no flip is found |
| no_offset_storage | connects the transmission gate from X to the bias node nb instead of to o1, so X is reset to a fixed bias and no longer stores the trip point of stage 1 | spec:offset_corners | 21 LSB to 128 LSB over the three corners |

The trip point of stage 1 lies two gate-source voltages above vss and nb only one, so with X reset to nb stage 1 is cut off and the later stages store a rail level. Both figures come from the faults check of the same run.
