* taypix baseline: CSA output against VREF with RST_N high, and its sources in the slow loop
.include rig.spice

* Device operating points exist only in the schematic run, so the extracted CSA takes shares=0.
.param shares=1
VSHARES t_shares 0 {shares}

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
let baseline_mv = 1e3*(v(xch.out) - v(vref))
let sg_v = v(xch.xcsa.sg)
print baseline_mv sg_v

* SHARES
* Each pair's threshold difference, the mirror's referred to the input through gm_m/gm_p.
* PMOS thresholds read negative, so the pair takes them as magnitudes.
if v(t_shares) > 0.5
let pair_mv = 1e3*(abs(@m.xch.xcsa.xmsa.msky130_fd_pr__pfet_01v8[vth]) - abs(@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[vth]))
let gain_m = @m.xch.xcsa.xmsm.msky130_fd_pr__nfet_01v8[gm]/@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[gm]
let mirror_mv = -1e3*gain_m*(@m.xch.xcsa.xmsd.msky130_fd_pr__nfet_01v8[vth] - @m.xch.xcsa.xmsm.msky130_fd_pr__nfet_01v8[vth])
let rest_mv = baseline_mv - pair_mv - mirror_mv
print pair_mv mirror_mv rest_mv gain_m
let sf_gate_ff = 1e15*@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[cgg]
let ds_gate_ff = 1e15*(@m.xch.xcsa.xmsd.msky130_fd_pr__nfet_01v8[cgg] + @m.xch.xcsa.xmsm.msky130_fd_pr__nfet_01v8[cgg])
let pair_gm_us = 1e6*@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[gm]
let pair_id_na = 1e9*abs(@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[id])
print sf_gate_ff ds_gate_ff pair_gm_us pair_id_na

* SLOW LOOP MARGINS IN MV
let slow_ref_mv = 1e3*(abs(@m.xch.xcsa.xmsa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcsa.xmsa.msky130_fd_pr__pfet_01v8[vdsat]))
let slow_in_mv = 1e3*(abs(@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xcsa.xmsb.msky130_fd_pr__pfet_01v8[vdsat]))
let slow_diode_mv = 1e3*(@m.xch.xcsa.xmsd.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xcsa.xmsd.msky130_fd_pr__nfet_01v8[vdsat])
let slow_mirror_mv = 1e3*(@m.xch.xcsa.xmsm.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xcsa.xmsm.msky130_fd_pr__nfet_01v8[vdsat])
let slow_tail_mv = 1e3*(abs(@m.xch.xcsa.xmst.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xmst.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sink_mv = 1e3*(@m.xch.xcsa.xmk.msky130_fd_pr__nfet_01v8[vds] - @m.xch.xcsa.xmk.msky130_fd_pr__nfet_01v8[vdsat])
let standing_mv = 1e3*(abs(@m.xch.xcsa.xmst2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xcsa.xmst2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let slow_margins = vector(7)
let slow_margins[0] = slow_ref_mv
let slow_margins[1] = slow_in_mv
let slow_margins[2] = slow_diode_mv
let slow_margins[3] = slow_mirror_mv
let slow_margins[4] = slow_tail_mv
let slow_margins[5] = sink_mv
let slow_margins[6] = standing_mv
let slow_headroom_mv = vecmin(slow_margins)
print slow_ref_mv slow_in_mv slow_diode_mv slow_mirror_mv slow_tail_mv sink_mv standing_mv slow_headroom_mv
end
.endc
.end
