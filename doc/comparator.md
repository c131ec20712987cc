# Comparator

The comparator decides the sign of X, the common top plate of the capacitor array, against the level that X held when it was released from auto-zero. It follows the sampling comparator of part a of "CMOS Successive-Approximation A/D Converter": during sampling the first amplifier stage is closed in unity feedback through X, so that X stores the stage's own trip point, and after the release every later change of X is amplified open loop.

The preamplifier has three common-source stages, each an nfet_g5v0d10v5 input with a pfet_g5v0d10v5 current-source load. Stage 1 takes X at its gate and has a diode-connected nfet of the same size in its source (s1), so that its trip point, which is the level that X stores, lies two gate-source voltages above vss (1.2 V to 1.9 V over the corners) instead of one. The first trial moves X by up to 0.65 V either way, so X then stays clear of both rails at every corner and crossing, where a plain nfet input left it at 0.53 V at sf and 125 C. The auto-zero switch of stage 1 is a transmission gate (az1 with its own inverter for az1b), because the nfet alone would not pass a level this high at 3.0 V. Stages 2 and 3 are coupled by MIM capacitors (cc1, cc2) and have no grounded capacitor on their inputs. Stages 1 and 2 each have a diode-connected nfet (ad1, ad2) from the output to the stage's source, 1 um long against the 0.5 um of the input device, so that at balance it carries only a few per cent of the stage current (0.6 % in stage 1 and 4.8 % in stage 2 at tt, see the operating point below). In stage 2 its gm halves the output resistance and the gain (from 23 to 10.5 at tt). After a trial that drives a stage output up, the diode takes the whole stage current, so the output stops about a gate-source voltage above the stage's source instead of at vdd, and the next input moves by a bounded step. Each of stages 2 and 3 has an nfet auto-zero switch from output to input (az2, az3). These switches are 1 um long, because after a trial far from balance the stage output rests at a rail with the switch's gate at vss, and a 0.5 um switch then leaked enough charge off i2 at ff, 3.0 V and 125 C to move the next decision by 0.2 LSB. Each has a dummy nfet of half its channel (0.42 um by 0.5 um) with drain and source on the stage input, driven by the inverse of its phase, which takes back most of the charge that the switch leaves on the input when it opens. Without the dummy on i2 the injection of az2 moved o2 by 1.1 V at its release, and the part of that step still settling at the next release, which varies with mismatch, gave a comparator-only residual of 0.125 LSB in the worst of 20 samples at tt. The stages are released in order, first stage first, so that each later stage stores the charge-injection error of the one before it. 

The last stage output o3 is compared with vr, the output of a diode-connected replica of a later stage. A differential pair with a mirror load (dn0, dn1, dp0, dp1) turns o3 - vr into a single-ended swing at m, which drives a common-source pfet (ds) against a current sink (dk) on the bias line nd. The pfet is wider than the mirror, so that r rests high at balance and swings from rail to rail, and an inverter makes rb from r. After a trial far from balance r falls through its whole swing at the current of the sink, so the sink is twice as wide as the bias diode of nd, 0.29 uA at tt. Both latch inputs reach the rails at every corner and supply. A strongarm latch resolves r and rb while lat is high, and a set-reset latch of two NAND gates holds the decision while the strongarm latch is reset. The port clr is kept in the port list and drives nothing in the present cell.

