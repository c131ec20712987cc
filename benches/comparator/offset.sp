* offset of the auto-zeroed comparator on the capacitor array and its input switch and drivers
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

* mid-scale trial; in the weight run d7 rises half a bit cycle after c1 falls, so that x takes each step alone
.param tapart={tconv+tcycle/2}
.csparam t_apart={tapart}
vapart apart 0 0
vlate late 0 pwl 0 0 {tapart} 0 {tapart+tedge} {vdd}
bb7 b7 0 v=v(conv)*(1-v(apart))+v(late)*v(apart)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lo = 0
let hi = @vvref[dc]
let k = 0
let level = 0

* each step starts from the decision opposite to that of the step before
while k < 14
  let mid = (lo + hi) / 2
  alter vin dc = $&mid
  alter vprevious dc = $&level
  tran 1n $&t_end 0 2n
  meas tran xrel find v(x) at=$&t_rel
  meas tran xtrial find v(x) at=$&t_x
  meas tran decision find v(out) at=$&t_decide
  let supply = @vsup[dc]
  let dx = xtrial - xrel
  echo trial mid $&k $&mid $&dx $&decision $&supply
  if decision > supply / 2
    let hi = mid
    let level = 0
  else
    let lo = mid
    let level = supply
  end
  let k = k + 1
end
echo range 0 $&@vvref[dc]

* weights of c1 and d7 on this netlist: c1 falls from the sampled half of vref at the first trial, then d7 rises
let half = @vvref[dc] / 2
alter vin dc = $&half
alter vapart dc = 1
let t = t_apart - 10n
set before = "$&t"
tran 1n $&t_end 0 2n
meas tran x0 find v(x) at=$&t_rel
meas tran c10 find v(c1) at=$&t_rel
meas tran x1 find v(x) at=$before
meas tran c11 find v(c1) at=$before
meas tran d71 find v(d7) at=$before
meas tran x2 find v(x) at=$&t_x
meas tran d72 find v(d7) at=$&t_x
let dx = x1 - x0
let dplate = c11 - c10
echo step c1 $&dx $&dplate
let dx = x2 - x1
let dplate = d72 - d71
echo step d7 $&dx $&dplate
.endc
.end
