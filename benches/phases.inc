* phases of the comparator: precharge of x, ordered release, clamp and latch in every bit cycle
.param tpre=40n taz=50n gap1=600n gap2=450n tclr=100n tlatch=700n wlat=80n tedge=2n
.param trel1={tcycle-300n} trel2={tcycle-300n+gap1} trel3={tcycle-300n+gap1+gap2} tconv={2*tcycle}

vpre pre_n 0 pwl 0 0 {tpre} 0 {tpre+tedge} {vdd}
vaz1 az1 0 pwl 0 0 {taz} 0 {taz+tedge} {vdd} {trel1} {vdd} {trel1+tedge} 0
vaz2 az2 0 pwl 0 {vdd} {trel2} {vdd} {trel2+tedge} 0
vaz3 az3 0 pwl 0 {vdd} {trel3} {vdd} {trel3+tedge} 0
vclr clr 0 pulse(0 {vdd} {tconv} {tedge} {tedge} {tclr} {tcycle})
vlat lat 0 pulse(0 {vdd} {tconv+tlatch} {tedge} {tedge} {wlat} {tcycle})
vconv conv 0 pwl 0 0 {tconv} 0 {tconv+tedge} 1

* output held low through the release, then set to the level of vprevious as a decision after the release would leave it
.param tprevious={trel3+20n}
vprevious previous 0 0
bprevious out 0 i=1m*(v(out)-v(previous)*(time>{tprevious}))*(time<{tprevious+20n})
