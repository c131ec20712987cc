# Comparator

The comparator decides the sign of X, the common top plate of the capacitor array, against the level that X held when it was released from auto-zero. It follows the sampling comparator of part a of "CMOS Successive-Approximation A/D Converter": during sampling the first amplifier stage is closed in unity feedback through X, so that X stores the stage's own trip point, and after the release every later change of X is amplified open loop.

The preamplifier has three common-source stages, each an nfet_g5v0d10v5 input with a pfet_g5v0d10v5 current-source load. Stage 1 takes X at its gate and has a diode-connected nfet of the same size in its source (s1), so that its trip point, which is the level that X stores, lies two gate-source voltages above vss (1.2 V to 1.9 V over the corners) instead of one. The first trial moves X by up to 0.65 V either way, so X then stays clear of both rails at every corner and crossing, where a plain nfet input left it at 0.53 V at sf and 125 C. The auto-zero switch of stage 1 is a transmission gate (az1 with its own inverter for az1b), because the nfet alone would not pass a level this high at 3.0 V. Stages 2 and 3 are coupled by MIM capacitors (cc1, cc2) and have no grounded capacitor on their inputs. Stages 1 and 2 each have a diode-connected nfet (ad1, ad2) from the output to the stage's source, 1 um long against the 0.5 um of the input device, so that at balance it carries only a few per cent of the stage current (0.6 % in stage 1 and 4.8 % in stage 2 at tt, see the operating point below). In stage 2 its gm halves the output resistance and the gain (from 23 to 10.5 at tt). After a trial that drives a stage output up, the diode takes the whole stage current, so the output stops about a gate-source voltage above the stage's source instead of at vdd, and the next input moves by a bounded step. Each of stages 2 and 3 has an nfet auto-zero switch from output to input (az2, az3). These switches are 1 um long, because after a trial far from balance the stage output rests at a rail with the switch's gate at vss, and a 0.5 um switch then leaked enough charge off i2 at ff, 3.0 V and 125 C to move the next decision by 0.2 LSB. Each has a dummy nfet of half its channel (0.42 um by 0.5 um) with drain and source on the stage input, driven by the inverse of its phase, which takes back most of the charge that the switch leaves on the input when it opens. Without the dummy on i2 the injection of az2 moved o2 by 1.1 V at its release, and the part of that step still settling at the next release, which varies with mismatch, gave a comparator-only residual of 0.125 LSB in the worst of 20 samples at tt. The stages are released in order, first stage first, so that each later stage stores the charge-injection error of the one before it. 

The last stage output o3 is compared with vr, the output of a diode-connected replica of a later stage. A differential pair with a mirror load (dn0, dn1, dp0, dp1) turns o3 - vr into a single-ended swing at m, which drives a common-source pfet (ds) against a current sink (dk) on the bias line nd. The pfet is wider than the mirror, so that r rests high at balance and swings from rail to rail, and an inverter makes rb from r. After a trial far from balance r falls through its whole swing at the current of the sink, so the sink is twice as wide as the bias diode of nd, 0.29 uA at tt (section How the overdrive rows were met). An inverter of m in place of the sink drove r faster both ways, but m rests between the rails whenever o3 lies near vr, as in auto-zero, and that inverter then drew 13.7 uA at fs with 3.6 V and -40 C (commit 2bf6c48, schematic operating point). Both latch inputs therefore reach the rails at every corner and supply, where the earlier driver stopped r at the tail node of its pair (1.50 V at tt and 3.6 V, so that the latch saw no difference). A strongarm latch resolves r and rb while lat is high, and a set-reset latch of two NAND gates holds the decision while the strongarm latch is reset. The port clr is kept in the port list and drives nothing, because the clamp that it drove in the first version was removed; a later clamp of o1 to a replica of stage 1 while clr was high moved the decision after an overdrive by 0.319 LSB at tt and was not kept.

