* signal-dependent charge injection of the input switch: the step of c1 from just before the switch opens to the
* release of stage 1, while stage 1 holds x, with the input near 0 and near vref
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include ../comparator/phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 0

bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let lsb_v = @vvref[dc] / 256
let t = t_rel0 - 2n
set before = "$&t"
let t = t_rel1 - 2n
set after = "$&t"
foreach level 0.5 255.5
  let level_v = $level * lsb_v
  alter vin dc = $&level_v
  tran 1n $&t_rel1 0 1n
  meas tran c1a find v(c1) at=$before
  meas tran c1b find v(c1) at=$after
  echo injection $level $&c1a $&c1b
end
echo range 0 $&@vvref[dc]
.endc
.end
