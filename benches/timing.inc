* timing of the comparator's phases, shared by every deck: a sample phase of nsample bit cycles, the ordered
* release of the three stages (gap1 after the first, gap2 after the second), and in each bit cycle a clamp
* pulse at the start and the latch strobe late in the cycle; stage 1 is released tlead before the end of the
* first cycle
.param nsample=3 tpre=40n taz=50n tlead=300n gap1=1000n gap2=850n tclr=100n tlatch=700n wlat=80n tedge=2n
