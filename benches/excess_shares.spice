* taypix comparator firing excess and trip point per sigma of each device's threshold
.param trip=0 amp=0

* KIT MISMATCH
* The kit's only mismatch term is a threshold shift, its matching constant over the root of the gate
* area. The core nfet's is also scaled by W and L as in the kit's model.
.func nfet_sigma(w, l) {sw_mm_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/l + 0.992)*(0.035*7/w + 0.965)*(0.001*56/(w*l) + 0.999)/sqrt(w*l)}
.func pfet_sigma(w, l) {sw_mm_vth0_sky130_fd_pr__pfet_01v8/sqrt(w*l)}
.func pfet_lvt_sigma(w, l) {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt/sqrt(w*l)}
.csparam sigma_m1 = {nfet_sigma(1.8, 1)}
.csparam sigma_m2 = {nfet_sigma(1.8, 1)}
.csparam sigma_m3 = {pfet_sigma(3, 3)}
.csparam sigma_m4 = {pfet_sigma(3, 3)}
.csparam sigma_m5 = {pfet_sigma(0.42, 0.35)}
.csparam sigma_m6 = {pfet_sigma(3.36, 0.35)}
.csparam sigma_m7 = {nfet_sigma(0.42, 0.5)}
.csparam sigma_m8 = {nfet_sigma(0.42, 0.5)}
.csparam sigma_mcl = {nfet_sigma(0.42, 0.15)}
.csparam sigma_mch = {pfet_lvt_sigma(0.42, 0.35)}
.csparam sigma_mr = {pfet_sigma(1, 2)}
.csparam sigma_mb = {nfet_sigma(2, 1)}
.csparam sigma_mt = {nfet_sigma(16, 1)}
.csparam sigma_mt2 = {pfet_sigma(2.5, 1)}

.include comparator_rig.spice

* DIFFERENCE
* The baseline sits 100 mV below the trip point in the transients and at zero in the DC sweeps.
vbaseline step 0 dc 0 pwl(0 -100m)
* Threshold-level pulse shaped like the CSA output, 5 ns to its peak.
bpulse pulse step v = {amp}*u(time-5n)*((time-5n)/5n)*exp(1-(time-5n)/5n)
vtrip diff pulse dc {trip}

.control
save v(out) v(diff) v(half)
op
let halfdc = v(half)
set halfvolts = "$&halfdc"

* RESULTS ACROSS PLOTS
* Each analysis opens a new plot, so the results go to vectors of the constant plot. Point 0 is
* the nominal comparator, then each device at +1 and -1 sigma.
setplot const
compose sigmas values sigma_m1 sigma_m2 sigma_m3 sigma_m4 sigma_m5 sigma_m6 sigma_m7 sigma_m8 sigma_mcl sigma_mch sigma_mr sigma_mb sigma_mt sigma_mt2
let trips = vector(29)
let excesses = vector(29)
set point = 0
set device = 0

