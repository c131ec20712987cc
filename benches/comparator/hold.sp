* charge held on x across eight bit cycles of the comparator
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
.ic v(out)=0

* trials of a conversion of 0.6 vref, then the array back in its sampling state
* x is read tread after the return and after a step of one lsb of vin, twait after the return
.param tread=400n twait=500n tback={tconv+8*tcycle} tstep={tback+twait}
.csparam t_back={tback}
.csparam t_step={tstep}
.csparam t_read={tread}
.csparam t_wait={twait}
vin vin 0 pwl 0 1.8 {tstep} 1.8 {tstep+tedge} {1.8+vref/256}
vback back 0 pwl 0 0 {tback} 0 {tback+tedge} 1
vd7 d7s 0 pwl 0 0 {tconv} 0 {tconv+tedge} 1
vd6 d6s 0 pwl 0 0 {tconv+tcycle} 0 {tconv+tcycle+tedge} 1 {tconv+2*tcycle} 1 {tconv+2*tcycle+tedge} 0
vd5 d5s 0 pwl 0 0 {tconv+2*tcycle} 0 {tconv+2*tcycle+tedge} 1 {tconv+3*tcycle} 1 {tconv+3*tcycle+tedge} 0
vd4 d4s 0 pwl 0 0 {tconv+3*tcycle} 0 {tconv+3*tcycle+tedge} 1
vd3 d3s 0 pwl 0 0 {tconv+4*tcycle} 0 {tconv+4*tcycle+tedge} 1
vtap taps 0 pwl 0 0 {tconv+5*tcycle} 0 {tconv+5*tcycle+tedge} 0.5 {tconv+6*tcycle} 0.5 {tconv+6*tcycle+tedge} 0.25 {tconv+7*tcycle} 0.25 {tconv+7*tcycle+tedge} 0.125 {tstep} 0.125
bsmph smph 0 v=max(v(smp),{vdd}*v(back))
bconvh convh 0 v=v(conv)*(1-v(back))
bb7 b7 0 v={vdd}*v(d7s)*(1-v(back))
bb6 b6 0 v={vdd}*v(d6s)*(1-v(back))
bb5 b5 0 v={vdd}*v(d5s)*(1-v(back))
bb4 b4 0 v={vdd}*v(d4s)*(1-v(back))
bb3 b3 0 v={vdd}*v(d3s)*(1-v(back))
btap tap 0 v=v(vref)*v(taps)
xsw vdd 0 vref vin tap smph convh b7 b6 b5 b4 b3 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let tback_x = t_back + t_read
let tstep_x = t_step + t_read
let tstop = t_step + t_wait
tran 1n $&tstop 0 2n
meas tran xrel find v(x) at=$&t_rel
meas tran xback find v(x) at=$&tback_x
meas tran xstep find v(x) at=$&tstep_x
meas tran c1rel find v(c1) at=$&t_rel
meas tran c1back find v(c1) at=$&tback_x
* the input switch closes again on vin, not on the level that c1 held after it opened, so the part of the
* return that this difference of c1 explains is taken out
let residue_per_lsb_mv = abs(xstep - xback) * 1000
let plate_lsb = (c1back - c1rel) / (@vvref[dc] / 256)
let drift_lsb = abs((xback - xrel) / abs(xstep - xback) - plate_lsb)
print residue_per_lsb_mv
print plate_lsb
print drift_lsb
.endc
.end
