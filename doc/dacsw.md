# dacsw: input switch and bottom-plate drivers

dacsw drives the bottom plates of the capacitor array capdac. The bottom plate of C1 (c1) follows vin through a transmission gate (xin, xip) while smp is high and is pulled to vss by a stack of two nfets (xig0, xig1) while conv is high. Between the fall of smp and the rise of conv the plate floats and holds the sample. Each of the plates d7 to d3 is driven by an inverter between vref and vss (xd7n, xd7p and so on), which is itself driven from its bit input through an inverter on vdd, so that a plate is at vref while its bit is high. The plate of the LSB capacitor (lsb) is connected to the tap of the resistor string (tap) by a transmission gate while conv is high and held at vss by an nfet while it is low. The cell contains only nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, and its sizes are the section dacsw of design/sizes.yaml.

The input switch has a dummy of half its channel on c1 for each device (xidn, xidp), driven in antiphase, which takes back part of the charge that the switch leaves on c1 when it opens. The nfet stack to vss is there because c1 floats for more than a microsecond at 125 C. One nfet of the same on-resistance leaked enough charge off c1 at ff with 3.0 V and 125 C to move the comparator-only residual to 0.19 LSB, and a single nfet of 0.42 um by 1.0 um left c1 2.75 mV from vss 100 ns after the first trial at ss_hot (1/8 LSB is 1.46 mV).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | logic supply, 3.0 V to 3.6 V, and the n-well of every pfet |
| vss | ground | |
| vref | reference input | 3.0 V, the high level of the plates d7 to d3 |
| vin | analog input | 0 V to vref, sampled on c1 |
| tap | analog input | tap of the resistor string for the LSB capacitor (driven by the testbench until rdac exists) |
| smp | input | high while c1 follows vin |
| conv | input | high from the first trial to the end of the conversion: c1 on vss and lsb on tap |
| b7 to b3 | inputs | bits of the SAR register; a high bit puts its plate on vref |
| c1 | output | bottom plate of C1 |
| d7 to d3 | outputs | bottom plates of the binary capacitors |
| lsb | output | bottom plate of the LSB capacitor |

smp and conv must never be high together, because vin would then be shorted to vss through the input switch and the stack. The testbenches open the input switch gap0 (450 ns) before the first-stage auto-zero switch of the comparator and raise conv at the first trial, after the last release.

## Levels and device stress

Every digital input swings between vss and vdd, while vref is 3.0 V at every corner. When a bit is low, the driver's pfet has its gate at vss and its source at vref, 3.0 V of gate drive. When a bit is high, its gate is at vdd, up to 0.6 V above its source, which turns it further off, and the nfet has the whole of vdd as gate drive. The n-well of every pfet is on vdd, at or above each of its terminals, so that no well junction is forward-biased in the steady state. No terminal of any device lies more than the larger of vdd and vref (3.6 V) from another in the steady state, against the 5 V gate and 10.5 V drain ratings of the g5v0d10v5 devices. During the edges of the trials the plates are pushed beyond the rails through the array, which the drive bench records as the lowest and highest plate level. These excursions are below a diode drop and last a few nanoseconds.

Every driver is fully on and the opposite device fully off at every corner, because each plate reaches the level it is driven to within 1/8 LSB in the settling window (row dacsw_settle). A driver that was partly off, or whose opposite device conducted, would leave its plate away from vref or vss and fail that row.

## Figures
