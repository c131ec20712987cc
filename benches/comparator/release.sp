* comparator-only residual against the spacing of the stage releases, and the time constants of stage 1 in unity
* feedback and of the released stages
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

* mid-scale trial; the lsb plate of the array is the bench's, for the steps below
bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 plate 0 capdac

* steps of x through the lsb plate, tkick after the input switch opens and after the release of stages 1 and 2,
* for the closed-loop time constant of stage 1 and the open-loop ones of stages 1 and 2, each sampled tprobe,
* 2 tprobe and 3 tprobe after its step; the first is larger, because stage 1 then holds x in unity feedback
.param tprobe=40n tkick=20n
.csparam t_probe={tprobe}
.csparam t_kick={tkick}
vprobe probe 0 0
bplate plate 0 v=v(probe)*(720m*min(max((time-{trel0+tkick})/tedge,0),1)+60m*(min(max((time-{trel1+tkick})/tedge,0),1)-min(max((time-{trel2+tkick})/tedge,0),1)))
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
* the design's spacings, kept in shell variables because the sweep below changes t_gap1 and t_gap2 with them
set gap1 = "$&t_gap1"
set gap2 = "$&t_gap2"
let lsb_v = @vvref[dc] / 256
foreach spacing 0 100 50 20 10 5 2 1
  if $spacing > 0
    alterparam gap1 = {$spacing}n
    alterparam gap2 = {$spacing}n
    reset
    set series = s$spacing
  else
    set series = design
  end
  let lo = @vvref[dc] / 2 - 8 * lsb_v
  let hi = @vvref[dc] / 2 + 8 * lsb_v
  echo bounds $series $&lo $&hi
  let k = 0
  while k < 11
    let mid = (lo + hi) / 2
    alter vin dc = $&mid
    tran 1n $&t_end 0 2n
    meas tran xrel find v(x) at=$&t_rel
    meas tran xtrial find v(x) at=$&t_x
    meas tran decision find v(out) at=$&t_decide
    let supply = @vsup[dc]
    let dx = xtrial - xrel
    echo trial $series $&k $&mid $&dx $&decision $&supply
    if decision > supply / 2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
end
echo range 0 $&@vvref[dc]
alterparam gap1 = $gap1
alterparam gap2 = $gap2
reset
alter vin dc = 1.5
alter vprobe dc = 1
* sample instants: tprobe, 2 tprobe and 3 tprobe after each step
let t = t_rel0 + t_kick + t_probe
set t0a = "$&t"
let t = t + t_probe
set t0b = "$&t"
let t = t + t_probe
set t0c = "$&t"
let t = t_rel1 + t_kick + t_probe
set t1a = "$&t"
let t = t + t_probe
set t1b = "$&t"
let t = t + t_probe
set t1c = "$&t"
let t = t_rel2 + t_kick + t_probe
set t2a = "$&t"
let t = t + t_probe
set t2b = "$&t"
let t = t + t_probe
set t2c = "$&t"
let t = t + 10n
set tstop = "$&t"
tran 1n $tstop 0 0.2n
meas tran stage0_a find v(x) at=$t0a
meas tran stage0_b find v(x) at=$t0b
meas tran stage0_c find v(x) at=$t0c
meas tran stage1_a find v(xdut.o1) at=$t1a
meas tran stage1_b find v(xdut.o1) at=$t1b
meas tran stage1_c find v(xdut.o1) at=$t1c
meas tran stage2_a find v(xdut.o2) at=$t2a
meas tran stage2_b find v(xdut.o2) at=$t2b
meas tran stage2_c find v(xdut.o2) at=$t2c
let gap0_ns = t_gap0 * 1e9
let gap1_ns = $gap1 * 1e9
let gap2_ns = $gap2 * 1e9
let probe_ns = t_probe * 1e9
print gap0_ns
print gap1_ns
print gap2_ns
print probe_ns
.endc
.end
