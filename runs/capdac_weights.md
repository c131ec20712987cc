# Capacitor array weights runs

Runs of the weights bench (benches/capdac/weights.sp with the post-processing `python3 -m gumsar_sizer.measure weights`) on capdac at a 3.0 um unit, made outside CI at commit 9936c8a after `make all`. The corner figures are also judged in every sign-off run as the row capdac_weights.

## Extracted cell at every corner

`signoff sim signoff/sar_adc.toml weights --corner tt,ss_hot,ff_cold`

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| weight of d7 | 15.9971 | 15.9976 | 15.9967 |
| error of d7 (LSB) | -0.0229 | -0.0194 | -0.0265 |
| error of d6 (LSB) | 0.0053 | 0.0045 | 0.0065 |
| error of d5 (LSB) | 0.0037 | 0.0031 | 0.0046 |
| error of d4 (LSB) | 0.0034 | 0.0030 | 0.0040 |
| error of d3 (LSB) | 0.0018 | 0.0015 | 0.0020 |
| error of lsb (LSB) | -0.0022 | -0.0019 | -0.0026 |
| capdac_weights (at most 0.1 LSB) | 0.0229 | 0.0194 | 0.0265 |
| capacitance at x beside the array | 3.12 % | 2.66 % | 3.68 % |

## Second simulation on the schematic

`signoff sim signoff/sar_adc.toml weights --corner tt,ss_hot,ff_cold --schematic`

The steps of x are 1.5, 0.75, 0.375, 0.1875, 0.09375, 0.046875 and 0.046875 V at tt, exactly VREF times the unit count over 64, and every weight is printed as its unit count (32, 16, 8, 4, 2, 1, 1) at each corner, so the drawn ratios are reproduced to better than 0.001 unit. The capacitance at x beside the array is 0 on the schematic.

## Hand calculation from the extracted coupling

The extracted netlist of the tt run (cells.spice in its run folder) holds, beside the 100 MIM devices, these capacitors between x and the bottom-plate nets: 40.2692 fF from c1, 20.0751 fF from d7, 10.0817 fF from d6, 5.04361 fF from d5, 2.52584 fF from d4, 1.26304 fF from d3 and 1.25272 fF from lsb. The largest net is c1, and the group that it is compared with in the largest error is d7.

A group k of n units has the weight 32 (n Cu + Cc(k))/(32 Cu + Cc(c1)), so its error in LSB is 256 (Cc(k) - n Cc(c1)/32)/(32 Cu + Cc(c1)). The kit's typical model draws a 3.0 um unit as 2.975 um square (m3_dw of -0.025 um), with 2.0 fF/um2 and 0.19 fF/um of perimeter, so Cu = 17.70 fF + 2.26 fF = 19.96 fF. For d7, Cc(d7) - 16 Cc(c1)/32 = 20.0751 - 20.1346 = -0.0595 fF, over 32 x 19.96 fF + 40.27 fF = 679.1 fF, times 256, gives -0.0224 LSB. The bench prints -0.0229 LSB, 2 % away, within the 20 % that the comparison allows. The same formula gives 0.0054, 0.0038, 0.0034, 0.0017 and -0.0022 LSB for d6, d5, d4, d3 and lsb against 0.0053, 0.0037, 0.0034, 0.0018 and -0.0022 LSB simulated.

## Hand calculation of the capacitance beside the array

The same extracted netlist holds 35.45 fF from x to vss (mostly the metal4 fence between the columns and the dummy ring) and 6.66 fF from x to the substrate, 42.11 fF in all. The array seen from x is 64 Cu plus the coupling of the bottom-plate nets, 64 x 19.96 fF + 81.53 fF = 1358.1 fF, so the capacitance beside the array is 3.10 % of it, against 3.12 % that the bench prints at tt as VREF over the sum of the steps less one.

## Mismatch at tt

`signoff sim signoff/sar_adc.toml weights --corner tt --samples 20`

The error of d7 is 256 C16/C1 - 128, the array term of the offset figure. Over the 20 samples its mean is -0.033 LSB and its standard deviation 0.041 LSB. The Pelgrom figure from the kit's matching coefficient is 0.058 LSB at a 3.0 um unit (39.2 unit sigmas of 0.149 %, section Mismatch models of *Sizing*), so the 20 samples read 29 % low. That is within the 30 % that the comparison allows, but below the range of 0.76 to 1.46 times the true value in which the standard deviation of 20 samples falls with 95 % probability. A run of 100 samples with the same seeds (`--samples 100`, the first 20 samples are the same as above) gives 0.053 LSB, 9 % below the figure, with a mean of -0.023 LSB, the systematic error of the corner run. The 20-sample figure is therefore a low draw of the seeds 1 to 20, not a smaller matching coefficient in the extracted cell.

The largest error over all groups exceeds 0.1 LSB in one of the 20 samples (0.124 LSB in sample 6, from d7). The row capdac_weights holds only the systematic coupling budget and is judged without mismatch; the mismatch share is carried by the dnl, inl and offset rows.

| Sample | Error of d7 (LSB) | Error of d6 (LSB) | Largest error (LSB) |
|---|---|---|---|
| 1 | -0.0252 | -0.0256 | 0.0256 |
| 2 | -0.0004 | 0.0134 | 0.0158 |
| 3 | -0.0419 | 0.0283 | 0.0419 |
| 4 | -0.0910 | 0.0276 | 0.0910 |
| 5 | -0.0255 | 0.0167 | 0.0402 |
| 6 | -0.1242 | -0.0076 | 0.1242 |
| 7 | -0.0150 | 0.0400 | 0.0400 |
| 8 | -0.0004 | 0.0295 | 0.0295 |
| 9 | -0.0658 | -0.0384 | 0.0658 |
| 10 | 0.0387 | 0.0413 | 0.0413 |
| 11 | -0.0648 | -0.0069 | 0.0648 |
| 12 | -0.0570 | 0.0312 | 0.0570 |
| 13 | -0.0991 | -0.0068 | 0.0991 |
| 14 | -0.0215 | 0.0184 | 0.0215 |
| 15 | -0.0461 | -0.0420 | 0.0461 |
| 16 | 0.0100 | -0.0384 | 0.0384 |
| 17 | -0.0243 | -0.0248 | 0.0319 |
| 18 | 0.0072 | 0.0129 | 0.0307 |
| 19 | 0.0092 | 0.0483 | 0.0539 |
| 20 | -0.0185 | -0.0003 | 0.0185 |
