# Capacitor array

capdac is the binary-weighted MIM array of the converter. C1 (32 units) samples VIN, the groups d7 to d3 (16, 8, 4, 2 and 1 units) are the binary capacitors, and the LSB capacitor (1 unit) is driven by the resistor string. All 64 active units share the top plate x, which the comparator senses. Each unit is a sky130_fd_pr__cap_mim_m3_1 of side `capdac.unit_um` in design/sizes.yaml (3.0 um), never below the 2.00 um floor of the kit's generator. The netlist and the floorplan are written by cells/capdac.py from the same sizes, and the floorplan function returns the drawn bounding box that the sizer minimises.

## Ports

| Port | Direction | Function |
|---|---|---|
| x | inout | common top plate of every active unit, to the comparator input |
| c1 | input | bottom plate of C1 (32 units) |
| d7 | input | bottom plate of the 16-unit capacitor |
| d6 | input | bottom plate of the 8-unit capacitor |
| d5 | input | bottom plate of the 4-unit capacitor |
| d4 | input | bottom plate of the 2-unit capacitor |
| d3 | input | bottom plate of the 1-unit capacitor |
| lsb | input | bottom plate of the LSB capacitor, from the resistor string |
| vss | supply | both plates of every dummy unit and the metal4 fence between columns |

The bottom-plate ports are metal3 pads at the lower left edge, x is labelled on the metal4 bar above the ring, and vss on the metal4 of the dummy ring at its lower left corner.

## Floorplan

The array is a grid of 10 by 10 units, each drawn as its own instance of the kit generator. The 64 active units fill the inner square of 8 by 8, and a ring of 36 dummy units surrounds it, so that every active unit has the same neighbours. Units are placed in pairs that mirror each other through the centre of the array, so that the centroid of every group lies at the centre. The pairs are dealt out from the centre outwards in proportion to each group's size, so that every group spreads over all distances from the centre alike and a quadratic gradient affects the groups equally. d3 and the LSB capacitor, one unit each, form one mirrored pair.

The column pitch is the unit side plus 3.0 um and the row pitch the unit side plus 1.54 um. These pitches keep every bottom plate 1.34 um from the capm of its neighbours, which leaves no room for metal3 between the units.

| Unit side | Width | Height | Area |
|---|---|---|---|
| 2.0 um | 48.86 um | 40.06 um | 1957 um2 |
| 3.0 um | 58.86 um | 50.06 um | 2947 um2 |
| 4.0 um | 68.86 um | 60.06 um | 4136 um2 |

The areas are those that `gumsar-sizer layout capdac` prints at commit 3dd07c3 with `capdac.unit_um` set to each side. Only the 3.0 um cell is signed off.

## Routing of x and the bottom plates

The top plates are joined by a metal4 strap over the centre of each active column, which crosses only the gaps between units of its own column. Above the last active row each strap is lifted through a via4 to metal5, passes over the top row of dummies and joins a metal4 bar above the ring. Every bottom plate drops through a via2 beside its capm to a metal2 jog, which meets a metal1 track of its group in the channel right of its column. The tracks run down to one metal2 bus for each group below the ring.

No bottom-plate wire lies under x metal in plan view. A vss metal4 fence runs in every gap between columns, so the bottom-plate contact strip of each unit faces vss rather than the strap of the next column, and the units beside the right-hand column of dummies see the same surroundings as the others. The order of the group tracks in each channel was chosen for the least spread of coupling per unit in Magic's extraction at 3.0 um.

What remains is a coupling of about 1.26 fF per unit from each group's own plate and contact to x, the same for every group within 0.01 fF, so it scales the weights alike and leaves the ratios nearly intact.

## Weights

The weights bench holds x at 1.5 V through a conductance, releases it and steps each group from vss to VREF and back in turn. The weight of a group is 32 times its step of x over the step of C1, and its error against the unit count is given in LSB of VIN, one unit being 8 LSB. The row capdac_weights is the largest error over d7 to d3 and the LSB capacitor. The bench also prints the capacitance at x beside the array as a fraction of the array, VREF over the sum of the steps less one, and the coupling of each bottom-plate net into x read from the extracted netlist.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| capdac_weights (at most 0.1 LSB) | 0.023 | 0.019 | 0.027 |
| error of d7 | -0.023 LSB | -0.019 LSB | -0.027 LSB |
| error of d6 | 0.005 LSB | 0.004 LSB | 0.006 LSB |
| parasitic capacitance at x over the array | 3.1 % | 2.7 % | 3.7 % |

The figures are from `signoff sim signoff/sar_adc.toml weights --corner tt,ss_hot,ff_cold` on the extracted cell at commit 3dd07c3. The extracted coupling into x is 40.27 fF from c1, 20.08 fF from d7, 10.08 fF from d6, 5.04 fF from d5, 2.53 fF from d4, 1.26 fF from d3 and 1.25 fF from lsb.

The error of a group k of n units follows from the couplings as 256 (Cc(k) - n Cc(c1)/32)/(32 Cu + Cc(c1)). With the unit of the kit's typical model, Cu = 2.0 fF/um2 x 2.975 um x 2.975 um + 0.19 fF/um x 4 x 2.975 um = 19.96 fF, d7 gives -0.0224 LSB against -0.0229 LSB simulated. On the schematic the bench gives every weight exactly at its unit count. The record of both comparisons and of the mismatch run is in *Capacitor array weights runs* under runs/.

## Planted fault

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| swap_8c_16c | swaps the unit counts of d7 and d6 in cells/capdac.py and in the committed netlist, so that schematic and layout both carry 8 units on d7 and 16 on d6 and LVS still passes | spec:capdac_weights | 63.97 LSB to 63.98 LSB at the three corners, where the limit is 0.1 LSB |

The result is from the faults check of the sign-off run of commit f97b70c.
