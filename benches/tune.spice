* taypix tune: VTH at which the nominal channel fires at 1000 e at mid-code, and the DAC reference for its step
.include rig.spice

.param qinj=1000 vcal0=0.3 tinj=20n

* STIMULUS
VCLK clk 0 0
VRST rst_n_src 0 {vdd}
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tinj-0.1n} {vcal0} {tinj+0.1n} {vcal0+qinj*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

* The control block reads the corner's DAC reference from this resistor, 1 Ohm per pA.
RIREF iref_probe 0 {iref_dac*1e12}

.control
tran 0.05n 60n
meas tran base find v(xch.out) at=19n
meas tran peak min v(xch.out) from=20n to=60n
let gain = (base - peak)/1000
set gainv = "$&gain"
meas tran vstart find v(vth) at=19n
set vthv = "$&vstart"
let iref_start = @riref[resistance]*1e-12
set irefv = "$&iref_start"
* The step in firing threshold is chosen so that the range above mid-code covers 3.5 times the
* pre-trim firing spread of the trim samples at tt (row trim_range_sigmas), with a few percent
* to spare.
set step_target = 134

* VTH AND DAC REFERENCE
* A raised VTH lowers the firing threshold by the charge gain per electron, so each pass moves VTH
* by the remaining error and bisects the firing charge again. The DAC's reference then scales to
* bring the firing step between codes 4 and 12 to step_target, and VTH is tuned once more, since
* mid-code takes as many units on each side and hardly moves with the reference. A rise of COMP
* counts only within 19 ns of the charge.
foreach round 1 2
  repeat 3
    alterparam vth = $vthv
    alterparam code = 8
    set lo = 500
    set hi = 1600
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
    let next = $vthv + (fire - 1000)*$gainv
    set firev = "$&fire"
    set vthv = "$&next"
  end
  alterparam vth = $vthv
  foreach side 4 12
    alterparam code = $side
    set lo = -400
    set hi = 2400
    repeat 11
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
    setplot const
    let fire_code$side = ($lo + $hi)/2
  end
  setplot const
  let step = (fire_code12 - fire_code4)/8
  set stepv = "$&step"
  if $round eq 1
    let scaled = $irefv*$step_target/$stepv
    set irefv = "$&scaled"
    alterparam iref_dac = $irefv
  end
end

* OPERATING-POINT TARGET
* The trim aims at the operating-point threshold of the nominal channel at the tuned VTH,
* because that is where the channel fires at 1000 e.
alterparam vth = $vthv
alterparam code = 8
alterparam tramp0 = 2u
alterparam tramp1 = 34u
alterparam vramp0 = -0.04
alterparam vramp1 = 0.088
reset
tran 20n 34u
meas tran vnominal find v(vth) at=1.9u
meas tran vtrip find v(vth) when v(xch.comp)=0.8 rise=1 from=2.01u
let op_target_e = (vtrip - vnominal)/$gainv
let vth_tuned = $vthv
let iref_dac_tuned = $irefv
let fire_e = $firev
let step_e = $stepv
print vth_tuned iref_dac_tuned fire_e step_e op_target_e
.endc
.end
