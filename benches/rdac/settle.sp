* settling of the lsb plate through the selector tree and the lsb switch of dacsw, tdac after the largest changes
* of the tap (code 0 to 7 and back, and 3 to 4 and back, where every select turns at once), against the level that
* the plate reaches a long time after the same change; x floats after its release, as in the converter
.param vref=3.0 tcycle={tconvert/(nsample+8)} vbal=1.6 thold=3u
.include ../comparator/timing.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vsmp smp 0 pwl 0 {vdd} {trel0} {vdd} {trel0+tedge} 0
vconv conv 0 pwl 0 0 {tconv} 0 {tconv+tedge} {vdd}
vhold hold 0 pwl 0 1 {trel1} 1 {trel1+tedge} 0
bhold x 0 i=1m*v(hold)*(v(x)-{vbal})

* the tap code moves from that of the f sources to that of the t sources one bit cycle after the first trial
.func rise(t0) {min(max((time-t0)/tedge,0),1)}
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
bd2 d2 0 v=v(conv)*(v(f2)+(v(t2)-v(f2))*rise(tconv+tcycle))
bd1 d1 0 v=v(conv)*(v(f1)+(v(t1)-v(f1))*rise(tconv+tcycle))
bd0 d0 0 v=v(conv)*(v(f0)+(v(t0)-v(f0))*rise(tconv+tcycle))

xsw vdd 0 vref 0 tap smp conv 0 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdac vdd 0 vref d2 d1 d0 tap rdac

.csparam t_change={tconv+tcycle}
.csparam t_dac={tdac}
.csparam t_hold={thold}

.control
let early = t_change + t_dac
let late = t_change + t_hold
let stop = late + 10n

* the changes 0 to 7, 7 to 0, 3 to 4 and 4 to 3 each end at 7 less their start
foreach first 0 7 3 4
  let a = $first
  let b = 7 - a
  let bit = floor(a / 4) - 2 * floor(a / 8)
  alter vf2 dc = $&bit
  let bit = floor(a / 2) - 2 * floor(a / 4)
  alter vf1 dc = $&bit
  let bit = a - 2 * floor(a / 2)
  alter vf0 dc = $&bit
  let bit = floor(b / 4) - 2 * floor(b / 8)
  alter vt2 dc = $&bit
  let bit = floor(b / 2) - 2 * floor(b / 4)
  alter vt1 dc = $&bit
  let bit = b - 2 * floor(b / 2)
  alter vt0 dc = $&bit
  tran 1n $&stop 0 1n
  meas tran plate find v(lsb) at=$&early
  meas tran final find v(lsb) at=$&late
  echo settle $first $&b $&plate $&final
end
echo range 0 $&@vvref[dc]
.endc
.end
