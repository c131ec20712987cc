* weights of the capacitor array: x held at a mid level and released, then each plate group stepped from vss to vref and back in turn
.param vref=3.0 vmid=1.5 thold=20n tstep=50n tedge=1n
.param first={thold+tstep}

* group k rises at first + 2 k tstep and falls tstep later; x is read tedge before the rise and tstep/2 after it
.csparam t_first={first}
.csparam t_step={tstep}
.csparam t_edge={tedge}
.csparam t_end={first+14*tstep}

vvref vref 0 {vref}
vhold hold 0 pwl 0 1 {thold} 1 {thold+tedge} 0
bhold x 0 i=1m*v(hold)*(v(x)-{vmid})
vc1 c1 0 pulse(0 {vref} {first} {tedge} {tedge} {tstep-tedge})
vd7 d7 0 pulse(0 {vref} {first+2*tstep} {tedge} {tedge} {tstep-tedge})
vd6 d6 0 pulse(0 {vref} {first+4*tstep} {tedge} {tedge} {tstep-tedge})
vd5 d5 0 pulse(0 {vref} {first+6*tstep} {tedge} {tedge} {tstep-tedge})
vd4 d4 0 pulse(0 {vref} {first+8*tstep} {tedge} {tedge} {tstep-tedge})
vd3 d3 0 pulse(0 {vref} {first+10*tstep} {tedge} {tedge} {tstep-tedge})
vlsb lsb 0 pulse(0 {vref} {first+12*tstep} {tedge} {tedge} {tstep-tedge})
xdut x c1 d7 d6 d5 d4 d3 lsb 0 capdac

.control
tran 0.1n $&t_end 0 0.1n
let k = 0
foreach group c1 d7 d6 d5 d4 d3 lsb
  let rise = t_first + 2 * k * t_step
  let low = rise - t_edge
  let high = rise + t_step / 2
  meas tran xlow find v(x) at=$&low
  meas tran xhigh find v(x) at=$&high
  let dx = xhigh - xlow
  echo step $group $&dx
  let k = k + 1
end
let vref = @vvref[dc]
print vref
.endc
.end