All bias comes from vdd. A beta-multiplier of nfets with a 4:1 ratio and a res_high_po resistor of nine segments sets about 0.29 uA in its gate lines nb and pb. Stages 1 and 2 each have a load line of their own (pa1, pa2), made by an nfet mirror of nb into a diode-connected pfet, and stage 3 and the replica, which copies it, share the line of stage 2 (a stage without a line of its own in design/sizes.yaml takes the line of the stage before it). The load of stage 1 is a narrow, short pfet (1 um by 0.9 um) and that of stage 2 a narrow one (1 um by 2 um). After a trial far from balance the output of a stage moves by up to a volt, and the load's gate-drain capacitance carries that swing onto its line. The line's diode follows with a gm several times smaller than the load's, so the load's gate-drain capacitance counts several times over at the output. A load of 1 um width has a quarter of the gate-drain capacitance of the 4 um load before it, and at 0.9 um length it carries 1.58 uA in stage 1 at tt (1.18 uA before). Stage 2 draws 0.75 uA at tt, stage 3 twice the line current and the replica half of it. The swing of o3 reaches the shared line through the gate-drain overlap of the 2 um load of stage 3, and the rows that hold an overdrive (comparator_overdrive and its conditions) are met with it; sharing the line saves its 0.43 uA at ff with 3.0 V and 125 C. In the first version the load of stage 1 hung on pb and the loads of stages 2 and 3 on one decoupled line, and the decoupled line took longer than a bit cycle to recover from an overdrive; the present lines carry no decoupling capacitor. The driver takes its pfet bias from pb and has its own nfet bias line nd for its tail and sink, decoupled to vss.

The start-up is a stack of six long pfets (sp0 to sp5) from vdd to the node st, with their gates at vss, a sense nfet sn0 from st to vss with its gate on nb, and a kick nfet sn1 from pb to nb with its gate on st. While the bias is off, the pull-up lifts st and sn1 draws current out of pb into nb, which starts the beta-multiplier; once the bias runs, sn0 holds st near vss and sn1 is off. The sense device is 8 um wide (two pieces of 4 um). With the 2 um sense device of commit 6189b2d the pull-up, whose gates see the whole supply, was stronger than sn0 at -40 C: st stood at 1.69 V at ff_cold and 1.90 V at ss with -40 C, above nb, so sn1 stayed on and fed the bias, and at fs with 3.6 V and -40 C the bias ran at 0.52 uA against 0.29 uA at tt. The rows comparator_startup_off and comparator_startup_off_ss_cold hold st at least 0.3 V below nb in auto-zero.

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

The benches run a conversion in 8 us, the 125 kS/s at which the Timing section of the architecture closes the timing, with a sample phase of three cycles, so that a conversion takes eleven cycles and a bit cycle lasts 727 ns. The architecture adds sample cycles where the release spacing needs them. The releases are timed back from the first trial: stage 3 is released 30 ns before it, stage 2 600 ns before that and stage 1 650 ns earlier still, 5.5 and 6.4 time constants at the slowest corner. Stage 1 is thus closed in unity feedback from 50 ns to 902 ns, and the rows comparator_settling and comparator_settling_ss_cold (bench settle) hold X within 0.6 mV (1/8 LSB at X) of the level at which it settles when az1 stays closed, for the sample condition of the Timing section. The latch is strobed 100 ns before the end of each bit cycle, which leaves the latch and the register that stores its decision that time before the next trial. The current bench runs the same eleven cycles in 10 us (100 kS/s), as its row asks. The timing is defined once, in benches/timing.inc, where each bench's bit cycle is the conversion time over the number of cycles; benches/phases.inc derives every instant from it and hands the instants that the measurements need to the control sections, and tests/test_timing.py holds the conversion time to 125 kS/s and the releases inside the sample phase. Times are from the start of the conversion.

Until commit c6cf57c the benches ran a bit cycle of 800 ns with the same eleven cycles, 8.8 us per conversion or 114 kS/s, below the rate at which the timing must close. At 727 ns the overdrive shift of that cell rose from 0.048 to 0.072 LSB at tt (section How the overdrive rows were met). Until commit 52af027 stage 1 was released 300 ns before the end of the first cycle, and at ss with 3.0 V and -40 C X was then still 8 mV above the level at which it settles (1.8808 V against 1.8727 V, the extracted cell of commit 2bf6c48 run with ngspice outside the project, with the deck of the overdrive bench and az1 held closed in the second run), so stage 1 worked 0.19 V below its auto-zero level during the trials. The later stages stored the level that stage 1 drove from it, so the offset rows were met, but the sample condition was not.

| Phase | Time |
|---|---|
| pre_n low | 0 to 40 ns |
| az1 high | 50 ns to 902 ns |
| az2 high | 0 to 1552 ns |
| az3 high | 0 to 2152 ns |
| trial starts (C1 to VSS, d7 to VREF) | 2182 ns |
| clr high | first 100 ns of every bit cycle |
| lat high | 627 ns to 707 ns of every bit cycle |

