* a hand-written netlist of the shape that extraction gives, for the tests of the coupling reader
.subckt comparator vdd vss x
C0 x vss 9.9f
.ends
.subckt capdac x c1 d7 d6 d5 d4 d3 lsb vss
Xc1_0 x c1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xd7_0 x d7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
C0 x d7 0.25f
C1 d7 x 150a
C2 X C1 1.5e-16
C3 x d6
+ 0.02f
C4 x vss 12.0f
C5 d7 d6 3f
.ends
