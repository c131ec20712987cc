* mean supply current of the comparator over whole conversions at 100 ks/s
* a conversion of nsample cycles of sampling and eight bit cycles every 10 us
.include timing.inc
.param vref=3.0 period=10u tcycle={period/(nsample+8)}
.csparam t_period={period}

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.8
.ic v(out)=0

* phases of every conversion
vpre pre_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tpre} {period})
vaz1 az1 0 pulse(0 {vdd} {taz} {tedge} {tedge} {trel1-taz} {period})
vaz2 az2 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel2} {period})
vaz3 az3 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel3} {period})
vwin window 0 pulse(0 1 {nsample*tcycle} {tedge} {tedge} {8*tcycle-tedge} {period})
vsmp smp 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel0} {period})
bconv conv 0 v={vdd}*v(window)
vtick clamp 0 pulse(0 1 0 {tedge} {tedge} {tclr} {tcycle})
vtock strobe 0 pulse(0 1 {tlatch} {tedge} {tedge} {wlat} {tcycle})
bclr clr 0 v={vdd}*v(clamp)*v(window)
blat lat 0 v={vdd}*v(strobe)*v(window)

* array swung by a full d7 step in every bit cycle
vswing swing 0 pulse(0 1 0 {tedge} {tedge} {tcycle} {2*tcycle})
bb7 b7 0 v={vdd}*v(swing)*v(window)
* the switches have a supply of their own, so that vsup carries the comparator's current alone
vswitch vdds 0 {vdd}
xsw vdds 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
* the first conversion starts the bias, so the mean is taken over the second
let tstop = 2 * t_period
tran 2n $&tstop 0 2n
meas tran supply avg i(vsup) from=$&t_period to=$&tstop
let supply_ua = -supply * 1e6
print supply_ua
.endc
.end
