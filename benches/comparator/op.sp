* operating point of the preamplifier in auto-zero: the bias current, the current of the first load line, the stage
* currents, the share of the diode-connected nfets and the gain of stage 2; device names are those of the schematic, so run it with --schematic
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
let an1 = @m.xdut.xan1_0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xan1_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let ad1 = @m.xdut.xad1.msky130_fd_pr__nfet_g5v0d10v5[id]
let an2 = @m.xdut.xan2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ad2 = @m.xdut.xad2.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm2 = @m.xdut.xan2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gd2 = @m.xdut.xad2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let go2 = @m.xdut.xan2.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xad2.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xap2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let bias_ua = abs(@m.xdut.xbp0.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let line_ua = abs(@m.xdut.xbd1.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let stage1_ua = (an1 + ad1) * 1e6
let stage2_ua = (an2 + ad2) * 1e6
let stage1_diode_share = ad1 / (an1 + ad1)
let stage2_diode_share = ad2 / (an2 + ad2)
let stage2_gain = gm2 / (gd2 + go2)
let stage2_gain_without_diode = gm2 / (go2 - @m.xdut.xad2.msky130_fd_pr__nfet_g5v0d10v5[gds])
let x_az_v = v(x)
print bias_ua
print line_ua
print stage1_ua
print stage2_ua
print stage1_diode_share
print stage2_diode_share
print stage2_gain
print stage2_gain_without_diode
print x_az_v
.endc
.end
