* linearity of the dac at balance: the input is sampled at code times one LSB onto c1 while x is held at its balance
* level, and with the dac at that code the residue of x against the held level is read at the latch instant of the
* first trial, for the codes 0 to 7, 8, 16, 32, 64 and 128; the tap alone then moves through its seven steps, which
* gives the residue of one LSB on the same netlist
.param vref=3.0 tcycle={tconvert/(nsample+8)} vbal=1.6
.include ../comparator/timing.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vin vin 0 0
vsmp smp 0 pwl 0 {vdd} {trel0} {vdd} {trel0+tedge} 0
vconv conv 0 pwl 0 0 {tconv} 0 {tconv+tedge} {vdd}

* x held at the balance level as stage 1 holds it in unity feedback, released with stage 1
vhold hold 0 pwl 0 1 {trel1} 1 {trel1+tedge} 0
bhold x 0 i=1m*v(hold)*(v(x)-{vbal})

* bits of the code from the first trial on; in the span run the tap alone steps to code 7 one bit cycle later
.func rise(t0) {min(max((time-t0)/tedge,0),1)}
vk7 k7 0 0
vk6 k6 0 0
vk5 k5 0 0
vk4 k4 0 0
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 0
vk0 k0 0 0
vspan span 0 0
bb7 b7 0 v=v(conv)*v(k7)
bb6 b6 0 v=v(conv)*v(k6)
bb5 b5 0 v=v(conv)*v(k5)
bb4 b4 0 v=v(conv)*v(k4)
bb3 b3 0 v=v(conv)*v(k3)
bd2 d2 0 v=v(conv)*max(v(k2),v(span)*rise(tconv+tcycle))
bd1 d1 0 v=v(conv)*max(v(k1),v(span)*rise(tconv+tcycle))
bd0 d0 0 v=v(conv)*max(v(k0),v(span)*rise(tconv+tcycle))

xsw vdd 0 vref vin tap smp conv b7 b6 b5 b4 b3 c1 d7 d6 d5 d4 d3 lsb dacsw
xarray x c1 d7 d6 d5 d4 d3 lsb 0 capdac
xdac vdd 0 vref d2 d1 d0 tap rdac

.csparam t_conv={tconv}
.csparam t_cycle={tcycle}
.csparam t_latch={tlatch}

.control
let lsb_v = @vvref[dc] / 256
let before = t_conv - 10n
let read = t_conv + t_latch
let stop = t_conv + t_cycle
let span_stop = t_conv + 2 * t_cycle
let later = read + t_cycle
foreach code 0 1 2 3 4 5 6 7 8 16 32 64 128
  let c = $code
  let bit = floor(c / 128) - 2 * floor(c / 256)
  alter vk7 dc = $&bit
  let bit = floor(c / 64) - 2 * floor(c / 128)
  alter vk6 dc = $&bit
  let bit = floor(c / 32) - 2 * floor(c / 64)
  alter vk5 dc = $&bit
  let bit = floor(c / 16) - 2 * floor(c / 32)
  alter vk4 dc = $&bit
  let bit = floor(c / 8) - 2 * floor(c / 16)
  alter vk3 dc = $&bit
  let bit = floor(c / 4) - 2 * floor(c / 8)
  alter vk2 dc = $&bit
  let bit = floor(c / 2) - 2 * floor(c / 4)
  alter vk1 dc = $&bit
  let bit = c - 2 * floor(c / 2)
  alter vk0 dc = $&bit
  let level = c * lsb_v
  alter vin dc = $&level
  tran 1n $&stop 0 1n
  meas tran xheld find v(x) at=$&before
  meas tran xread find v(x) at=$&read
  let dx = xread - xheld
  echo residue $code $&level $&dx
end

* tap span at code 0
foreach source vk7 vk6 vk5 vk4 vk3 vk2 vk1 vk0 vin
  alter $source dc = 0
end
alter vspan dc = 1
tran 1n $&span_stop 0 1n
meas tran xlow find v(x) at=$&read
meas tran xhigh find v(x) at=$&later
let dx = xhigh - xlow
echo tapspan 7 $&dx
echo range 0 $&@vvref[dc]
.endc
.end
