comparator block bench

.param trip=0 amp=0

.include comparator_rig.spice

* DIFFERENCE
* Overdrive steps from 100 mV on the far side of the trip point, 300 mV swings held for 30 ns,
* then a 6 mV/us ramp through the trip point and back.
vstep step 0 dc 0 ac 1 pwl(
+ 0 -100m
+ 40n -100m 40.1n 5m 80n 5m 80.1n 100m 120n 100m 120.1n -5m 160n -5m 160.1n -100m
+ 200n -100m 200.1n 10m 240n 10m 240.1n 100m 280n 100m 280.1n -10m 320n -10m 320.1n -100m
+ 360n -100m 360.1n 20m 400n 20m 400.1n 100m 440n 100m 440.1n -20m 480n -20m 480.1n -100m
+ 520n -100m 520.1n 50m 560n 50m 560.1n 100m 600n 100m 600.1n -50m 640n -50m 640.1n -100m
+ 700n -100m 700.1n -300m 730n -300m 730.1n 300m 760n 300m 760.1n -300m
+ 800n -300m 800.1n 300m 830n 300m 830.1n -10m 870n -10m 870.1n -300m
+ 900n -300m 900.1n 10m 940n 10m 940.1n -100m
+ 1000n -100m 1000.1n -3m 2000n 3m 2020n 3m 3020n -3m)
* Threshold-level pulse shaped like the CSA output, 5 ns to its peak.
bpulse pulse step v = {amp}*u(time-5n)*((time-5n)/5n)*exp(1-(time-5n)/5n)
vtrip diff pulse dc {trip}

* INPUT PROBE
* PINS is the difference at the comparator's own inputs, less the trip point.
vpinsref pinsref 0 dc {-trip}
epins pins pinsref inp inn 1

.control
save v(out) v(diff) v(inp) v(inn) v(pins) v(sourcep) v(sourcen) v(half) i(vsupply)

* TRIP POINT
* Hysteresis counts the 20 uV steps on each side in both sweep directions.
dc vtrip -40m 40m 20u
let halfdc = v(half)[0]
set halfdcvolts = "$&halfdc"
meas dc trip_v find v(diff) when v(out)=$halfdcvolts
set tripvolts = "$&trip_v"
let below = v(out) lt $halfdcvolts
let tripup = -40m + 20u*mean(below)*length(below)
set tripupvolts = "$&tripup"
dc vtrip 40m -40m -20u
let above = v(out) gt $halfdcvolts
let tripdown = 40m - 20u*mean(above)*length(above)
let offset_mv = $tripvolts*1e3
let hysteresis_mv = ($tripupvolts - tripdown)*1e3
print offset_mv hysteresis_mv

* TRIP POINT 30 MV LOWER IN COMMON MODE
* At ff_hot this is the preamp's lowest common mode of 0.70 V, where the tail has the least headroom.
alterparam shift = 0.03
reset
dc vtrip -40m 40m 20u
meas dc low_common_v find v(diff) when v(out)=$halfdcvolts
let low_common_shift_mv = (low_common_v - $tripvolts)*1e3
print low_common_shift_mv
alterparam shift = 0
alterparam trip = $tripvolts
reset

* INPUT CAPACITANCE AT THE TRIP POINT
op
ac lin 1 100meg 100meg
let cinp_ff = 1e15*imag((v(sourcep)-v(inp))/34e3/v(inp))/(2*pi*100e6)
let cinn_ff = 1e15*imag((v(sourcen)-v(inn))/34e3/v(inn))/(2*pi*100e6)
print cinp_ff cinn_ff

* CURRENT WITH COMP HIGH
* The sweep comes down from 100 mV above the trip point in 1 mV steps, so COMP is high at every point,
* and points 80, 90, 95, 98 and 99 are 20, 10, 5, 2 and 1 mV of overdrive.
let restpoint = $tripvolts - 0.1
set restvolts = "$&restpoint"
alterparam trip = $restvolts
reset
op
let supply_rest_ua = -1e6*i(vsupply)
let out_rest_v = v(out)
set restamps = "$&supply_rest_ua"
print supply_rest_ua out_rest_v
alterparam trip = 0
reset
let firedstart = $tripvolts + 0.1
let firedstop = $tripvolts + 0.0005
set firedstartvolts = "$&firedstart"
set firedstopvolts = "$&firedstop"
dc vtrip $firedstartvolts $firedstopvolts -0.001
let supply_sweep = -1e6*i(vsupply)
let high_20mv = supply_sweep[80]
let high_10mv = supply_sweep[90]
let high_5mv = supply_sweep[95]
let high_2mv = supply_sweep[98]
let high_1mv = supply_sweep[99]
let out_high_1mv_v = v(out)[99]
let high_max = max(max(max(high_20mv, high_10mv), max(high_5mv, high_2mv)), high_1mv)
let high_current_ratio = high_max/$restamps
print high_20mv high_10mv high_5mv high_2mv high_1mv out_high_1mv_v high_current_ratio
alterparam trip = $tripvolts
reset

