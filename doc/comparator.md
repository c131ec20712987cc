# Comparator

The comparator decides the sign of X, the common top plate of the capacitor array, against the level that X held when it was released from auto-zero. It follows the sampling comparator of part a of "CMOS Successive-Approximation A/D Converter": during sampling the first amplifier stage is closed in unity feedback through X, so that X stores the stage's own trip point, and after the release every later change of X is amplified open loop.

The preamplifier has three common-source stages, each an nfet_g5v0d10v5 input with a pfet_g5v0d10v5 current-source load. Stage 1 takes X at its gate and has a diode-connected nfet of the same size in its source (s1), so that its trip point, which is the level that X stores, lies two gate-source voltages above vss (1.2 V to 1.9 V over the corners) instead of one. The first trial moves X by up to 0.65 V either way, so X then stays clear of both rails at every corner and crossing, where a plain nfet input left it at 0.53 V at sf and 125 C. The auto-zero switch of stage 1 is a transmission gate (az1 with its own inverter for az1b), because the nfet alone would not pass a level this high at 3.0 V. Stages 2 and 3 are coupled by MIM capacitors (cc1, cc2), and each has a grounded MIM capacitor (cg1, cg2) on its input, so that a full swing of the stage before moves the input by only half of it and never forward-biases the switch junction there. Each of stages 2 and 3 has an nfet auto-zero switch from output to input (az2, az3). The stages are released in order, first stage first, so that each later stage stores the charge-injection error of the one before it. Stage 1 runs at four times the bias current (1.3 uA), so that it settles in time with the 1.27 pF at X and the wiring of o1, and stages 2 and 3 at twice the bias current.

The last stage output o3 is compared with vr, the output of a diode-connected replica of a later stage. A differential pair with a mirror load (dn0, dn1, dp0, dp1) turns o3 - vr into a single-ended swing at m, which drives a common-source pfet (ds) against a current sink (dk). The pfet is wider than the mirror, so that r rests high at balance and swings from rail to rail, and an inverter makes rb from r. Both latch inputs therefore reach the rails at every corner and supply, where the earlier driver stopped r at the tail node of its pair (1.50 V at tt and 3.6 V, so that the latch saw no difference). A strongarm latch resolves r and rb while lat is high, and a set-reset latch of two NAND gates holds the decision while the strongarm latch is reset. The port clr is kept in the port list and drives nothing. No clamp is needed, because the overdrive row is met without one, and a clamp of a single-ended stage to a reference level would store the charge that the architecture forbids.

All bias comes from vdd. A beta-multiplier of nfets with a 4:1 ratio and a res_high_po resistor of eight segments sets about 0.32 uA. The gate line pb mirrors it into stage 1. A second line pc, made by a mirror of nb into a diode-connected pfet, feeds stages 2 and 3, the replica and the bias of the latch driver, so that the swing of stages 2 and 3 cannot reach the load of stage 1. The driver has its own nfet bias line nd for its tail and sink. Each line is decoupled by MIM capacitors (pb and pc to vdd, nd to vss), because without them the swing of o3 reached the gate line through the load's gate-drain capacitance and made the stages ring after a large overdrive. A start-up branch (a stack of six long pfets, a sense nfet and a kick nfet) pulls pb down while the bias is off and is shut off by the bias once it runs.

Before stage 1 is closed, a pfet precharges X to vdd. Stage 1 then pulls X down to its trip point through its own input transistor, which is fast from above, while from below the load current would need microseconds to lift the 1.27 pF at X.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vss | ground | substrate |
| x | analog | common top plate of the array |
| pre_n | input | precharge of x to vdd, active low |
| az1, az2, az3 | input | auto-zero of stages 1 to 3, switch closed while high |
| clr | input | clamp of the stage outputs at the start of a bit cycle, active high |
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
| bias current | 0.64 uA: n UT ln 4 = 54 mV (n = 1.5) across 83.6 kΩ | |
| supply current | 7.0 uA: bias core 1.4, stage 1 1.4, stages 2 and 3 1.4, replica 0.7, isolating pair and differential stage 1.4, start-up stack 0.5, precharge of 1.27 pF by 2.5 V at 100 kHz 0.3 | 8 uA |
| stage gain | about 35: gm/ID of 16 at L = 0.5 um times an Early voltage of about 2 V | |
| attenuation of a coupling | 0.5: cc and cg equal (19.8 fF each) against about 5 fF of gate and switch | |
| open-loop time constant | about 80 ns: 35 / (16 x 0.68 uA) x (19.8 fF + 5 fF of wiring), and about 1.3 times that once the 7 fF to 10 fF of extracted wiring on o1 and o2 are counted | 120 ns for gap1 (600 ns), 90 ns for gap2 (450 ns) |
| injection of az1 on X | 0.7 mV: half of 1.2 fC of channel charge plus 0.3 fC of overlap on 1.27 pF, 0.12 LSB referred to VIN, stored by stage 2 | |
| injection of az3 on i3 | about 20 mV on 45 fF; divided by the gain of stages 1 and 2 and two attenuations (35 x 0.5)², 0.07 mV at X or 0.01 LSB | 0.1 LSB |
| latch and replica offset | 30 mV divided by about 10,000, under 0.001 LSB | |
| resolution | 1/16 LSB at VIN is 0.37 mV at X, 2.8 V at o3 in the linear limit, so the trial is limited by settling, not gain | 1/16 LSB |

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