## Hand calculation

The figures below are first-order estimates. The simulated figures are in the next section.

| Quantity | Estimate | Budget |
|---|---|---|
| bias current | 0.29 uA: n UT ln 4 = 54 mV (n = 1.5) across 188 kΩ (nine segments of 20.9 kΩ) | |
| supply current | 4.8 uA: bias core 0.58, two line mirrors 0.58, stage 1 1.03 (a load of 3.3 times the W/L of its line diode), stage 2 0.61 (twice), stage 3 0.61 (twice, on the line of stage 2), replica 0.15, latch driver 0.73 (its bias line 0.15, tail 0.29, sink 0.29), start-up pull-up 0.3, precharge of 1.27 pF by 1.5 V at 100 kHz 0.19 | 8 uA |
| stage gain | about 12 for stage 1: a transconductance of 18.5 uS at 1.58 uA, halved by the diode in its source, against 0.8 uS of drain conductance from the input device and 0.8 uS from the 0.9 um load (an Early voltage of about 2 V on each); about 11 for stage 2, a gm of 16 uS at 1 uA against 0.7 uS of drain conductance (an Early voltage of about 2 V on each device) and 0.8 uS from ad2, taking its share of the current (5 %) from the operating point below; about 32 for stage 3 | |
| attenuation of a coupling | 0.43 into i2 and 0.40 into i3: cc of 19.8 fF against the next input's gate (4 fF for an2, 2 fF for an3), its gate-drain capacitance multiplied by the stage gain (1.2 fF times 11, 0.6 fF times 32) and about 9 fF of wiring | |
| open-loop time constant of stage 1 | about 26 ns: 0.63 MΩ (the two drain conductances above) on about 41 fF while stage 2 is still in auto-zero and holds i2 (cc1, 18 fF; the drains and the switches, 10 fF; 13 fF of wiring) | 130 ns for gap1 (650 ns), 120 ns for gap2 (600 ns) |
| closed-loop time constant of stage 1 in auto-zero | about 86 ns at ss_hot: the 1.27 pF at X over the 14.7 uS of stage 1 (1.65 uA at n UT = 51 mV, halved by the diode in the source); the settle deck of the sign-off run of commit 694d359, run with ngspice outside the project with X printed every 100 ns, decays with 142 ns there | X within 0.6 mV after the 852 ns that az1 is closed |
| injection of az1 on X | 0.7 mV: half of 1.2 fC of channel charge plus 0.3 fC of overlap on 1.27 pF, 0.12 LSB referred to VIN, stored by stage 2 | |
| injection of az3 on i3 | about 20 mV on 42 fF without the dummy; divided by the gains and attenuations of stages 1 and 2 (12 x 0.43 x 10 x 0.40 = 21), 1 mV at X or 0.18 LSB, which is why stage 3 has a dummy switch | 0.1 LSB |
| latch and replica offset | 30 mV divided by the gain from X to o3 (21 x 32, about 670), 0.008 LSB | |
| resolution | 1/16 LSB at VIN is 0.37 mV at X, about 0.35 V at o3 in the linear limit, so the trial is limited by settling, not gain | 1/16 LSB |

The simulated supply current is 5.07 uA at tt in the sign-off run of commit 694d359 (`signoff run signoff/sar_adc.toml` after `make all`), 6 % above the estimate, most of it in stage 1, whose 0.9 um load carries 1.58 uA against the 1.03 uA that its W/L gives. The operating point of the schematic in auto-zero, from `signoff sim signoff/sar_adc.toml op --corner tt,ss_hot,ff_cold --schematic --samples 0` at commit 52af027, gives stage currents of 1.58 uA and 0.75 uA at tt, a share of the diode of 0.6 % in stage 1 (0.2 % to 1.6 % over the three corners) and 4.8 % in stage 2 (4.4 % to 5.1 %), and a gain of stage 2 of 10.4 at tt (9.6 to 11.4), against 22 without the diode's gm. In stage 1 the diode's gm is a small part of the output conductance at balance, and at ss with 3.0 V and -40 C, where o1 lies 0.19 V below its auto-zero level during the trials, it carries only picoamperes; it serves to bound o1 after a trial far below balance, and without it (ad1 alone removed, an extracted cell run outside the project at commit cdfd188) the shift after an overdrive was 0.93 LSB at tt and the comparator-only residual 0.32 LSB at ff_cold with 3.0 V and 125 C. The settling of stage 1 in the release bench of the sign-off run is 63 ns at tt, 2.4 times the estimate, which leaves out the load line, on which o1 acts through the load's gate-drain capacitance, and takes the drain conductances from an Early voltage of 2 V.

