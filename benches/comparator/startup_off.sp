* start-up of the comparator's bias switched off once the bias runs: the operating point in auto-zero, where the
* start-up node st must lie below nb, so that the kick device between pb and nb (gate st, source nb) is off
vsup vdd 0 {vdd}
vpre pre_n 0 {vdd}
vaz1 az1 0 {vdd}
vaz2 az2 0 {vdd}
vaz3 az3 0 {vdd}
vclr clr 0 0
vlat lat 0 0
cx x 0 1.27p
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
op
let nb_v = v(xdut.nb)
let st_v = v(xdut.st)
let off_margin_v = nb_v - st_v
print nb_v
print st_v
print off_margin_v
.endc
.end
