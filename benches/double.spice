* taypix double: 1500 e in two consecutive crossings
.include rig.spice

* TIMING
* CLK rises at 10 ns + k 25 ns, and each charge arrives 5 ns after its edge, in the first two
* crossings that begin trel after RST_N rises. CLK stays low until four crossings before them.
.param tclk=25n tedge0=10n trst=100n trel=5u
.param kseq={ceil((trst+trel-tedge0)/tclk)}
.param tq1={tedge0+kseq*tclk+5n} tq2={tq1+tclk}
.param vcal0=0.3
.param dv={1500*qe/cinj}

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tedge0+(kseq-4)*tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tq1-0.1n} {vcal0} {tq1+0.1n} {vcal0+dv}
+ {tq2-0.1n} {vcal0+dv} {tq2+0.1n} {vcal0+2*dv})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.save v(hit) v(xch.out) v(xch.comp) v(vth)

* HITS
.meas tran h1 find v(hit) at={tq2-3n}
.meas tran h2 find v(hit) at={tq2+tclk-3n}

* EDGES
* COMP must fall between the two charges and rise again on the second one. If it stays high,
* the second rise is missing and only matched is left to read.
.meas tran down1 when v(xch.comp)={vdd/2} fall=1 from={tq1-1n}
.meas tran up2 when v(xch.comp)={vdd/2} rise=1 from={tq2-1n}

.tran 0.05n {tq2+2*tclk}

.meas tran matched param='(h1 > 0.9 ? 1 : 0) + (h2 > 0.9 ? 1 : 0)'
.meas tran clear1_ns param='(down1 - tq1)*1e9'
.meas tran fire2_ns param='(up2 - tq2)*1e9'
.end
