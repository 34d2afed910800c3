* taypix firing excess: the gap between firing and operating-point thresholds split into preamp and comparator shares
.include rig.spice

.param qinj=1000 vcal0=0.3 tinj=20n qabove=1050
.param tclk=25n tedge0=10n
.param clkon=0 rstlow=0

* STIMULUS
* The threshold bench's sources, with CLK held low and only the first step of VCAL_HI used.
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
set gainv = "$&gain"

* OPERATING-POINT THRESHOLD
* As the threshold bench: VTH climbs at 4 mV/us with the CSA at rest. The comparator's input
* difference at the flip is its static trip, and its slope against VTH is the preamp's gain.
alterparam tramp0 = 2u
alterparam tramp1 = 34u
alterparam vramp0 = -0.04
alterparam vramp1 = 0.088
reset
tran 20n 34u
let diff = v(xch.sig) - v(xch.th)
meas tran vnominal find v(vth) at=1.9u
meas tran drest find diff at=1.9u
meas tran ttrip when v(xch.comp)=0.8 rise=1 from=2.01u
meas tran vtrip find v(vth) at=ttrip
meas tran dtrip find diff at=ttrip
let preamp_gain = (dtrip - drest)/(vtrip - vnominal)
set vnominalv = "$&vnominal"
set vtripv = "$&vtrip"
set dtripv = "$&dtrip"
set drestv = "$&drest"
set preampv = "$&preamp_gain"
let op = ($vtripv - $vnominalv)/$gainv
set opv = "$&op"
alterparam tramp0 = 1
alterparam tramp1 = 2
alterparam vramp0 = 0
alterparam vramp1 = 0

* FIRING THRESHOLD
* As the threshold bench: a rise of COMP counts only within 19 ns of the charge.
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
set firev = "$&fire"

* AT THE FIRING CHARGE
* The pulse just below the firing charge, so COMP's own edge does not kick the preamp's outputs.
alterparam qinj = $lo
reset
tran 0.05n 60n
let diff = v(xch.sig) - v(xch.th)
meas tran fbase find v(xch.out) at=19n
meas tran fpeak min v(xch.out) from=20n to=60n
meas tran dbase find diff at=19n
meas tran dpeak max diff from=20n to=39n
set dpeakv = "$&dpeak"
meas tran tpeak when diff=$dpeakv

* SHARES
* Each swing is taken from its own run's rest. The comparator's dynamic excess is how far the
* pulse carries its input past the static trip swing. The preamp's loss is what its pulse
* response gives up against its DC gain. Both are referred back to charge at the CSA's gain.
let gain_uv_per_e = $gainv*1e6
let op_e = $opv
let fire_e = $firev
let fire_minus_op_e = fire_e - op_e
let out_swing_mv = 1e3*(fbase - fpeak)
let ideal_mv = 1e3*$preampv*(fbase - fpeak)
let comp_swing_mv = 1e3*(dpeak - dbase)
let preamp_loss_mv = ideal_mv - comp_swing_mv
let dtrip_mv = 1e3*($dtripv - $drestv)
let excess_mv = comp_swing_mv - dtrip_mv
let scale_mv_per_e = $preampv*$gainv*1e3
let preamp_loss_e = preamp_loss_mv/scale_mv_per_e
let comparator_excess_e = excess_mv/scale_mv_per_e
let residual_e = fire_minus_op_e - preamp_loss_e - comparator_excess_e
let preamp_gain = $preampv
let tpeak_ns = 1e9*(tpeak - 20n)
print gain_uv_per_e preamp_gain op_e fire_e fire_minus_op_e out_swing_mv ideal_mv comp_swing_mv dtrip_mv
print preamp_loss_mv excess_mv tpeak_ns preamp_loss_e comparator_excess_e residual_e
.endc
.end