* DELAYS
tran 0.1n 3020n
let half = v(half)[0]
meas tran rise_5mv_s trig v(pins) val=0 rise=1 td=40n targ v(out) val=$&half rise=1 td=40n
meas tran fall_5mv_s trig v(pins) val=0 fall=1 td=120n targ v(out) val=$&half fall=1 td=120n
meas tran rise_10mv_s trig v(pins) val=0 rise=1 td=200n targ v(out) val=$&half rise=1 td=200n
meas tran fall_10mv_s trig v(pins) val=0 fall=1 td=280n targ v(out) val=$&half fall=1 td=280n
meas tran rise_20mv_s trig v(pins) val=0 rise=1 td=360n targ v(out) val=$&half rise=1 td=360n
meas tran fall_20mv_s trig v(pins) val=0 fall=1 td=440n targ v(out) val=$&half fall=1 td=440n
meas tran rise_50mv_s trig v(pins) val=0 rise=1 td=520n targ v(out) val=$&half rise=1 td=520n
meas tran fall_50mv_s trig v(pins) val=0 fall=1 td=600n targ v(out) val=$&half fall=1 td=600n
meas tran source_rise_10mv_s trig at=200.05n targ v(out) val=$&half rise=1 td=200n
let rise_5mv_ns = rise_5mv_s*1e9
let fall_5mv_ns = fall_5mv_s*1e9
let rise_10mv_ns = rise_10mv_s*1e9
let fall_10mv_ns = fall_10mv_s*1e9
let rise_20mv_ns = rise_20mv_s*1e9
let fall_20mv_ns = fall_20mv_s*1e9
let rise_50mv_ns = rise_50mv_s*1e9
let fall_50mv_ns = fall_50mv_s*1e9
let source_rise_10mv_ns = source_rise_10mv_s*1e9
print rise_5mv_ns rise_10mv_ns rise_20mv_ns rise_50mv_ns
print fall_5mv_ns fall_10mv_ns fall_20mv_ns fall_50mv_ns
print source_rise_10mv_ns

* RECOVERY FROM 300 MV
meas tran recovery_fall_s trig v(pins) val=0 fall=1 td=760n targ v(out) val=$&half fall=1 td=760n
meas tran recovery_rise_s trig v(pins) val=0 rise=1 td=800n targ v(out) val=$&half rise=1 td=800n
meas tran fall_10mv_after_s trig v(pins) val=0 fall=1 td=830n targ v(out) val=$&half fall=1 td=830n
meas tran rise_10mv_after_s trig v(pins) val=0 rise=1 td=900n targ v(out) val=$&half rise=1 td=900n
let recovery_fall_ns = recovery_fall_s*1e9
let recovery_rise_ns = recovery_rise_s*1e9
let fall_10mv_after_ns = fall_10mv_after_s*1e9
let rise_10mv_after_ns = rise_10mv_after_s*1e9
print recovery_fall_ns recovery_rise_ns fall_10mv_after_ns rise_10mv_after_ns

* KICKBACK
* The difference at the comparator's own inputs against the one its sources drive, read where the
* sources are still: from 5 ns after each 10 and 20 mV step, and on the slow ramp. The 34 kOhm
* sources with the input capacitance settle in under 1 ns, so what is left is what COMP's edges put back.
let kick = abs((v(inp) - v(inn)) - (v(sourcep) - v(sourcen)))
meas tran kick_rise_10mv_v max kick from=205n to=240n
meas tran kick_fall_10mv_v max kick from=285n to=320n
meas tran kick_rise_20mv_v max kick from=365n to=400n
meas tran kick_fall_20mv_v max kick from=445n to=480n
meas tran kick_ramp_v max kick from=1005n to=3020n
let kickback_step_mv = 1e3*max(max(kick_rise_10mv_v, kick_fall_10mv_v), max(kick_rise_20mv_v, kick_fall_20mv_v))
let kickback_ramp_mv = 1e3*kick_ramp_v
print kickback_step_mv kickback_ramp_mv

* FIRED STATE
* Read 30 ns after the 10 mV rise. SECOND held near the driver's trip by the clamp leaves OUT short
* of the rail and draws shoot-through current in the driver, which shows here first at ff_hot.
meas tran out_high_v avg v(out) from=230n to=239n
meas tran supply_fired_a avg i(vsupply) from=230n to=239n
let supply_fired_ua = -supply_fired_a*1e6
print out_high_v supply_fired_ua

* SUPPLY CURRENT
meas tran supply_low_a avg i(vsupply) from=960n to=1000n
meas tran supply_high_a avg i(vsupply) from=580n to=600n
let supply_low_ua = -supply_low_a*1e6
let supply_high_ua = -supply_high_a*1e6
print supply_low_ua supply_high_ua

* EDGES ON A 6 MV/US RAMP
let high = v(out) gt half
let points = length(high)
let late = time gt 1000n
let steps = abs(high[1,points-1]-high[0,points-2])*late[1,points-1]
let ramp_edges = mean(steps)*length(steps)
print ramp_edges

* FIRING THRESHOLD OF THE PULSE
* Bisect the pulse overdrive above the trip point that just fires, from a 100 mV baseline.
set halfvolts = "$&half"
set bottom = 0
set top = 0.02
repeat 9
  let middle = 0.5*($bottom + $top)
  let pulseamp = 0.1 + middle
  set ampvolts = "$&pulseamp"
  set middlevolts = "$&middle"
  alterparam amp = $ampvolts
  reset
  tran 0.05n 40n
  meas tran pulse_peak_v max v(out)
  let fired = pulse_peak_v gt $halfvolts
  let newbottom = $bottom + (1 - fired)*($middlevolts - $bottom)
  let newtop = $top - fired*($top - $middlevolts)
  set bottom = "$&newbottom"
  set top = "$&newtop"
end
let firing_excess_mv = 0.5e3*($bottom + $top)
print firing_excess_mv
.endc
.end
