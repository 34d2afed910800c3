* taypix threshold: 1200 e, 800 e and just above the firing threshold, firing against operating-point threshold at mid-code
.include rig.spice

.param qinj=1000 vcal0=0.3 tinj=20n qabove=1050
.param tclk=25n tedge0=10n
.param clkon=0 rstlow=0

* STIMULUS
* One rising step of VCAL_HI per run. For the hit run RST_N rises at 100 ns, CLK starts four
* crossings before the first one that begins 5 us later, and 1200 e, 800 e and 5% above the
* firing threshold arrive in crossings 204, 216 and 228, all steps upward, so no INJ edge falls
* between them.
VCLK clk_src 0 pulse(0 {clkon*vdd} {tedge0+200*tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 {(1-rstlow)*vdd} 100n {(1-rstlow)*vdd} 100.2n {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tinj-0.1n} {vcal0} {tinj+0.1n} {vcal0+qinj*qe/cinj}
+ {tinj+300n-0.1n} {vcal0+qinj*qe/cinj} {tinj+300n+0.1n} {vcal0+(qinj+800)*qe/cinj}
+ {tinj+600n-0.1n} {vcal0+(qinj+800)*qe/cinj} {tinj+600n+0.1n} {vcal0+(qinj+800+qabove)*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.control

* CHARGE GAIN AT 1000 E
alterparam qinj = 1000
reset
tran 0.05n 60n
meas tran base find v(xch.out) at=19n
meas tran peak min v(xch.out) from=20n to=60n
let gain = (base - peak)/1000
set basev = "$&base"
set gainv = "$&gain"

* OPERATING-POINT THRESHOLD
* VTH climbs at 4 mV/us with the CSA at rest, slow enough that COMP flips within
* 0.1 mV of its DC trip point. How far VTH had to climb is the threshold.
alterparam tramp0 = 2u
alterparam tramp1 = 34u
alterparam vramp0 = -0.04
alterparam vramp1 = 0.088
reset
tran 20n 34u
meas tran vnominal find v(vth) at=1.9u
meas tran vtrip find v(vth) when v(xch.comp)=0.8 rise=1 from=2.01u
let op = (vtrip - vnominal)/$gainv
set opv = "$&op"
alterparam tramp0 = 1
alterparam tramp1 = 2
alterparam vramp0 = 0
alterparam vramp1 = 0

* FIRING THRESHOLD
* A rise of COMP counts only within 19 ns of the charge, which arrives 5 ns after a CLK edge, so
* the HIT flop still has its setup time before the edge that ends the crossing.
set lo = 400
set hi = 2000
repeat 10
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam qinj = $midv
  reset
  tran 0.05n 39.5n
  meas tran cmax max v(xch.comp) from=20n to=39n
  if cmax gt 0.8
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end

let fire = ($lo + $hi)/2
let above = 1.05*fire
set firev = "$&fire"
set abovev = "$&above"

* HITS AT 1200 E, 800 E AND 5% ABOVE THE FIRING THRESHOLD
alterparam qinj = 1200
alterparam qabove = $abovev
alterparam clkon = 1
alterparam rstlow = 1
alterparam tinj = 5115n
reset
tran 0.05n 5760n
meas tran h1200 find v(hit) at=5137n
meas tran h800 find v(hit) at=5437n
meas tran habove find v(hit) at=5737n

let gain_uv_per_e = $gainv*1e6
let op_e = $opv
let fire_e = $firev
let fire_minus_op_e = fire_e - op_e
let hit_1200 = h1200 gt 0.8
let hit_800 = h800 gt 0.8
let hit_in_time = habove gt 0.8
print gain_uv_per_e op_e fire_e fire_minus_op_e hit_1200 hit_800 hit_in_time
.endc
.end
