* taypix headroom: VDS - VDSAT of the signal path from the operating point
.include rig.spice

* STIMULUS
VCLK clk 0 0
VRST rst_n_src 0 {vdd}
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 0.3
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.control
op

* MARGINS IN MV
* PMOS devices report negative vds and vdsat, so both are taken as magnitudes.
let input_mv = 1e3*(abs(@m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_mv = 1e3*(abs(@m.xch.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let load_mv = 1e3*(abs(@m.xch.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let booster_mv = 1e3*(abs(@m.xch.xcsa.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let booster_load_mv = 1e3*(abs(@m.xch.xcsa.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let follower_mv = 1e3*(abs(@m.xch.xcsa.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let follower_tail_mv = 1e3*(abs(@m.xch.xcsa.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcsa.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
let fast_n_tail_mv = 1e3*(abs(@m.xch.xcsa.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcsa.xmnt.msky130_fd_pr__nfet_01v8[vdsat]))
let fast_p_tail_mv = 1e3*(abs(@m.xch.xcsa.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let preamp_tail_mv = 1e3*(abs(@m.xch.xpre.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xpre.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let comparator_tail_mv = 1e3*(abs(@m.xch.xcmp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcmp.xmt.msky130_fd_pr__nfet_01v8[vdsat]))

* LEAST MARGIN
let margins = vector(11)
let margins[0] = input_mv
let margins[1] = cascode_mv
let margins[2] = load_mv
let margins[3] = booster_mv
let margins[4] = booster_load_mv
let margins[5] = follower_mv
let margins[6] = follower_tail_mv
let margins[7] = fast_n_tail_mv
let margins[8] = fast_p_tail_mv
let margins[9] = preamp_tail_mv
let margins[10] = comparator_tail_mv
let headroom_mv = vecmin(margins)

* NODES AND LOAD
let out_v = v(xch.out)
let y_v = v(xch.xcsa.y)
let x_v = v(xch.xcsa.x)
let in_v = v(in)
let load_vdsat_mv = 1e3*abs(@m.xch.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_gds_us = 1e6*@m.xch.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
print input_mv cascode_mv load_mv booster_mv booster_load_mv follower_mv follower_tail_mv
print fast_n_tail_mv fast_p_tail_mv preamp_tail_mv comparator_tail_mv headroom_mv
print out_v y_v x_v in_v load_vdsat_mv load_gds_us
.endc
.end
