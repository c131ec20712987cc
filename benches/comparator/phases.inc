* phases of the comparator and the input switch: precharge of x, the input switch opened, ordered release, c1 to
* vss at the first trial, clamp and latch in every bit cycle
.include timing.inc

vpre pre_n 0 pwl 0 0 {tpre} 0 {tpre+tedge} {vdd}
vaz1 az1 0 pwl 0 0 {taz} 0 {taz+tedge} {vdd} {trel1} {vdd} {trel1+tedge} 0
vaz2 az2 0 pwl 0 {vdd} {trel2} {vdd} {trel2+tedge} 0
vaz3 az3 0 pwl 0 {vdd} {trel3} {vdd} {trel3+tedge} 0
vclr clr 0 pulse(0 {vdd} {tconv} {tedge} {tedge} {tclr} {tcycle})
vlat lat 0 pulse(0 {vdd} {tconv+tlatch} {tedge} {tedge} {wlat} {tcycle})
vsmp smp 0 pwl 0 {vdd} {trel0} {vdd} {trel0+tedge} 0
vconv conv 0 pwl 0 0 {tconv} 0 {tconv+tedge} {vdd}

* output held low through the release, then set to the level of vprevious as a decision after the release would leave it
.param tprevious={trel3+20n}
vprevious previous 0 0
bprevious out 0 i=1m*(v(out)-v(previous)*(time>{tprevious}))*(time<{tprevious+20n})

* instants for the control sections: the start of the trials, x just before them, x before the first latch,
* the first decision and the end of the first bit cycle, one bit cycle, the releases and their spacings
.csparam t_conv={tconv}
.csparam t_rel={tconv-10n}
.csparam t_x={tconv+tlatch-10n}
.csparam t_decide={tconv+tcycle-10n}
.csparam t_end={tconv+tcycle}
.csparam t_cycle={tcycle}
.csparam t_rel0={trel0}
.csparam t_rel1={trel1}
.csparam t_rel2={trel2}
.csparam t_gap0={gap0}
.csparam t_gap1={gap1}
.csparam t_gap2={gap2}