* TRIP POINT AND FIRING EXCESS AT EACH SHIFT
* A shift is the device's delvto, which reset clears, so it is applied again after every reset.
* It raises an nfet's threshold and lowers the size of a pfet's.
foreach instance none xm1.msky130_fd_pr__nfet_01v8 xm2.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__pfet_01v8 xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xmcl.msky130_fd_pr__nfet_01v8 xmch.msky130_fd_pr__pfet_01v8_lvt xmr.msky130_fd_pr__pfet_01v8 xmb.msky130_fd_pr__nfet_01v8 xmt.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__pfet_01v8
  strcmp other $instance none
  set signs = ( 1 -1 )
  if $other eq 0
    set signs = ( 0 )
  end
  foreach sign $signs
    let shift = 0
    if $other ne 0
      let shift = $sign*const.sigmas[$device]
    end
    set shiftvolts = "$&shift"
    alterparam trip = 0
    alterparam amp = 0
    reset
    if $other ne 0
      alter @m.xdut.{$instance}[delvto] = $shiftvolts
    end
    dc vtrip -40m 40m 20u
    meas dc trip_v find v(diff) when v(out)=$halfvolts
    let const.trips[$point] = trip_v
    set tripvolts = "$&trip_v"
    alterparam trip = $tripvolts

    * Bisect the pulse's peak above the trip point that takes OUT through VDD/2 by 19 ns after the
    * pulse starts at 5 ns. Eleven steps over 80 mV leave 39 uV.
    set bottom = 0
    set top = 0.08
    repeat 11
      let middle = 0.5*($bottom + $top)
      let pulseamp = 0.1 + middle
      set ampvolts = "$&pulseamp"
      set middlevolts = "$&middle"
      alterparam amp = $ampvolts
      reset
      if $other ne 0
        alter @m.xdut.{$instance}[delvto] = $shiftvolts
      end
      tran 0.05n 24n
      meas tran pulse_peak_v max v(out) from=5n to=24n
      let fired = pulse_peak_v gt $halfvolts
      let newbottom = $bottom + (1 - fired)*($middlevolts - $bottom)
      let newtop = $top - fired*($top - $middlevolts)
      set bottom = "$&newbottom"
      set top = "$&newtop"
    end
    let const.excesses[$point] = 0.5*($bottom + $top)

    let next = $point + 1
    set point = "$&next"
  end
  if $other ne 0
    let next = $device + 1
    set device = "$&next"
  end
end

* NOMINAL
let trip_mv = 1e3*const.trips[0]
let excess_mv = 1e3*const.excesses[0]
print trip_mv excess_mv

* CHANGES PER SIGMA
* The budget takes half the change from -1 to +1 sigma. The excess is far from linear in the output
* mirror, so the changes at +1 and -1 sigma are printed as well.
set point = 1
set device = 0
foreach name m1 m2 m3 m4 m5 m6 m7 m8 mcl mch mr mb mt mt2
  let plus = $point
  let minus = $point + 1
  let sigma_mv_$name = 1e3*const.sigmas[$device]
  let trip_mv_$name = 0.5e3*(const.trips[plus] - const.trips[minus])
  let excess_mv_$name = 0.5e3*(const.excesses[plus] - const.excesses[minus])
  let excess_up_mv_$name = 1e3*(const.excesses[plus] - const.excesses[0])
  let excess_down_mv_$name = 1e3*(const.excesses[minus] - const.excesses[0])
  print sigma_mv_$name trip_mv_$name excess_mv_$name excess_up_mv_$name excess_down_mv_$name
  let next = $point + 2
  set point = "$&next"
  let next = $device + 1
  set device = "$&next"
end

* BUDGET
* The stages first, then the bias devices, which move the currents rather than the balance.
let trip_squares = 0
let excess_squares = 0
foreach name m1 m2 m3 m4 m5 m6 m7 m8 mcl mch
  let trip_squares = trip_squares + trip_mv_$name^2
  let excess_squares = excess_squares + excess_mv_$name^2
end
let bias_trip_squares = 0
let bias_excess_squares = 0
foreach name mr mb mt mt2
  let bias_trip_squares = bias_trip_squares + trip_mv_$name^2
  let bias_excess_squares = bias_excess_squares + excess_mv_$name^2
end
let trip_rss_mv = sqrt(trip_squares + bias_trip_squares)
let excess_rss_mv = sqrt(excess_squares + bias_excess_squares)
let bias_excess_rss_mv = sqrt(bias_excess_squares)
print trip_rss_mv excess_rss_mv bias_excess_rss_mv

* SHARES OF THE EXCESS VARIANCE
foreach name m1 m2 m3 m4 m5 m6 m7 m8 mcl mch mr mb mt mt2
  let share_pct_$name = 100*excess_mv_$name^2/(excess_squares + bias_excess_squares)
  print share_pct_$name
end
.endc
.end
