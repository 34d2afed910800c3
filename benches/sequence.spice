* taypix sequence: 1500, 8000, 0, 1500, 0 e in five crossings
.include rig.spice

* TIMING
* CLK rises at 10 ns + k 25 ns. Crossing k runs from edge k to edge k+1, and its charge
* arrives 5 ns after edge k. The sequence starts at the first crossing that begins trel
* after RST_N rises, because the baseline moves at the release. CLK stays low until four
* crossings before it, which keeps the wait cheap.
.param tclk=25n tedge0=10n trst=100n trel=5u
.param kseq={ceil((trst+trel-tedge0)/tclk)}
.param tq1={tedge0+kseq*tclk+5n}
.param vcal0=0.3
.param dv1={1500*qe/cinj} dv2={8000*qe/cinj} dv4={1500*qe/cinj}

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tedge0+(kseq-4)*tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
* Only rising steps reach IN while crossings are counted: INJ stays high and VCAL_HI climbs.
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tq1-0.1n} {vcal0} {tq1+0.1n} {vcal0+dv1}
+ {tq1+tclk-0.1n} {vcal0+dv1} {tq1+tclk+0.1n} {vcal0+dv1+dv2}
+ {tq1+3*tclk-0.1n} {vcal0+dv1+dv2} {tq1+3*tclk+0.1n} {vcal0+dv1+dv2+dv4})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.save v(hit) v(xch.out) v(xch.comp) v(vth) i(vcalh) @c.xch.xinj.xcinj.c1[i]

* HITS
.meas tran h1 find v(hit) at={tq1+tclk-3n}
.meas tran h2 find v(hit) at={tq1+2*tclk-3n}
.meas tran h3 find v(hit) at={tq1+3*tclk-3n}
.meas tran h4 find v(hit) at={tq1+4*tclk-3n}
.meas tran h5 find v(hit) at={tq1+5*tclk-3n}

* RECOVERY AND TIME PAST THRESHOLD
* The 8000 e pulse has returned once the CSA output is back above VTH. COMP must
* fall after the 1500 e pulse before the next crossing's charge, or that charge
* makes no new edge.
.meas tran up1 when v(xch.comp)={vdd/2} rise=1 from={tq1-1n}
.meas tran down1 when v(xch.comp)={vdd/2} fall=1 from={tq1-1n}
.meas tran back2 when v(xch.out)=v(vth) rise=1 from={tq1+tclk+1n}

* KICK ON THE THRESHOLD LINE
* VTH is one line for a whole column, so its dip under the 8000 e pulse moves every pixel's threshold.
.meas tran vthrest find v(vth) at={tq1+tclk-1n}
.meas tran vthlow min v(vth) from={tq1+tclk} to={tq1+2*tclk}

* BASELINE BEFORE CROSSING 4
.meas tran base0 find v(xch.out) at={tq1-1n}
.meas tran base4 find v(xch.out) at={tq1+3*tclk-1n}

* DELIVERED CHARGE
.meas tran qs1 integ @c.xch.xinj.xcinj.c1[i] from={tq1-2n} to={tq1+tclk-2n}
.meas tran qs2 integ @c.xch.xinj.xcinj.c1[i] from={tq1+tclk-2n} to={tq1+2*tclk-2n}
.meas tran qs3 integ @c.xch.xinj.xcinj.c1[i] from={tq1+2*tclk-2n} to={tq1+3*tclk-2n}
.meas tran qs4 integ @c.xch.xinj.xcinj.c1[i] from={tq1+3*tclk-2n} to={tq1+4*tclk-2n}

.tran 0.05n {tq1+5*tclk+10n}

.meas tran matched param='(h1 > 0.9 ? 1 : 0) + (h2 > 0.9 ? 1 : 0) + (h3 < 0.9 ? 1 : 0) + (h4 > 0.9 ? 1 : 0) + (h5 < 0.9 ? 1 : 0)'
.meas tran recovery_ns param='(back2 - tq1 - tclk)*1e9'
.meas tran past1500_ns param='(down1 - up1)*1e9'
.meas tran fire1500_ns param='(up1 - tq1)*1e9'
.meas tran clear1500_ns param='(down1 - tq1)*1e9'
.meas tran baseline4_mv param='(base4 - base0)*1e3'
.meas tran vth_kick_mv param='(vthrest - vthlow)*1e3'
.meas tran q1_e param='abs(qs1)/qe'
.meas tran q2_e param='abs(qs2)/qe'
.meas tran q3_e param='abs(qs3)/qe'
.meas tran q4_e param='abs(qs4)/qe'
.end
