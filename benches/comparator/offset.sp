* offset of the auto-zeroed comparator against an input array of kit MIM units
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

* mid-scale trial
bc1 c1 0 v=v(vin)*(1-v(conv))
bd7 d7 0 v=v(vref)*v(conv)
xarray x c1 d7 0 0 0 0 0 0 capdac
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
.endc
.end
