* bias start-up of the comparator after fast and slow supply ramps and from the bias held off
* each supply current is the mean over twindow, tsettle after the end of the ramp
.param vref=3.0 tfast=1u tslow=1m tinstant=1n tsettle=15u twindow=5u
.param tramp={tfast} held=0
.csparam t_fast={tfast}
.csparam t_slow={tslow}
.csparam t_instant={tinstant}
.csparam t_settle={tsettle}
.csparam t_window={twindow}

vsup vdd 0 pwl 0 {held*vdd} {tramp} {vdd}
bpre pre_n 0 v=v(vdd)
baz1 az1 0 v=v(vdd)
baz2 az2 0 v=v(vdd)
baz3 az3 0 v=v(vdd)
vclr clr 0 0
vlat lat 0 0
xarray x 0 0 0 0 0 0 0 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator
.ic v(xdut.nb)=0 v(xdut.pb)={held*vdd}

.control
set slow_ramp = "$&t_slow"
set instant_ramp = "$&t_instant"
let from = t_fast + t_settle
let to = from + t_window
tran 10n $&to
meas tran ramp_fast avg i(vsup) from=$&from to=$&to
let fast_ua = -ramp_fast * 1e6
set fast = "$&fast_ua"
alterparam tramp = $slow_ramp
reset
let from = t_slow + t_settle
let to = from + t_window
tran 1u $&to
meas tran ramp_slow avg i(vsup) from=$&from to=$&to
let slow_ua = -ramp_slow * 1e6
set slow = "$&slow_ua"
alterparam tramp = $instant_ramp
alterparam held=1
reset
let from = t_instant + t_settle
let to = from + t_window
tran 10n $&to
meas tran ramp_held avg i(vsup) from=$&from to=$&to
let held_ua = -ramp_held * 1e6
let fast_ua = $fast
let slow_ua = $slow
print fast_ua
print slow_ua
print held_ua
.endc
.end
