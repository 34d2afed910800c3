* taypix startup: supply and bias ramp under RST_N, then 0, 1500 and 0 e
.include rig.spice

* TIMING
* Supplies, references and biases rise in 200 ns and RST_N is released at trst. The
* settling amplifier and the slow amplifier hold different offsets, so the baseline
* moves after the release and the first counted crossing starts trel later. CLK stays
* low until four crossings before it, which keeps the wait cheap.
.param vstart=0 tramp=200n cdec=1a
.param trst=4u trel=5u tclk=25n tedge0=10n
.param kfirst={ceil((trst+trel-tedge0)/tclk)}
.param tfirst={tedge0+kfirst*tclk}
.param tclock={tfirst-4*tclk}
.param vcal0=0.3 rsthigh=0

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tclock-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 {rsthigh*vdd} {trst} {rsthigh*vdd} {trst+0.2n} {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 pwl(0 {vstart*vdd} {tramp} {vdd})
REN en_src en 1k
VINJ inj_src 0 pwl(0 {vstart*vdd} {tramp} {vdd})
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vstart*vcal0} {tramp} {vcal0} {tfirst+tclk+5n-0.1n} {vcal0} {tfirst+tclk+5n+0.1n} {vcal0+1500*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 pwl(0 {vstart*0.2} {tramp} 0.2)
RCALL vcal_lo_src vcal_lo 50

.save v(hit) v(xch.out) v(xch.comp) v(vref) v(t_rst) v(t_first) v(t_clk)

* TIMES FOR THE CONTROL BLOCK
VTRST t_rst 0 {trst}
VTFIRST t_first 0 {tfirst}
VTCLK t_clk 0 {tclk}

.control
* SETTLED BASELINE
* The same sample's operating point with RST_N high is where the slow loop ends up.
alterparam vstart = 1
alterparam rsthigh = 1
reset
op
let settled = v(xch.out)
let vrefdc = v(vref)
let tr = v(t_rst)
let tf = v(t_first)
let tc = v(t_clk)
let tstop = tf + 3*tc + 5n
let at1 = tf + tc + 2n
let at2 = tf + 2*tc + 2n
let at3 = tf + 3*tc + 2n
let atbase = tf - 1n
let atheld = tr - 1n
let atlate = tr + 1u
set settledv = "$&settled"
set vrefv = "$&vrefdc"
set tstopv = "$&tstop"
set at1v = "$&at1"
set at2v = "$&at2"
set at3v = "$&at3"
set atbasev = "$&atbase"
set atheldv = "$&atheld"
set atlatev = "$&atlate"

* POWER-UP
alterparam vstart = 0
alterparam rsthigh = 0
reset
* Keep the 0.1 ns step limit. At 0.5 ns the mode-change bench loses its 1500 e hit at
* ff_hot, and at 2 ns this bench loses it at tt.
tran 0.1n $tstopv
meas tran h1 find v(hit) at=$at1v
meas tran h2 find v(hit) at=$at2v
meas tran h3 find v(hit) at=$at3v
meas tran baseline_v find v(xch.out) at=$atbasev
meas tran held_v find v(xch.out) at=$atheldv
meas tran after_1us_v find v(xch.out) at=$atlatev
let matched = (h1 lt 0.8) + (h2 gt 0.8) + (h3 lt 0.8)
let baseline_offset_mv = (baseline_v - $vrefv)*1e3
let handover_mv = abs(held_v - $settledv)*1e3
let after_1us_mv = abs(after_1us_v - $settledv)*1e3
let settle_error_mv = abs(baseline_v - $settledv)*1e3
print matched baseline_offset_mv handover_mv after_1us_mv settle_error_mv
.endc
.end
