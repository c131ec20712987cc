* lowest and highest x of the comparator during a first trial at full-scale and at zero input
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include phases.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 0

* mid-scale trial
bb7 b7 0 v=v(conv)
xsw vdd 0 vref vin 0 smp conv b7 0 0 0 0 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let full = @vvref[dc]
alter vin dc = $&full
tran 1n $&t_end 0 1n
meas tran lowest min v(x) from=$&t_conv to=$&t_end
set low = "$&lowest"
alter vin dc = 0
tran 1n $&t_end 0 1n
meas tran x_high_v max v(x) from=$&t_conv to=$&t_end
let x_low_v = $low
let headroom = @vsup[dc] - x_high_v
let margin_v = x_low_v
if headroom < margin_v
  let margin_v = headroom
end
print x_low_v
print x_high_v
print margin_v
.endc
.end
