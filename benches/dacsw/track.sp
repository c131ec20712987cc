* tracking of c1 and x after a full-scale step of the input: five shortened conversions of 255.5, 0.5, 0.5, 255.5
* and 255.5 LSB, each with a sample phase and two bit cycles in which the plates hold the result; c1 is read
* against vin and x against x in the conversion after one of the same input, both just before the input switch opens
.param vref=3.0 tcycle={tconvert/(nsample+8)}
.include ../comparator/timing.inc
.param tframe={tconv+2*tcycle}
.csparam t_frame={tframe}
.csparam t_open={trel0-2n}

vsup vdd 0 {vdd}
vvref vref 0 {vref}

* phases of every conversion; the latch is not strobed
vpre pre_n 0 pulse({vdd} 0 0 {tedge} {tedge} {tpre} {tframe})
vaz1 az1 0 pulse(0 {vdd} {taz} {tedge} {tedge} {trel1-taz} {tframe})
vaz2 az2 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel2} {tframe})
vaz3 az3 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel3} {tframe})
vsmp smp 0 pulse(0 {vdd} 0 {tedge} {tedge} {trel0} {tframe})
vconv conv 0 pulse(0 {vdd} {tconv} {tedge} {tedge} {tframe-tconv-2*tedge} {tframe})
vclr clr 0 0
vlat lat 0 0

* the input and the result of each conversion: 1 for 255.5 LSB (code 255), 0 for 0.5 LSB (code 0)
vhigh high 0 pwl 0 1 {tframe} 1 {tframe+tedge} 0 {3*tframe} 0 {3*tframe+tedge} 1
bvin vin 0 v={vref}/256*(0.5+255*v(high))
bb7 b7 0 v=v(conv)*v(high)
bb6 b6 0 v=v(conv)*v(high)
bb5 b5 0 v=v(conv)*v(high)
bb4 b4 0 v=v(conv)*v(high)
bb3 b3 0 v=v(conv)*v(high)
btap tap 0 v={vref}*0.875*v(high)
xsw vdd 0 vref vin tap smp conv b7 b6 b5 b4 b3 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdut vdd 0 x pre_n az1 az2 az3 clr lat out comparator

.control
let tstop = 5 * t_frame
tran 1n $&tstop 0 2n
* conversions 1 and 3 follow a step, 2 and 4 the same input
foreach frame 1 2 3 4
  let t = $frame * t_frame + t_open
  meas tran plate find v(c1) at=$&t
  meas tran input find v(vin) at=$&t
  meas tran top find v(x) at=$&t
  echo track $frame $&plate $&input $&top
end
echo range 0 $&@vvref[dc]
.endc
.end
