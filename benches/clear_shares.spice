* taypix clear shares: stage crossings of the channel after one 1500 e charge
.include rig.spice

* TIMING
* The sequence bench's timing up to its first charge. The run stops 40 ns after it.
.param tclk=25n tedge0=10n trst=100n trel=5u
.param kseq={ceil((trst+trel-tedge0)/tclk)}
.param tq1={tedge0+kseq*tclk+5n}
.param vcal0=0.3
.param dv1={1500*qe/cinj}

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tedge0+(kseq-4)*tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tq1-0.1n} {vcal0} {tq1+0.1n} {vcal0+dv1})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

* DRIVER TRIP POINT
* A second kit inverter on its own supply gives the switching point of the comparator's driver
* at this corner. Its input ramps slowly during the release wait, since a DC sweep would solve
* the whole channel again at every point.
.param ttrip0={trst+0.2*trel} ttrip1={trst+0.6*trel}
VTRIPDD trip_vdd 0 {vdd}
VTRIPIN trip_in 0 pwl(0 0 {ttrip0} 0 {ttrip1} {vdd})
XTRIP trip_in 0 0 trip_vdd trip_vdd trip_out sky130_fd_sc_hd__inv_1

.tran 0.05n {tq1+40n}

.control
save v(trip_in) v(trip_out) v(vcal_hi_src) v(vdd) v(vth)
save v(xch.out) v(xch.sig) v(xch.th) v(xch.xcmp.second) v(xch.comp)
run

* SWITCHING POINT
meas tran trip_v find v(trip_in) when v(trip_out)=v(trip_in)
set trip = "$&trip_v"

* ARRIVAL AND REFERENCES
* The charge arrives at the middle of the calibration step, which is where the sequence bench's tq1 lies.
let step_middle = (vecmax(v(vcal_hi_src)) + vecmin(v(vcal_hi_src)))/2
meas tran arrival when v(vcal_hi_src)=$&step_middle rise=1
let before = arrival - 1e-9
let half = v(vdd)[0]/2
let difference = v(xch.sig) - v(xch.th)
meas tran out_rest find v(xch.out) at=$&before
meas tran vth_rest find v(vth) at=$&before
meas tran difference_rest find difference at=$&before

* PEAKS
meas tran out_low min v(xch.out) from=$&arrival
meas tran out_low_at min_at v(xch.out) from=$&arrival
meas tran difference_high max difference from=$&arrival
meas tran difference_high_at max_at difference from=$&arrival

* RISING SIDE
meas tran out_under when v(xch.out)=v(vth) fall=1 from=$&before
meas tran pre_over when difference=0 rise=1 from=$&before
meas tran second_under when v(xch.xcmp.second)=$trip fall=1 from=$&before
meas tran comp_up when v(xch.comp)=$&half rise=1 from=$&before

* CLEARING SIDE
meas tran out_back when v(xch.out)=v(vth) rise=1 from=$&before
meas tran pre_back when difference=0 fall=1 from=$&difference_high_at
meas tran second_back when v(xch.xcmp.second)=$trip rise=1 from=$&before
meas tran comp_down when v(xch.comp)=$&half fall=1 from=$&before

* FIGURES
let trip_mv = 1e3*trip_v
let half_mv = 1e3*half
let out_peak_mv = 1e3*(out_rest - out_low)
let out_under_vth_mv = 1e3*(vth_rest - out_low)
let out_rest_over_vth_mv = 1e3*(out_rest - vth_rest)
let difference_rest_mv = 1e3*difference_rest
let difference_peak_mv = 1e3*difference_high
let out_peak_ns = 1e9*(out_low_at - arrival)
let difference_peak_ns = 1e9*(difference_high_at - arrival)
print trip_mv half_mv out_peak_mv out_under_vth_mv out_rest_over_vth_mv difference_rest_mv
print difference_peak_mv out_peak_ns difference_peak_ns

let fire_out_ns = 1e9*(out_under - arrival)
let fire_pre_ns = 1e9*(pre_over - arrival)
let fire_second_ns = 1e9*(second_under - arrival)
let fire_comp_ns = 1e9*(comp_up - arrival)
print fire_out_ns fire_pre_ns fire_second_ns fire_comp_ns

let t_out_ns = 1e9*(out_back - arrival)
let t_pre_ns = 1e9*(pre_back - arrival)
let t_second_ns = 1e9*(second_back - arrival)
let t_comp_ns = 1e9*(comp_down - arrival)
print t_out_ns t_pre_ns t_second_ns t_comp_ns

* SHARES OF THE CLEARING TIME
let csa_share_ns = t_out_ns
let preamp_share_ns = t_pre_ns - t_out_ns
let comparator_share_ns = t_second_ns - t_pre_ns
let driver_share_ns = t_comp_ns - t_second_ns
let past_threshold_ns = t_comp_ns - fire_comp_ns
print csa_share_ns preamp_share_ns comparator_share_ns driver_share_ns past_threshold_ns
.endc
.end
