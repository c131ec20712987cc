* fine decision of the comparator straight after a first trial 64 LSB to the other side, against one with no overdrive before it
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5
vkeep keep 0 1
vsecond second 0 pwl 0 0 {tconv+tcycle} 0 {tconv+tcycle+tedge} {vdd}

* trial of d7, then of d6 with d7 kept or cleared
bb7 b7 0 v=v(conv)-v(second)*(1-v(keep))
bb6 b6 0 v=v(second)
xsw vdd 0 vref vin 0 smp conv b7 b6 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lsb_v = @vvref[dc] / 256
foreach keep 2 1 0
  if $keep > 1
    alter vkeep dc = 1
    let lo = 126 * lsb_v
    set series = mid
    let t = t_x
    set xat = "$&t"
    let t = t_decide
    set decideat = "$&t"
    let t = t_end
    set stopat = "$&t"
  else
    alter vkeep dc = $keep
    let lo = (62 + 128 * $keep) * lsb_v
    let t = t_x + t_cycle
    set xat = "$&t"
    let t = t_decide + t_cycle
    set decideat = "$&t"
    let t = t_end + t_cycle
    set stopat = "$&t"
    if $keep > 0
      set series = high
    else
      set series = low
    end
  end
  let hi = lo + 4 * lsb_v
  echo bounds $series $&lo $&hi
  let k = 0
  while k < 9
    let mid = (lo + hi) / 2
    alter vin dc = $&mid
    tran 1n $stopat 0 2n
    meas tran xrel find v(x) at=$&t_rel
    meas tran xtrial find v(x) at=$xat
    meas tran decision find v(out) at=$decideat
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
