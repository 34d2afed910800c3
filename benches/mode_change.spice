* taypix mode change: EN low then high under RST_N, then 0 and 1500 e
.include rig.spice

* TIMING
* EN rises at ten while RST_N is low, RST_N is released at trst, and the counted
* crossings start at the first clock edge trel later. CLK stays low until four
* crossings before it.
.param ten=1u trst=4u trel=5u tclk=25n tedge0=10n
.param kfirst={ceil((trst+trel-tedge0)/tclk)}
.param tfirst={tedge0+kfirst*tclk}
.param tclock={tfirst-4*tclk}
.param vcal0=0.3

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tclock-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tfirst+tclk+5n-0.1n} {vcal0} {tfirst+tclk+5n+0.1n} {vcal0+1500*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.save v(hit) v(xch.out) v(xch.comp)
.meas tran h1 find v(hit) at={tfirst+tclk+2n}
.meas tran h2 find v(hit) at={tfirst+2*tclk+2n}
.meas tran baseline_v find v(xch.out) at={tfirst-1n}
.meas tran matched param='(h1 < 0.8 ? 1 : 0) + (h2 > 0.8 ? 1 : 0)'
.meas tran baseline_offset_mv param='(baseline_v - vref)*1e3'

.tran 0.1n {tfirst+2*tclk+5n}
.end
