* shift of the comparator's flip at mid-scale between a previous decision of 0 and of 1
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

* mid-scale trial
bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lsb_v = @vvref[dc] / 256
foreach previous 0 1
  let level = $previous * @vsup[dc]
  alter vprevious dc = $&level
  if $previous > 0
    set series = one
  else
    set series = zero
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
.endc
.end
