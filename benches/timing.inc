* timing of the comparator's phases, shared by every deck: a sample phase of nsample bit cycles, the ordered
* release of the three stages (gap1 after the first, gap2 after the second), and in each bit cycle a clamp
* pulse at the start and the latch strobe tresolve before its end; stage 1 is released tlead before the end of
* the first cycle. A conversion of nsample + 8 cycles takes tconvert, 8 us for the 125 kS/s at which the
* Timing section of the architecture closes the timing, so a bench's bit cycle is tconvert/(nsample + 8)
.param nsample=3 tconvert=8u tpre=40n taz=50n tlead=300n gap1=900n gap2=780n tclr=100n tresolve=100n
.param tlatch={tcycle-tresolve} wlat=80n tedge=2n
