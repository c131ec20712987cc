* steps of c1 when the input switch opens and of x when the first-stage auto-zero switch opens, at mid-scale
* input: c1 from just before the input switch opens to just before stage 1 is released, x from just before that
* release to 20 ns after it and to just before stage 2 is released, and the drift of c1 and x from then to the
* first trial
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include ../../benches/comparator/phases.inc
vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5
bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator
.control
let t = t_rel0 - 2n
set b0 = "$&t"
let t = t_rel1 - 2n
set b1 = "$&t"
let t = t_rel1 + 20n
set a1 = "$&t"
let t = t_rel2 - 2n
set b2 = "$&t"
tran 1n $&t_conv 0 1n
meas tran c1z find v(c1) at=$&t_rel
meas tran xz find v(x) at=$&t_rel

meas tran c1a find v(c1) at=$b0
meas tran c1b find v(c1) at=$b1
meas tran xb find v(x) at=$b1
meas tran xa find v(x) at=$a1
meas tran xc find v(x) at=$b2
let input_mv = (c1b - c1a) * 1000
let az1_mv = (xa - xb) * 1000
let az1_late_mv = (xc - xb) * 1000
print input_mv
print az1_mv
print az1_late_mv
let droop_mv = (c1z - c1b) * 1000
let xdroop_mv = (xz - xc) * 1000
print droop_mv
print xdroop_mv
.endc
.end
