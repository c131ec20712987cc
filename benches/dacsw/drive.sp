* settling of the plates in the share of each bit cycle that the timing gives the dac, through the trials of
* code 255 (vin at vref, every bit kept) and of code 0 (vin at 0, every bit cleared after its trial)
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include ../comparator/phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 0
vcode code 0 0

* bit j is tried in cycle 7 - j, and d2 to d0 move the tap in cycles 5 to 7
.func rise(t0) {min(max((time-t0)/tedge,0),1)}
bb7 b7 0 v={vdd}*(rise(tconv)-(1-v(code))*rise(tconv+tcycle))
bb6 b6 0 v={vdd}*(rise(tconv+tcycle)-(1-v(code))*rise(tconv+2*tcycle))
bb5 b5 0 v={vdd}*(rise(tconv+2*tcycle)-(1-v(code))*rise(tconv+3*tcycle))
bb4 b4 0 v={vdd}*(rise(tconv+3*tcycle)-(1-v(code))*rise(tconv+4*tcycle))
bb3 b3 0 v={vdd}*(rise(tconv+4*tcycle)-(1-v(code))*rise(tconv+5*tcycle))
btap tap 0 v={vref}*(0.5*rise(tconv+5*tcycle)+(2*v(code)-1)*(0.25*rise(tconv+6*tcycle)+0.125*rise(tconv+7*tcycle)))
xsw vdd 0 vref vin tap smp conv b7 b6 b5 b4 b3 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator
.csparam t_dac={tdac}

.control
let supply = @vsup[dc]
let tstop = t_conv + 8 * t_cycle
* each plate's distance from the level it is driven to, tdac into each bit cycle, and its extremes over the run
foreach code 1 0
  alter vcode dc = $code
  let level = $code * @vvref[dc]
  alter vin dc = $&level
  tran 1n $&tstop 0 1n
  foreach plate c1 d7 d6 d5 d4 d3 lsb
    meas tran low min v($plate)
    meas tran high max v($plate)
    echo extreme $code $plate $&low $&high
  end
  let k = 0
  while k < 8
    let t = t_conv + k * t_cycle + t_dac
    meas tran plate find v(c1) at=$&t
    echo error $code $&k c1 $&plate 0
    foreach bit 7 6 5 4 3
      meas tran plate find v(d$bit) at=$&t
      meas tran drive find v(b$bit) at=$&t
      let target = @vvref[dc] * drive / supply
      echo error $code $&k d$bit $&plate $&target
    end
    meas tran plate find v(lsb) at=$&t
    meas tran drive find v(tap) at=$&t
    echo error $code $&k lsb $&plate $&drive
    let k = k + 1
  end
end
echo range 0 $&@vvref[dc]
.endc
.end
