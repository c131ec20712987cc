# Sampling order: moving input and first-stage injection

These runs were made outside CI on the extracted comparator, capdac and dacsw of commit 5bbf508, with the timing of benches/comparator/timing.inc (twelve cycles at 125 kS/s, the input switch opened 450 ns before stage 1 is released).

## Moving input with the old order

`sh runs/dacsw_old_order.sh` runs the moving-input bench benches/dacsw/moving.sp with the input switch opened last, 15 ns before the first trial and after the release of stage 3, and with the bisection over the whole input range in 16 steps. The figures are the shift of the flip input at mid-scale for each slope against the still input, each referred to the input at the opening of the switch, in LSB.

| Corner | +0.19 V/us | -0.19 V/us | +0.38 V/us | -0.38 V/us |
|---|---|---|---|---|
| tt | 5.57 | 1.20 | 13.46 | no flip |
| ss_hot | 3.74 | 0.04 | 10.02 | 6.46 |
| ff_cold | 7.49 | 6.44 | 18.56 | no flip |

With the old order the flip moves the same way for a rising and a falling input, so the error is not proportional to the slope. At -0.38 V/us at tt and ff_cold every decision over the input range is 0. In the 1.2 us from the release of stage 1 to the release of stage 3 the input moves by up to 0.46 V, which moves X by about 0.2 V (C1 is about 45 % of the capacitance at X) and drives stage 1, with a gain of about 12, far from its balance before the later stages store their zero. The measurement script of the bench refuses a series without a flip, so the fit over the four slopes (aperture_ns, moving_lsb) exists only at ss_hot, where it gives 66.7 ns and 8.6 LSB. The series above were read from the same logs with the flip replay of the measurement package.

With the new order the same bench gives the rows dacsw_aperture and dacsw_moving of the sign-off run (section Figures of *dacsw: input switch and bottom-plate drivers*), where every series has a flip and the shifts of the two signs are nearly opposite.

## Steps at the opening of the input switch and of the first-stage switch

`sh runs/kick.sh` runs runs/kick.sp at tt, ss_hot and ff_cold with vdd at 3.0 V and the input at mid-scale (1.5 V). It reads c1 just before the input switch opens and just before stage 1 is released, and X just before that release, 20 ns after it and just before stage 2 is released, which is the level that stage 2 stores.

| Corner, 3.0 V | step of c1 at the input switch (mV) | step of X 20 ns after the release of stage 1 (mV) | step of X stored by stage 2 (mV) |
|---|---|---|---|
| tt | -0.14 | 0.93 | 0.67 |
| ss_hot | -0.21 | 0.78 | 0.57 |
| ff_cold | -0.14 | 1.00 | 0.68 |

Both steps enter the flip input one for one in volts. The step of c1 while stage 1 holds X is stored with the sample. The step of X at the release of stage 1 is the injection that C1 floating no longer stores (case D1 of the design review), 0.049 LSB to 0.058 LSB of VIN at the level that stage 2 stores. X falls back by about a quarter of its step in the 560 ns before stage 2 is released. These runs do not separate the causes of that return.