The X-referred size of one LSB is VREF/256 times C1 over the total capacitance at X, 5.86 mV for the drawn ratio of one half. The hold bench measures it in the same run as one step of the LSB plate.

## Layout

The layout generator (gumsar_sizer.layout) draws every device with the kit's own generator and routes the cell in metal2 and metal3. It places whatever device list the netlist gives, by the group of each device and the layout hints of the cell, and names no net of its own.

| Hint | Use |
|---|---|
| blocks | groups that share rows, from the bottom of the cell up: bias and start-up, the preamplifier, then the latch and the output latch |
| widest | the widest transistor written in one piece (6 um); a wider one is written by the netlist generator as equal pieces in parallel (an1 and as1 as two each) |
| substrate, well | the nets that tap the substrate (vss) and the n-wells (vdd) |
| quiet | nets whose charge holds a sample (x, i2, i3) |
| shield | the net of the tracks drawn beside every quiet track (vss) |
| probes | internal nets that get a label for the benches |

Devices of one group, kind and size that are joined in series through nets used by nothing else (no port, probe or quiet net) are drawn as one array of the kit generator. The start-up pullups sp0 to sp5 are one pfet with m = 6 in one guard ring, joined at alternate ends by metal1 jumpers, with their gates on a metal1 spine down the middle and the gate contacts cut short to keep clear of the jumpers. The bias resistor br0 to br8 is one res_high_po with nx = 9, joined the same way at the ends of its bars. Only the two free ends, the gate and the ring are routed. Transistor chains must be at least 2 um long, so that the spine keeps clear of the end pins. Each run of abutted pfets gets one n-well over the outline of the whole run, because wells of unequal height would otherwise leave notches under the 1.27 um n-well spacing.

Each block has rows of its own. The nfets, resistors and MIM capacitors of a block are placed in lower rows and its pfets in upper rows facing them, both in the order of the device list, so that each stage sits with its coupling capacitor and matched devices are side by side. Each pfet is moved over the lower pins of its own nets, and it abuts its neighbour unless that would move it by more than half the n-well gap of 2 um. A block is mirrored where that brings its nets closer to the same nets in the blocks below. The width of the cell is taken among widths 1 um apart: first among those at which no quiet net needs a trunk, then among those with the fewest signal nets on trunks, and then the one of least area. A trunk runs beside the tracks of every stack it passes; with the sizes of commit 2bf6c48 the floorplan of least area (42.6 um by 96.7 um, 4121 um2) put eighteen signal nets on trunks and coupled o2 onto o1 by 2.38 fF (0.10 fF in the cell taken) after extraction, which moved the offset by 0.55 LSB and the overdrive shift by up to 1.1 LSB at tt (an extracted cell run outside the project), while the one taken has four (o3, pa1, pa2, pb).

Every net has one metal3 track in each pair of rows that it reaches. The tracks run over both rows and the gap between them, and keep 1.25 um from every MIM bottom plate, so the rows need no routing channel. Metal2 stubs join the pins to the tracks. A net that reaches more than one pair of rows also has a metal2 trunk on the left or right side of the cell, whichever gives the shorter tracks. A track through the rows of a quiet net counts four times its length in that choice, so that long tracks stay out of the preamplifier. Each quiet track has a vss track on either side over its whole length, tied to the vss trunk, so that no other wire runs beside it. A quiet net that still needs a trunk gets it outside the vss trunk, on the same side.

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

No other digital net (lat, m, r, rb, on, op) couples into x, i2 or i3 in the present cell, and o2 couples onto o1 by 0.10 fF as at commit cdfd188. The cell misses the area goal of 4000 um2 by 153 um2, 26 um2 more than at commit cdfd188. The floorplan of least area for the present sizes would take 3880 um2 (40.6 um by 95.5 um) with eighteen signal nets on trunks; it was not laid out, because the floorplan of that kind coupled o2 onto o1 at commit 2bf6c48 (above). The floorplan fills about half of its box, because each block leaves part rows of its own and the gaps between rows grow to fit the tracks.