All bias comes from vdd. A beta-multiplier of nfets with a 4:1 ratio and a res_high_po resistor of nine segments sets about 0.29 uA in its gate lines nb and pb. Stages 1 and 2 each have a load line of their own (pa1, pa2), made by an nfet mirror of nb into a diode-connected pfet, and stage 3 and the replica, which copies it, share the line of stage 2 (a stage without a line of its own in design/sizes.yaml takes the line of the stage before it). The load of stage 1 is a narrow, short pfet (1 um by 0.9 um) and that of stage 2 a narrow one (1 um by 2 um). After a trial far from balance the output of a stage moves by up to a volt, and the load's gate-drain capacitance carries that swing onto its line. The line's diode follows with a gm several times smaller than the load's, so the load's gate-drain capacitance counts several times over at the output. A load of 1 um width has a quarter of the gate-drain capacitance of a 4 um load. The line diode of stage 1 is 4 um long, so that the load of 0.9 um length carries 2.10 uA at tt, a third more than with a line diode of 3 um, because the current of stage 1 sets how far X moves while a moving input is sampled (rows dacsw_aperture and dacsw_moving of *dacsw: input switch and bottom-plate drivers*). Stage 2 draws 0.75 uA at tt, stage 3 twice the line current and the replica half of it. The swing of o3 reaches the shared line through the gate-drain overlap of the 2 um load of stage 3, and the rows that hold an overdrive (comparator_overdrive and its conditions) are met with it; sharing the line saves its 0.43 uA at ff with 3.0 V and 125 C. The lines carry no decoupling capacitor, because a decoupled line takes longer than a bit cycle to recover from an overdrive. The driver takes its pfet bias from pb and has its own nfet bias line nd for its tail and sink, decoupled to vss.

The start-up is a stack of six long pfets (sp0 to sp5) from vdd to the node st, with their gates at vss, a sense nfet sn0 from st to vss with its gate on nb, and a kick nfet sn1 from pb to nb with its gate on st. While the bias is off, the pull-up lifts st and sn1 draws current out of pb into nb, which starts the beta-multiplier; once the bias runs, sn0 holds st near vss and sn1 is off. The sense device is 8 um wide (two pieces of 4 um). The pull-up's gates see the whole supply, so a narrower sense device loses to it at -40 C, st rises above nb and sn1 keeps feeding the bias. The rows comparator_startup_off and comparator_startup_off_ss_cold hold st at least 0.3 V below nb in auto-zero.

Before stage 1 is closed, a pfet precharges X to vdd. Stage 1 then pulls X down to its trip point through its own input transistor, which is fast from above, while from below the load current would need microseconds to lift the 1.44 pF at X.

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

The benches run a conversion in 8 us, the 125 kS/s at which the Timing section of the architecture closes the timing, with a sample phase of four cycles, so that a conversion takes twelve cycles and a bit cycle lasts 667 ns. The input switch of dacsw opens first, while stage 1 still holds X in unity feedback, and the stages are then released in order, timed back from the first trial: stage 3 is released 30 ns before it, stage 2 600 ns before that, stage 1 560 ns earlier still and the input switch 450 ns before stage 1. Each spacing is at least five time constants at the slowest condition of the one it follows: the closed-loop time constant of stage 1 with C1 floating for gap0 (450 ns), and the open-loop time constant of the stage released before for gap1 and gap2 (row comparator_spacing). A sample phase of three cycles would leave X less than 500 ns after the precharge before the input switch opens. Stage 1 is closed in unity feedback from 50 ns to 1477 ns, and the rows comparator_settling and comparator_settling_ss_cold (bench settle) hold X within 0.6 mV (1/8 LSB at X) of the level at which it settles when az1 stays closed. The plates settle in the first tdac (100 ns) of each bit cycle, and the latch is strobed 25 ns before its end, which leaves the preamplifier 542 ns after the plates have settled. In runs of the overdrive bench on the working tree during this change (`signoff sim signoff/sar_adc.toml overdrive` at ss_hot with -40 C), the shift of the fine decision after an overdrive reached 0.079 LSB with the strobe 100 ns before the end, as in the earlier timing of eleven cycles. With the strobe 40 ns before the end it was 0.041 LSB while dacsw pulled c1 down through one nfet of 0.42 um by 1.0 um, and 0.069 LSB with the present stack, which pulls c1 down faster. With 25 ns it was 0.061 LSB with that stack, and with the present sizes (a stack of 0.6 um nfets and a third more current in stage 1) it is 0.016 LSB, the row's figure. The current bench runs the same twelve cycles in 10 us (100 kS/s), as its row asks. The timing is defined once, in benches/comparator/timing.inc, where each bench's bit cycle is the conversion time over the number of cycles; benches/comparator/phases.inc derives every instant from it and hands the instants that the measurements need to the control sections, and tests/test_timing.py holds the conversion time to 125 kS/s, the input switch and the releases inside the sample phase and the plates' share before the strobe. Times are from the start of the conversion.

