* taypix comparator supply current by branch, at rest and with COMP high

.param trip=0

.include comparator_rig.spice

* DIFFERENCE
vtrip diff 0 dc {trip}

* DRIVER ALONE
* A second kit inverter on its own supply, swept to find the input level where the driver trips.
vdriver vddd 0 {vdd}
vdriverin driverin 0 dc 0
xdriver driverin 0 0 vddd vddd driverout sky130_fd_sc_hd__inv_1

.control
save v(out) v(diff) v(half) v(xdut.second) i(vsupply) v(driverin) v(driverout)

* BRANCH CURRENTS
* The kit's pfet models give [id] as a positive current from source to drain, so pfet and nfet
* branches add without a change of sign.
save @m.xdut.xmr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdrv.x1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xdrv.x0.msky130_fd_pr__nfet_01v8[id]

* DRIVER TRIP POINT
dc vdriverin 0 1.9 1m
let halfdc = v(half)[0]
set halfdcvolts = "$&halfdc"
meas dc driver_trip_v find v(driverin) when v(driverout)=$halfdcvolts
print driver_trip_v

* TRIP POINT
* The same upward sweep and crossing of OUT through half the supply as the comparator block bench.
dc vtrip -40m 40m 20u
meas dc trip_v find v(diff) when v(out)=$halfdcvolts
set tripvolts = "$&trip_v"
let trip_mv = trip_v*1e3
print trip_mv

* AT REST
* COMP low with 100 mV on the far side of the trip point.
let restpoint = $tripvolts - 0.1
set restvolts = "$&restpoint"
dc vtrip $restvolts $restvolts 1m
let rest_reference_ua = 1e6*@m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
let rest_top_ua = 1e6*@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[id]
let rest_mirror_ua = 1e6*@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]
let rest_first_ua = 1e6*@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]
let rest_driver_ua = 1e6*@m.xdut.xdrv.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let rest_total_ua = -1e6*i(vsupply)
let rest_second_v = v(xdut.second)
print rest_reference_ua rest_top_ua rest_mirror_ua rest_first_ua rest_driver_ua rest_total_ua rest_second_v
set restplot = $curplot

* COMP HIGH
* The sweep comes down from 100 mV above the trip point in 1 mV steps, as in the comparator block
* bench, so COMP is high at every point. Points 80, 95 and 99 are 20, 5 and 1 mV of overdrive.
let firedstart = $tripvolts + 0.1
let firedstop = $tripvolts + 0.0005
set firedstartvolts = "$&firedstart"
set firedstopvolts = "$&firedstop"
dc vtrip $firedstartvolts $firedstopvolts -0.001
let reference = 1e6*@m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]
let top = 1e6*@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[id]
let mirror = 1e6*@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]
let first = 1e6*@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id]
let driver = 1e6*@m.xdut.xdrv.x1.msky130_fd_pr__pfet_01v8_hvt[id]
let total = -1e6*i(vsupply)
let returns = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
let returns = 1e6*(returns + @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm8.msky130_fd_pr__nfet_01v8[id])
let returns = returns + 1e6*@m.xdut.xdrv.x0.msky130_fd_pr__nfet_01v8[id]

* SUMS
* Both sides of the supply must add up to the total, or a branch is missing.
let branch_error_ua = vecmax(abs(reference + top + mirror + first + driver - total))
let return_error_ua = vecmax(abs(returns - total))
print branch_error_ua return_error_ua

* SHARES OF THE EXCESS
foreach overdrive 20 5 1
  let index = 100 - $overdrive
  set point = "$&index"
  let high_{$overdrive}mv_total_ua = total[$point]
  let excess = total[$point] - {$restplot}.rest_total_ua
  let high_{$overdrive}mv_ratio = total[$point]/{$restplot}.rest_total_ua
  let high_{$overdrive}mv_second_v = v(xdut.second)[$point]
  let high_{$overdrive}mv_reference_share = (reference[$point] - {$restplot}.rest_reference_ua)/excess
  let high_{$overdrive}mv_top_share = (top[$point] - {$restplot}.rest_top_ua)/excess
  let high_{$overdrive}mv_mirror_share = (mirror[$point] + first[$point] - {$restplot}.rest_mirror_ua - {$restplot}.rest_first_ua)/excess
  let high_{$overdrive}mv_driver_share = (driver[$point] - {$restplot}.rest_driver_ua)/excess
  print high_{$overdrive}mv_total_ua high_{$overdrive}mv_ratio high_{$overdrive}mv_second_v
  print high_{$overdrive}mv_reference_share high_{$overdrive}mv_top_share high_{$overdrive}mv_mirror_share high_{$overdrive}mv_driver_share
end
.endc
.end