Most of the capacitance of i2 and i3 is to vss, through the shields, and most of that of o1 and o2 is to vss and vdd.

## Simulated figures

All figures are from the extracted comparator, from `signoff run signoff/sar_adc.toml` after `make all` at commit 694d359, with the benches at 125 kS/s (section Phases). The rows with samples are judged on 20 mismatch samples at tt, the others at the three corners without mismatch, and each row named after a condition (tt_3v6, ff_hot, ss_cold) at its one corner with the supply and temperature given in its configuration. The figures per corner come from the same run's bench logs. Every comparator row is met. The last column gives the figures of commit 18f9812, the cell before its loads were narrowed, at the same bit cycle but with stage 1 released at 427 ns, where the three overdrive rows missed.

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

The settling figure is checked once by a second simulation: the settle deck at ss_hot with X printed every 100 ns in both runs gives 1.41088 V at the release (900 ns) and 1.41040 V from 1400 ns to the end of the sample phase with az1 closed, 0.48 mV apart, as the bench prints, and the approach decays with 142 ns.

The auto-zero level of x is 1.59 V at tt, 1.42 V at ss_hot and 1.68 V at ff_cold (xrel of the hold bench). The residue of one LSB at x is 5.32 mV at tt in the hold bench, against 5.86 mV for the drawn ratio, so the parasitic capacitance at x is about 10 % of the array.

The time constants behind comparator_spacing come from small steps of x through the lsb plate 20 ns after the release of each stage, sampled 40 ns, 80 ns and 120 ns after the step. Stage 1 settles with 61 ns at tt, 66 ns at ss_hot, 52 ns at ff_cold, 38 ns at ff_cold with 3.0 V and 125 C and 101 ns at ss_hot with -40 C, and the step through stages 1 and 2 with 64 ns, 76 ns, 49 ns, 26 ns and 109 ns. The slowest, the step through stage 2 at ss with 3.0 V and -40 C, leaves 5.5 time constants in the spacing of 600 ns. Until commit 18f9812 the samples were 60 ns apart. With the faster stages of commit 2bf6c48 the step through stage 2 at ff with 3.0 V and 125 C had settled within 120 ns, to within a slow drift after the release (0.05 mV), so the third sample rose again and the measurement refused it. Printed every 10 ns, the step responses of both stages decay without a turn at all five conditions from 40 ns to 120 ns after the step, and at ss with 3.0 V and -40 C the 40 ns and 60 ns samplings give the same 101 ns and 102 ns for stage 1.

### Earlier work on the overdrive and spacing rows

The runs named below as outside the project were made with `signoff sim signoff/sar_adc.toml BENCH --corner C --at vdd=V --at temp=T --samples 0` (or `runs/crossings.toml` for the crossings) on uncommitted copies of the project with one size or device changed from the commit named, and with ngspice directly on the extracted netlist of a sign-off run for the capacitance and timing probes; none of these copies was committed, so their figures name the commit that each copy started from.

The comparator of commit 44f99cf missed comparator_overdrive after extraction (0.220 LSB at tt, up to 0.453 LSB at ss with -40 C) and comparator_spacing (3.09 to 4.52), while its schematic shifted by only 0.008 LSB after an overdrive. Runs of its extracted netlist outside the project, at tt and with the overdrive bench's series, found:

- The shift has the sign of the overdrive (0.21 LSB one way after a d7 trial 64 LSB above, 0.22 LSB the other way after one 64 LSB below), and a second trial with the plates unchanged repeats the flip of the first to within 0.001 LSB, so the shift is a memory of the overdrive and not a drift between the trials.
- With every extracted capacitor removed the shift is 0.009 LSB, with the coupling capacitors removed and the grounded ones kept 0.049 LSB, and with only the couplings of o1, o2, o3 and s1 removed 0.070 LSB. The extracted capacitance on the stage outputs made stage 1 and the step through stage 2 settle with 119 ns and 129 ns at tt (stage 1 with 168 ns at ss with -40 C), against 79 ns and 73 ns at tt on the schematic, so that the stages had not recovered from the overdrive within the 700 ns before the next latch.
- An ideal 1 nF on each load line brought the shift to 0.055 LSB at tt. The load's gate-drain capacitance carries the swing of o1 onto its load line, whose 8 um by 4 um load gate and 1 um by 3 um diode give it a first-order time constant of about 40 ns (about 110 fF on the 2.7 uS of the line diode).

