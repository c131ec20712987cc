* how far x lies from the level at which stage 1 settles in unity feedback when az1 opens: x just before the
* release, against x at the end of the sample phase in a second run in which az1 stays closed
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let t = t_rel1 - 2n
set before = "$&t"
tran 1n $&t_rel 0 1n
meas tran x_release_v find v(x) at=$before
set released = "$&x_release_v"
* the second run keeps az1 closed until well after the end of the sample phase
alterparam trel1 = 1
reset
tran 1n $&t_rel 0 1n
meas tran x_settled_v find v(x) at=$&t_rel
let x_release_v = $released
let error_mv = abs(x_release_v - x_settled_v) * 1000
print x_release_v
print x_settled_v
print error_mv
.endc
.end
