* bias start-up of the comparator after fast and slow supply ramps and from the bias held off
.include input_array.spice
.param vref=3.0 tramp=1u held=0

vsup vdd 0 pwl 0 {held*vdd} {tramp} {vdd}
bpre pre_n 0 v=v(vdd)
baz1 az1 0 v=v(vdd)
baz2 az2 0 v=v(vdd)
baz3 az3 0 v=v(vdd)
vclr clr 0 0
vlat lat 0 0
xarray x 0 0 0 0 0 0 0 0 input_array
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator
.ic v(xdut.nb)=0 v(xdut.pb)={held*vdd}

.control
tran 10n 21u
meas tran ramp_fast avg i(vsup) from=16u to=21u
let fast_ua = -ramp_fast * 1e6
set fast = "$&fast_ua"
alterparam tramp=1m
reset
tran 1u 1.021m
meas tran ramp_slow avg i(vsup) from=1.016m to=1.021m
let slow_ua = -ramp_slow * 1e6
set slow = "$&slow_ua"
alterparam tramp=1n
alterparam held=1
reset
tran 10n 20u
meas tran ramp_held avg i(vsup) from=15u to=20u
let held_ua = -ramp_held * 1e6
let fast_ua = $fast
let slow_ua = $slow
print fast_ua
print slow_ua
print held_ua
.endc
.end