The table gives the sum of the extracted capacitances of each net, and the coupling between the nets named, from `signoff extract signoff/sar_adc.toml comparator` after `make all`, and the area from `signoff run signoff/sar_adc.toml --only drc,lvs,pex`. The floorplan with rows by device kind is the one of commit e83aa25, and the first floorplan by blocks that of commit d23fea7. Both drew the comparator before the stacked diode, the transmission gate and the latch driver were added. The last column is the present comparator at commit d6005bf, where DRC, LVS and extraction pass.

| Net | Rows by kind (e83aa25) | Blocks (d23fea7) | Present cell (d6005bf) |
|---|---|---|---|
| cell area | 46.7 um x 169.8 um, 7926 um2 | 56.5 um x 59.9 um, 3386 um2 | 40.4 um x 113.1 um, 4571 um2 |
| o1 | 24.2 fF | 9.9 fF | 15.8 fF |
| o2 | 24.2 fF | 7.2 fF | 14.0 fF |
| o3 | 31.4 fF | 11.7 fF | 12.3 fF |
| x | 17.2 fF | 3.6 fF | 8.5 fF |
| i2 | 15.5 fF | 8.3 fF | 9.6 fF |
| i3 | 9.2 fF | 8.3 fF | 8.0 fF |
| out and outb to i2 | 0.26 fF | none | none |
| out and outb to i3 | 0.006 fF | none | none |
| pre_n to x | | | 0.57 fF |
| az1 to x | | | 0.06 fF |
| az2 to i2 | | | 0.51 fF |
| az3 to i3 | 0.49 fF | 0.12 fF | 0.12 fF |

No other digital net (lat, r, rb, on, op) couples into x, i2 or i3 in the present cell. The first stage is now three times as wide and samples x through a transmission gate, so more pins and wiring meet on o1 and x than before. The cell misses the area goal of 4000 um2. The four 8 um decoupling capacitors set the height of the rows that hold them, and the blocks leave part rows of their own, so the floorplan fills about half of its box.

Most of the capacitance of i2 and i3 is to vss, through the shields and the grounded capacitors' own plates, and most of that of o1 and o2 is to vss and vdd. The injection of az3 through its gate wiring is still stored by no later stage.

On the extracted cell, `signoff sim signoff/sar_adc.toml offset --corner tt --samples 0` gives a residual of 0.055 LSB and a comparator-only residual of 0.039 LSB with this layout (commit d23fea7), against 0.039 LSB and 0.024 LSB with the earlier one (commit e83aa25). The difference is one step of the bench's search. The figures in the next section were simulated on the earlier layout.

## Simulated figures

All figures are from the extracted comparator, from `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone at commit 2ab183c (the cell and its layout are the same as at commit 8a3f229, whose run gave the same figures). The offset rows are judged on 20 mismatch samples at tt. The nominal figures at the three corners come from `signoff sim signoff/sar_adc.toml offset --samples 0` on the same build, which is not part of sign-off.

| Row | Figure | Limit | Result |
|---|---|---|---|
| offset | residual_lsb, worst of 20 samples at tt | 0.25 LSB | 0.164 LSB (median 0.070); nominal 0.039, 0.133 and 0.055 LSB at tt, ss_hot and ff_cold |
| comp_residual | comparator-only residual, worst of 20 samples at tt | 0.1 LSB | 0.087 LSB; nominal 0.024, 0.123 and 0.036 LSB at tt, ss_hot and ff_cold (ss_hot is a listed miss) |
| release_spacing | least spacing over time constant | 5 | 5.24 at ss_hot (tau1 60 ns, tau2 86 ns) |
| release (stretch) | residual at the design's spacing | 0.1 LSB | 0.037, 0.133 and 0.063 LSB at tt, ss_hot and ff_cold, a listed miss |
| overdrive (stretch) | shift of the fine decision after 64 LSB of overdrive | 1/16 LSB | 0.16 to 0.37 LSB, a listed miss |
| charge_hold | drift of x after eight bit cycles | 1/16 LSB | 0.010 LSB at ff_cold, under 0.001 LSB at tt and ss_hot |
| comparator_current (stretch) | mean supply current at 100 kS/s | 8 uA | 6.8 uA at tt and ss_hot, 8.7 uA at ff_cold, a listed miss |
| startup | least supply current after the ramps and the held-off start | at least 1 uA | 6.5 uA at tt, 7.0 uA at ss_hot and ff_cold |
| area | comparator.area_um2 | | 7926 um2 |

The residue of one LSB at x is 5.66 mV at tt in the hold bench, against 5.86 mV for the drawn ratio, so the parasitic capacitance at x is about 3.5 % of the array.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| no_autozero | removes az1 from the schematic and, through the shared device list, from the layout; X is precharged to vdd and never sampled | spec:offset |
| no_offset_storage | connects az1 from X to the bias node nb instead of to o1, so X is reset to a fixed bias and no longer stores the trip point of stage 1 | spec:offset |

The trip point of stage 1 lies tens of millivolts from nb at every corner, so with X reset to nb stage 1 is driven into saturation and the later stages store a rail level. A reset to vr, the replica of a stage, would leave stage 1 within its linear range at the typical corner, and the output offset storage of stage 2 would then cancel the first stage's offset, so that fault would not be caught by the offset row. That variant was not run.
