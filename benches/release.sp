* comparator-only residual against the spacing of the stage releases, and the time constants of the released stages
.include input_array.spice
.param vref=3.0 tcycle=800n
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 1.5

* mid-scale trial
bc1 c1 0 v=v(vin)*(1-v(conv))
bd7 d7 0 v=v(vref)*v(conv)
xarray x c1 d7 0 0 0 0 plate 0 input_array

* small steps of x through the lsb plate, 20 ns after the release of stages 1 and 2, for their time constants
vprobe probe 0 0
bplate plate 0 v=v(probe)*60m*(min(max((time-520n)/2n,0),1)-min(max((time-1120n)/2n,0),1))
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lsb = @vvref[dc] / 256
foreach spacing 0 100 50 20 10 5 2 1
  if $spacing > 0
    alterparam gap1 = {$spacing}n
    alterparam gap2 = {$spacing}n
    reset
    set series = s$spacing
  else
    set series = design
  end
  let lo = @vvref[dc] / 2 - 8 * lsb
  let hi = @vvref[dc] / 2 + 8 * lsb
  echo bounds $series $&lo $&hi
  let k = 0
  while k < 11
    let mid = (lo + hi) / 2
    alter vin dc = $&mid
    tran 1n 2400n 0 2n
    meas tran xrel find v(x) at=1590n
    meas tran xtrial find v(x) at=2290n
    meas tran decision find v(out) at=2390n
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
alterparam gap1 = 600n
alterparam gap2 = 450n
reset
alter vin dc = 1.5
alter vprobe dc = 1
tran 1n 1310n 0 0.2n
meas tran stage1_a find v(xdut.o1) at=580n
meas tran stage1_b find v(xdut.o1) at=640n
meas tran stage1_c find v(xdut.o1) at=700n
meas tran stage2_a find v(xdut.o2) at=1180n
meas tran stage2_b find v(xdut.o2) at=1240n
meas tran stage2_c find v(xdut.o2) at=1300n
.endc
.end