| Phase | Time |
|---|---|
| pre_n low | 0 to 40 ns |
| smp high (input switch closed) | 0 to 1027 ns |
| az1 high | 50 ns to 1477 ns |
| az2 high | 0 to 2037 ns |
| az3 high | 0 to 2637 ns |
| trial starts (conv high: C1 to VSS, d7 to VREF) | 2667 ns |
| clr high | first 100 ns of every bit cycle |
| plates settled | first 100 ns of every bit cycle |
| lat high | 642 ns to 657 ns of every bit cycle |

## Offset storage with C1 floating

The input switch opens 450 ns before the first-stage auto-zero switch, so C1 floats when az1 opens, and X then sees only the capacitance of the array beside C1 and its own parasitic capacitance, about 0.80 pF (1.44 pF less the 0.64 pF of C1). The charge q that az1 leaves on X is therefore no longer stored exactly. It moves X by q/(Ctot - C1), and because stage 2 stores X after that step while the trials load X with the whole array, the flip input moves by the same voltage. The first-stage switch is the minimum transmission gate (0.42 um by 0.5 um for each device) without dummies.

The hand figure of q is dominated by the device that opens last. The pfet, whose gate az1b follows az1 through an inverter, opens after the nfet, so its overlap charge (cgso of 0.16 fF/um to 0.43 fF/um in the kit's models, 0.07 fF to 0.18 fF for 0.42 um, times the 3.0 V of the edge, 0.2 fC to 0.55 fC) and about half of its channel charge (2.98 fF/um2 from toxe of 11.6 nm, times 0.21 um2 and about 0.4 V of overdrive at tt and 3.0 V, halved, 0.13 fC) reach X. The channel charge of the nfet, of about the same size, leaves while the pfet still holds X. The hand figure of 0.3 fC to 0.7 fC gives 0.4 mV to 0.9 mV at X, within a factor of 2 of the simulated step. The second simulation runs/kick.sp (`sh runs/kick.sh`, section Steps at the opening of the input switch and of the first-stage switch of *Sampling order: moving input and first-stage injection*) gives 0.78 mV to 1.00 mV 20 ns after the release and 0.57 mV to 0.68 mV when stage 2 is released, which is 0.049 LSB to 0.058 LSB referred to VIN (commit 5bbf508). This is the remaining first-stage injection inside comparator_residual, which the offset bench measures against VREF W(d7)/W(C1).

A gate of twice the width (0.84 um) with dummies of 0.42 um on X for both devices, driven in antiphase, was tried. It moved X by 1.9 mV to 2.2 mV at the release, twice as much, and the offset at ss with -40 C rose to 0.40 LSB. The dummies are driven by the same edges as the switch and turn on while it still conducts, and the run did not separate the causes further. The minimum gate was kept.

## Hand calculation

The figures below are first-order estimates. The simulated figures are in the next section.

| Quantity | Estimate | Budget |
|---|---|---|
| bias current | 0.29 uA: n UT ln 4 = 54 mV (n = 1.5) across 188 kΩ (nine segments of 20.9 kΩ) | |
| supply current | 5.1 uA: bias core 0.58, two line mirrors 0.58, stage 1 1.28 (a load of 4.4 times the W/L of its line diode), stage 2 0.61 (twice), stage 3 0.61 (twice, on the line of stage 2), replica 0.15, latch driver 0.73 (its bias line 0.15, tail 0.29, sink 0.29), start-up pull-up 0.3, precharge of 1.44 pF by 1.5 V at 100 kHz 0.22 | 8 uA |
| stage gain | about 12 for stage 1: a transconductance of 24.6 uS at 2.10 uA, halved by the diode in its source, against 1.05 uS of drain conductance from the input device and 1.05 uS from the 0.9 um load (an Early voltage of about 2 V on each); about 11 for stage 2, a gm of 16 uS at 1 uA against 0.7 uS of drain conductance (an Early voltage of about 2 V on each device) and 0.8 uS from ad2, taking its share of the current (5 %) from the operating point below; about 32 for stage 3 | |
| attenuation of a coupling | 0.43 into i2 and 0.40 into i3: cc of 19.8 fF against the next input's gate (4 fF for an2, 2 fF for an3), its gate-drain capacitance multiplied by the stage gain (1.2 fF times 11, 0.6 fF times 32) and about 9 fF of wiring | |
| open-loop time constant of stage 1 | about 20 ns: 0.48 MΩ (the two drain conductances above) on about 41 fF while stage 2 is still in auto-zero and holds i2 (cc1, 18 fF; the drains and the switches, 10 fF; 13 fF of wiring) | 112 ns for gap1 (560 ns), 120 ns for gap2 (600 ns) |
| closed-loop time constant of stage 1 in auto-zero | about 66 ns at ss_hot: the 1.44 pF at X (64 units of 19.96 fF and 13 % beside them, from the residue per LSB of the hold bench) over the 21.7 uS of stage 1 (2.21 uA at n UT = 51 mV, halved by the diode in the source); with C1 floating after the input switch opens, the release bench measures 68 ns there (tau0), more than the 0.8 pF beside C1 alone would give, which these runs do not explain | gap0 (450 ns) at least five of these; X within 0.6 mV after the 1427 ns that az1 is closed |
| injection of az1 on X | 0.4 mV to 0.9 mV: 0.3 fC to 0.7 fC from the pfet, which opens last, on the 0.8 pF beside C1, left in the flip input because C1 floats (section Offset storage with C1 floating) | 0.1 LSB with the rest of the comparator |
| injection of az3 on i3 | about 20 mV on 42 fF without the dummy; divided by the gains and attenuations of stages 1 and 2 (12 x 0.43 x 10 x 0.40 = 21), 1 mV at X or 0.18 LSB, which is why stage 3 has a dummy switch | 0.1 LSB |
| latch and replica offset | 30 mV divided by the gain from X to o3 (21 x 32, about 670), 0.008 LSB | |
| resolution | 1/16 LSB at VIN is 0.37 mV at X, about 0.35 V at o3 in the linear limit, so the trial is limited by settling, not gain | 1/16 LSB |

The simulated supply current is 5.65 uA at tt in the sign-off run of commit 5bbf508 (`signoff run signoff/sar_adc.toml` after `make all`), 11 % above the estimate, most of it in stage 1, whose 0.9 um load carries 2.10 uA against the 1.28 uA that its W/L gives. The operating point of the schematic in auto-zero, from `signoff sim signoff/sar_adc.toml op --corner tt,ss_hot,ff_cold --schematic --samples 0` at commit 5bbf508, gives stage currents of 2.10 uA and 0.75 uA at tt, a share of the diode of 0.6 % in stage 1 (0.2 % to 1.6 % over the three corners) and 4.8 % in stage 2 (4.4 % to 5.1 %), and a gain of stage 2 of 10.4 at tt (9.6 to 11.4), against 22 without the diode's gm. In stage 1 the diode's gm is a small part of the output conductance at balance, and at ss with 3.0 V and -40 C, where o1 lies 0.19 V below its auto-zero level during the trials, it carries only picoamperes; it serves to bound o1 after a trial far below balance,. The settling of stage 1 in the release bench of the sign-off run is 48 ns at tt, 2.4 times the estimate, which leaves out the load line, on which o1 acts through the load's gate-drain capacitance, and takes the drain conductances from an Early voltage of 2 V.

The X-referred size of one LSB is VREF/256 times C1 over the total capacitance at X, 5.86 mV for the drawn ratio of one half. The hold bench measures it in the same run as one step of the LSB plate.

## Layout

The layout generator (the package gumsar_sizer.layout, with the hints that cells/comparator.py gives) draws every device with the kit's own generator and routes the cell in metal2 and metal3. It places whatever device list the netlist gives, by the group of each device and the layout hints of the cell, and names no net of its own.

| Hint | Use |
|---|---|
| blocks | groups that share rows, from the bottom of the cell up: bias and start-up, the preamplifier, then the latch and the output latch |
| widest | the widest transistor written in one piece (6 um); a wider one is written by the netlist generator as equal pieces in parallel (an1 and as1 as two each) |
| substrate, well | the nets that tap the substrate (vss) and the n-wells (vdd) |
| quiet | nets whose charge holds a sample (x, i2, i3) |
| shield | the net of the tracks drawn beside every quiet track (vss) |
| probes | internal nets that get a label for the benches |

Devices of one group, kind and size that are joined in series through nets used by nothing else (no port, probe or quiet net) are drawn as one array of the kit generator. The start-up pullups sp0 to sp5 are one pfet with m = 6 in one guard ring, joined at alternate ends by metal1 jumpers, with their gates on a metal1 spine down the middle and the gate contacts cut short to keep clear of the jumpers. The bias resistor br0 to br8 is one res_high_po with nx = 9, joined the same way at the ends of its bars. Only the two free ends, the gate and the ring are routed. Transistor chains must be at least 2 um long, so that the spine keeps clear of the end pins. Each run of abutted pfets gets one n-well over the outline of the whole run, because wells of unequal height would otherwise leave notches under the 1.27 um n-well spacing.

Each block has rows of its own. The nfets, resistors and MIM capacitors of a block are placed in lower rows and its pfets in upper rows facing them, both in the order of the device list, so that each stage sits with its coupling capacitor and matched devices are side by side. Each pfet is moved over the lower pins of its own nets, and it abuts its neighbour unless that would move it by more than half the n-well gap of 2 um. A block is mirrored where that brings its nets closer to the same nets in the blocks below. The width of the cell is taken among widths 1 um apart: first among those at which no quiet net needs a trunk, then among those with the fewest signal nets on trunks, and then the one of least area. A trunk runs beside the tracks of every stack it passes, so a floorplan with many signal trunks couples the stages to each other (*Comparator variants and runs*, section Floorplan of least area), while the one taken has four (o3, pa1, pa2, pb).

Every net has one metal3 track in each pair of rows that it reaches. The tracks run over both rows and the gap between them, and keep 1.25 um from every MIM bottom plate, so the rows need no routing channel. Metal2 stubs join the pins to the tracks. A net that reaches more than one pair of rows also has a metal2 trunk on the left or right side of the cell, whichever gives the shorter tracks. A track through the rows of a quiet net counts four times its length in that choice, so that long tracks stay out of the preamplifier. Each quiet track has a vss track on either side over its whole length, tied to the vss trunk, so that no other wire runs beside it. A quiet net that still needs a trunk gets it outside the vss trunk, on the same side.

The table gives the sum of the extracted capacitances of each net, and the coupling between the nets named, from the extracted netlist that `signoff run signoff/sar_adc.toml` writes after `make all` at commit 52af027, and the area from the same run. The sign-off run of commit f97b70c gives the same area, and the GDS built after the package split equals that of commit c1d5446 in a KLayout XOR (*Comparator GDS across the package split* under runs/).

| Net | Capacitance |
|---|---|
| cell area | 67.8 um x 61.2 um, 4153 um2 |
| o1 | 13.1 fF |
| o2 | 8.2 fF |
| o3 | 11.4 fF |
| x | 9.4 fF |
| i2 | 8.8 fF |
| i3 | 8.1 fF |
| out and outb to i2 and i3 | none |
| pre_n to x | 0.49 fF |
| az1 and az1b to x | 0.37 fF |
| az2 and az2b to i2 | 0.20 fF |
| az3 and az3b to i3 | 0.20 fF |

No other digital net (lat, m, r, rb, on, op) couples into x, i2 or i3 in the present cell, and o2 couples onto o1 by 0.10 fF. The cell misses the area goal of 4000 um2 by 153 um2. The floorplan of least area for the present sizes would take 3880 um2 (40.6 um by 95.5 um) with eighteen signal nets on trunks; it is not taken, because a floorplan of that kind couples o2 onto o1 (1.82 fF in an earlier cell). The floorplan fills about half of its box, because each block leaves part rows of its own and the gaps between rows grow to fit the tracks.

Most of the capacitance of i2 and i3 is to vss, through the shields, and most of that of o1 and o2 is to vss and vdd.

## Simulated figures

All figures are from the extracted comparator, capdac and dacsw, from `signoff run signoff/sar_adc.toml` after `make all` on the tree of commit 5bbf508, with the benches at 125 kS/s and the input switch opened first (section Phases). The rows with samples are judged on 20 mismatch samples at tt, the others at the three corners without mismatch, and each row named after a condition (tt_3v6, ff_hot, ss_cold) at its one corner with the supply and temperature given in its configuration. The figures per corner come from the same run's values. Every comparator row is met.

| Row | Limit | tt | ss_hot | ff_cold | At the supply and temperature ends |
|---|---|---|---|---|---|
| offset, worst of 20 samples at tt | 0.25 LSB | 0.117 | | | |
| offset_corners | 0.25 LSB | 0.023 | 0.008 | 0.023 | 0.008 at tt and 3.6 V, 0.039 at ff_cold with 3.0 V and 125 C, 0.008 at ss_hot with -40 C |
| comparator_residual, worst of 20 samples at tt | 0.1 LSB | 0.038 | | | |
| comparator_residual_corners | 0.1 LSB | 0.005 | 0.026 | 0.004 | 0.011 at tt and 3.6 V, 0.062 at ff_cold with 3.0 V and 125 C |
| comparator_memory | 1/16 LSB | 0 | 0 | 0 | |
| comparator_x_range | at least 0 V | 0.91 | 0.74 | 0.99 | |
| comparator_settling | at most 0.6 mV | 0.014 | 0.005 | 0.024 | 0.004 at ss_hot with -40 C |
| comparator_release | 0.1 LSB | 0.039 | 0.036 | 0.044 | 0.067 at ff_cold with 3.0 V and 125 C |
| comparator_spacing | at least 5 | 9.50 | 6.59 | 13.8 | 6.62 at ss_hot with -40 C |
| comparator_overdrive | 1/16 LSB | 0.006 | 0.017 | 0.008 | 0.008 at tt and 3.6 V, 0.029 at ff_cold with 3.0 V and 125 C, 0.016 at ss_hot with -40 C |
| comparator_hold | 1/16 LSB | 0.0008 | 0.00005 | 0.0012 | |
| comparator_current | 8 uA | 5.65 | 6.23 | 5.72 | 5.93 at tt and 3.6 V, 7.93 at ff_cold with 3.0 V and 125 C |
| comparator_startup | at least 1 uA | 5.53 | 6.40 | 5.55 | |
| comparator_startup_off | at least 0.3 V | 0.78 | 0.69 | 0.83 | 0.88 at ss_hot with -40 C |

In the sign-off run of commit 8c59a3a (`signoff run signoff/sar_adc.toml` after `make all`), whose input switch has devices of 1.05 um instead of 0.84 um and which adds the corner sf_cold (sf at 3.6 V and -40 C, low passives), every comparator row is met at the four corners. The rows that the switch moves have these figures there: offset 0.102 LSB and comparator_residual 0.038 LSB as the worst of 20 samples at tt, comparator_residual_corners 0.011 LSB, 0.027 LSB, 0.014 LSB and 0.014 LSB at tt, ss_hot, ff_cold and sf_cold, offset_corners 0.008 LSB at all four, comparator_residual_ff_hot 0.078 LSB, comparator_offset_ff_hot 0.055 LSB and comparator_overdrive_ff_hot 0.031 LSB. The others lie within 0.005 of the table in their unit (0.02 for comparator_spacing), and at sf_cold the current is 5.24 uA, the spacing 11.6 and x_range 0.84 V. The switch's step at mid-scale adds to the comparator-only residual (*dacsw: input switch and bottom-plate drivers*, section Injection of the input switch).

At the highest supply with 125 C and low passives, which the locked corners do not reach, the comparator draws 8.63 uA in the sign-off run of commit eb52d6a, whose cells are those of commit 8c59a3a (row comparator_current_ff_hot_3v6, ff_cold at 125 C, `signoff run signoff/sar_adc.toml` after `make all`), over the limit of 8 uA, because the bias rises with temperature and falls with the resistor's corner and the short loads draw more at 3.6 V. The row stands on the pending list (finding V7 of *Design review*).

comparator_residual is the flip input less VREF W(d7)/W(C1), with both weights from steps of the plates in the same run, so it holds the injection that C1 floating leaves (section Offset storage with C1 floating) and no mismatch of the array. The offset figure holds the mismatch of the 16-unit group against C1 in the extracted capdac, whose standard deviation is about 0.05 LSB (section Weights of *Capacitor array*). The least spacing ratio at ss_hot, 6.59, is that of gap0 to the closed-loop time constant of stage 1 with C1 floating (68.3 ns), and at ss_hot with -40 C, 6.62, that of gap2 to the step through stage 2 (90.6 ns). The comparator current at ff_cold with 3.0 V and 125 C lies 0.07 uA under its row, because stage 1 carries the current that the aperture row of dacsw needs.

The auto-zero level of x is 1.62 V at tt, 1.45 V at ss_hot and 1.70 V at ff_cold (xrel of the hold bench). The residue of one LSB at x is 5.19 mV at tt, 5.36 mV at ss_hot and 5.00 mV at ff_cold in the hold bench, a step of vin by one LSB, against 5.86 mV for the drawn ratio, so the capacitance at x beside the array, of the comparator input and of capdac's wiring together, is about 13 % of the array. The limit of comparator_settling, 0.6 mV, stays below 1/8 of the smallest of these.

The time constants behind comparator_spacing come from steps of x through the lsb plate of the array, which the release bench drives itself, tkick (20 ns) after the input switch opens (720 mV, while stage 1 holds x in unity feedback) and after the release of stages 1 and 2 (60 mV), each sampled tprobe (40 ns), 80 ns and 120 ns after the step. In the same run as the table, stage 1 in unity feedback with C1 floating settles with 47 ns at tt, 68 ns at ss_hot, 32 ns at ff_cold, 37 ns at ff_cold with 3.0 V and 125 C and 67 ns at ss_hot with -40 C, stage 1 alone with 48 ns, 52 ns, 41 ns, 30 ns and 78 ns, and the step through stages 1 and 2 with 51 ns, 60 ns, 39 ns, 24 ns and 91 ns.

The cells and variants that were tried on the way to these figures, with their runs, are recorded under runs/ in *Comparator variants and runs*.

The runs at the crossings of process, supply and temperature that the locked corners do not reach, made outside CI, are reported in "Crossing runs".

## Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| no_autozero | removes the transmission gate az1, azp1 and its inverter from the schematic and, through the shared device list, from the layout; X is precharged to vdd and never sampled | spec:offset_corners | 128 LSB at all three corners, where the limit is 0.25 LSB |
| no_offset_storage | connects the transmission gate from X to the bias node nb instead of to o1, so X is reset to a fixed bias and no longer stores the trip point of stage 1 | spec:offset_corners | 128 LSB at all three corners, because no flip is found |

The trip point of stage 1 lies two gate-source voltages above vss and nb only one, so with X reset to nb stage 1 is cut off and the later stages store a rail level. Both figures come from the faults check of the sign-off run of commit f97b70c.
