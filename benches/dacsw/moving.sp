* flip input at mid-scale with the input ramping through the sample and release phases, each referred to the
* input at the instant the input switch opens, and with a still input
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include ../comparator/phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}

* the input is the level at the opening of the input switch plus the slope, in V/us, times the time from it
vopening opening 0 1.5
vslope rate 0 0
bvin vin 0 v=v(opening)+v(rate)*1e6*(time-{trel0})

bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lsb_v = @vvref[dc] / 256
let supply = @vsup[dc]
* slopes in V/us; 0.38 V/us is the largest slope of a full-scale sine at 40 kHz
foreach slope 0 0.19 -0.19 0.38 -0.38
  set series = still
  if $slope > 0
    set series = up1
  end
  if $slope > 0.3
    set series = up2
  end
  if $slope < 0
    set series = down1
  end
  if $slope < -0.3
    set series = down2
  end
  alter vslope dc = $slope
  echo slope $series $slope
  let lo = @vvref[dc] / 2 - 12 * lsb_v
  let hi = @vvref[dc] / 2 + 12 * lsb_v
  echo bounds $series $&lo $&hi
  let level = 0
  let k = 0
  while k < 10
    let mid = (lo + hi) / 2
    alter vopening dc = $&mid
    alter vprevious dc = $&level
    tran 1n $&t_end 0 2n
    meas tran xrel find v(x) at=$&t_rel
    meas tran xtrial find v(x) at=$&t_x
    meas tran decision find v(out) at=$&t_decide
    let dx = xtrial - xrel
    echo trial $series $&k $&mid $&dx $&decision $&supply
    if decision > supply / 2
      let hi = mid
      let level = 0
    else
      let lo = mid
      let level = supply
    end
    let k = k + 1
  end
end
echo range 0 $&@vvref[dc]
.endc
.end