The cell of commit cdfd188 therefore had smaller loads in stages 1 and 2 (2 um long, 4 um and 1.7 um wide, against 8 um by 4 um and 4 um by 4 um), which cut the capacitance and time constant of the load lines, no grounded capacitors on i2 and i3, which cut the load on o1 and o2, and the diode-connected nfets ad1 and ad2, which bound the swing after an overdrive and halve the gain and the output resistance of stage 2. An earlier version of the present cell without the two diodes shifted by 1.5 LSB at tt after an overdrive, and its step through stage 2 settled with 1 us at ss with -40 C. The smaller loads first raised the supply current to 8.85 uA at ff_cold and 9.44 uA at ff_cold with 3.0 V and 125 C, so the bias resistor gained a ninth segment and the load of stage 2 went from 2.0 um to 1.7 um wide. The spacing rows needed one more step: stage 1 settled with up to 172 ns, so the sample phase has three cycles, which the architecture allows where the release spacing needs it, and the spacings were 1000 ns and 850 ns at the 800 ns bit cycle (900 ns and 780 ns now, section Phases). Variants tried on the way and not kept, each run as an extracted cell outside the project: an input device of stage 2 as wide as that of stage 1 (comparator-only residual 0.33 LSB at ff with 3.0 V and 125 C), a diode of 0.5 um length in stage 1 (0.21 LSB there), a start-up pull-up of twelve devices (overdrive shift 0.12 LSB at ss with -40 C), pull-up gates on nb (0.18 LSB there), half the current in the driver with a pull-up of eight devices (0.61 LSB there), the same with half the current in the load lines as well (1.2 LSB at tt), and ten resistor segments (0.072 LSB at tt).

At commit 6189b2d every comparator row was met, the overdrive shift at ss with -40 C at 0.056 LSB. The crossing runs then showed 11.6 uA at fs with 3.6 V and -40 C, and its operating point showed the start-up still on at -40 C (see the start-up above). With the sense device widened to 8 um the start-up is off at every corner and the current at that crossing falls to 5.70 uA, but the overdrive shift at ss with -40 C rises to 0.175 LSB, and it misses at all four crossings at -40 C (see the crossing report), so those conditions had been met only with the start-up's current in the bias. With the start-up off, none of these brought it back (each an extracted cell run outside the project, figure at ss with 3.0 V and -40 C): eight resistor segments (0.120 LSB, with 8.73 uA at ff with 3.0 V and 125 C), a stage-2 load of 2.0 um (0.175 LSB), a stage-1 diode of 0.75 um length (0.175 LSB), a stage-1 load of 4.4 um (0.183 LSB), and MIM capacitors of 8 um on nb, on pb or on both (0.176 to 0.183 LSB). The shift is that of the series low, after a d7 trial 64 LSB above the flip, while the series high after a trial below it shifts by 0.081 LSB. The row stands on the pending list with its figure. The current at ff with 3.0 V and 125 C (7.84 uA) and at tt with 3.6 V (7.75 uA) is the closest of the met rows to its limit, and it moved by more than its margin between cells that differed in the size of one device, so a change of the cell should rerun it.

### How the overdrive rows were met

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

The runs at the crossings of process, supply and temperature that the locked corners do not reach, made outside CI, are reported in "Crossing runs of the comparator".

## Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| no_autozero | removes the transmission gate az1, azp1 and its inverter from the schematic and, through the shared device list, from the layout; X is precharged to vdd and never sampled | spec:offset_corners | 128 LSB at all three corners, where the limit is 0.25 LSB (93 LSB to 128 LSB at commit 18f9812) |
| no_offset_storage | connects the transmission gate from X to the bias node nb instead of to o1, so X is reset to a fixed bias and no longer stores the trip point of stage 1 | spec:offset_corners | 128 LSB at all three corners, because no flip is found |

The trip point of stage 1 lies two gate-source voltages above vss and nb only one, so with X reset to nb stage 1 is cut off and the later stages store a rail level. Both figures come from the faults check of the sign-off run of commit 52af027. The patches were written anew at commit 2bf6c48, because the stage loop of the netlist generator changed there, and make the same change as before.
