* timing of the comparator's phases, shared by every deck: a sample phase of nsample bit cycles, the input switch
* opened gap0 before the first stage is released, the ordered release of the three stages (gap1 after the first,
* gap2 after the second, the last tgap before the first trial, so that stage 1 has the rest of the sample phase
* to settle in unity feedback), and in each bit cycle a clamp pulse at the start, the share tdac in which the
* plates settle and the latch strobe tresolve before its end. A conversion of nsample + 8 cycles takes tconvert, 8 us for the 125 kS/s at which the Timing
* section of the architecture closes the timing, so a bench's bit cycle is tconvert/(nsample + 8)
.param nsample=4 tconvert=8u tpre=40n taz=50n tgap=30n gap0=450n gap1=560n gap2=600n tclr=100n tresolve=25n
.param tlatch={tcycle-tresolve} wlat=15n tedge=2n tdac=100n
.param tconv={nsample*tcycle} trel3={nsample*tcycle-tgap} trel2={nsample*tcycle-tgap-gap2} trel1={nsample*tcycle-tgap-gap2-gap1}
.param trel0={trel1-gap0}
