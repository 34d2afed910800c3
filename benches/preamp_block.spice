preamp and trim DAC block bench

.param vbase = 0.6
.param vth_level = {vbase - 0.03}
.param iunit = 105n
.param code = 8
.param vin_op = {vbase}
.param big = 0.45
.param amp = 0
.param ac_in = 1
.param ac_th = 0
.param tau_rise = 1.5n
.param tau_fall = 4n
.param t_peak = {ln(tau_fall / tau_rise) * tau_fall * tau_rise / (tau_fall - tau_rise)}
.param pulse_peak = {exp(-t_peak / tau_fall) - exp(-t_peak / tau_rise)}

* SUPPLIES
VVDD vdd 0 {vdd}
VVDDC vddc 0 {vdd}

* COLUMN STAND-IN
* One unit of the column's reference at one eighth of its current, so VB_PRE and VB_DAC are the column's.
IPRE vb_pre 0 4u
XRPRE vb_pre vb_pre vddc vddc sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
IDAC vb_dac 0 {iunit}
XRDAC vb_dac vb_dac vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THRESHOLD
VVTH vth_src 0 dc {vth_level} ac {ac_th}
RVTH vth_src vth 10k
CVTH vth 0 1p

* FOLLOWER STAND-IN
* The large pulse returns at 30 mV/ns, about twice the slope of the CSA's own discharge.
VVIN vin_step 0 dc {vin_op} ac {ac_in} pwl(0 {vin_op} 10n {vin_op} 12n {vin_op - big} 25n {vin_op - big} 40n {vin_op} 100n {vin_op})
* Threshold-level CSA pulse, its peak equal to amp
BPULSE vin_src vin_step v = {-amp / pulse_peak} * (exp(-max(time - 10n, 0) / tau_fall) - exp(-max(time - 10n, 0) / tau_rise))
RVIN vin_src vin 20k

* TRIM CODE
VT0 t0_src 0 {vdd * (code - 2 * floor(code / 2))}
VT1 t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT2 t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VT3 t3_src 0 {vdd * floor(code / 8)}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k

* DEVICE UNDER TEST
XPRE vin vth out_sig out_th vb_pre vb_dac vdd 0 preamp
XDAC t0 t1 t2 t3 out_sig out_th vb_dac vdd 0 trim_dac

* LOADS
* Comparator inputs and the wire to them
CSIG out_sig 0 10f
CTH out_th 0 10f
CWSIG out_sig 0 2f
CWTH out_th 0 2f

.control
save vdd vin vin_src vth out_sig out_th xpre.src vvdd#branch
setplot const
let thresholds = vector(16)
let recovery_ns = vector(2)
let out_th_min = vector(2)
let idd_ua = vector(2)
let baseline = vector(2)
let kick = vector(2)
let vth_dc = 0

* THRESHOLD AT EVERY CODE
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  dc vvin 0.52 0.62 1m
  meas dc threshold_v when v(out_sig)=v(out_th)
  let const.thresholds[$c] = threshold_v
  let const.vth_dc = v(vth)[0]
end

* SHIFT AND STEPS
setplot const
let shifts = (thresholds[8] - thresholds) * 1e3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let shift_mv_$c = shifts[$c]
end
print shift_mv_0 shift_mv_1 shift_mv_2 shift_mv_3 shift_mv_4 shift_mv_5 shift_mv_6 shift_mv_7
print shift_mv_8 shift_mv_9 shift_mv_10 shift_mv_11 shift_mv_12 shift_mv_13 shift_mv_14 shift_mv_15
let steps = shifts[1,15] - shifts[0,14]
let lsb_mv = mean(steps)
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let lsb_mv_per_na = lsb_mv / (@idac[dc] * 1e9)
print lsb_mv step_max_mv step_min_mv lsb_mv_per_na

* OFFSET AT MID-CODE
* At code 8 the DAC puts equal currents on both outputs, so the threshold is nominally VTH.
let offset_mv = (thresholds[8] - vth_dc) * 1e3
print offset_mv

* RECOVERY AFTER 450 MV
let k = 0
foreach c 0 15
  alterparam code = $c
  reset
  tran 20p 100n
  let level = const.thresholds[$c]
  meas tran supply_branch avg vvdd#branch from=2n to=9n
  meas tran vin_rest avg v(vin) from=2n to=9n
  meas tran vth_rest avg v(vth) from=2n to=9n
  meas tran vth_low min v(vth) from=10n to=100n
  let const.baseline[0] = vin_rest
  let const.kick[const.k] = vth_rest - vth_low
  * A sample whose end-code threshold lies beyond the rest level has no crossing, and a failed measure
  * would void the whole run. Crossings are found on the vectors instead, and a missing one is taken at
  * the end of the return ramp (VIN) or of the run (outputs), so the recovery reads about 60 ns.
  let late = time gt 30n
  let back = late * (v(vin) ge $&level)
  let vdiff = v(out_sig) - v(out_th)
  let clear = late * (vdiff le 0)
  let t_back = vecmin(time + (1 - back))
  let t_clear = vecmin(time + (1 - clear))
  if t_back > 0.5
    let t_back = 40n
  end
  if t_clear > 0.5
    let t_clear = 100n
  end
  meas tran out_th_low min v(out_th) from=10n to=45n
  let const.recovery_ns[const.k] = (t_clear - t_back) * 1e9
  let const.out_th_min[const.k] = out_th_low
  let const.idd_ua[const.k] = -supply_branch * 1e6
  let const.k = const.k + 1
end
setplot const
let recovery_ns_0 = recovery_ns[0]
let recovery_ns_15 = recovery_ns[1]
let out_th_min_0 = out_th_min[0]
let out_th_min_15 = out_th_min[1]
let idd_ua = idd_ua[0]
let vth_kick_mv = vecmax(kick) * 1e3
print idd_ua recovery_ns_0 recovery_ns_15 out_th_min_0 out_th_min_15 vth_kick_mv

* FIRING AGAINST OPERATING POINT
* Heights are taken at the preamp gate, after the follower's 20 kOhm. The peak of vdiff is close to linear
* in the height here, so two runs and a secant give the height that just fires.
setplot const
let depth = baseline[0] - thresholds[8]
let heights = vector(2)
let peaks = vector(2)
alterparam code = 8
alterparam big = 0
let k = 0
foreach height 30m 32m
  alterparam amp = $height
  reset
  tran 20p 40n
  let vdiff = v(out_sig) - v(out_th)
  meas tran vdiff_peak max vdiff from=10n to=40n
  meas tran vin_low min v(vin) from=10n to=40n
  let const.peaks[const.k] = vdiff_peak
  let const.heights[const.k] = const.baseline[0] - vin_low
  let const.k = const.k + 1
end
setplot const
let firing_mv = (heights[0] - peaks[0] * (heights[1] - heights[0]) / (peaks[1] - peaks[0])) * 1e3
let dynamic_offset_mv = firing_mv - depth * 1e3
print firing_mv dynamic_offset_mv

* MARGINS ABOVE VDSAT
* Each device keeps the smaller of its margins at rest and at the code-8 threshold.
* PMOS devices report negative vds and vdsat, so both are taken as magnitudes.
setplot const
let margins = unitvec(6)
let rest = baseline[0]
let level = thresholds[8]
alterparam code = 8
foreach point $&rest $&level
  alterparam vin_op = $point
  reset
  op
  let m = vector(6)
  let m[0] = abs(@m.xpre.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let m[1] = abs(@m.xpre.xins.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xins.msky130_fd_pr__pfet_01v8[vdsat])
  let m[2] = abs(@m.xpre.xint.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xint.msky130_fd_pr__pfet_01v8[vdsat])
  let m[3] = abs(@m.xpre.xcs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xcs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m[4] = abs(@m.xpre.xct.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpre.xct.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m[5] = abs(@m.xpre.xcm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xcm.msky130_fd_pr__nfet_01v8[vdsat])
  foreach i 0 1 2 3 4 5
    if m[$i] < const.margins[$i]
      let const.margins[$i] = m[$i]
    end
  end
end
setplot const
let tail_margin_mv = margins[0] * 1e3
let pair_sig_margin_mv = margins[1] * 1e3
let pair_th_margin_mv = margins[2] * 1e3
let cascode_sig_margin_mv = margins[3] * 1e3
let cascode_th_margin_mv = margins[4] * 1e3
let diode_margin_mv = margins[5] * 1e3
let headroom_mv = vecmin(margins) * 1e3
print tail_margin_mv pair_sig_margin_mv pair_th_margin_mv cascode_sig_margin_mv cascode_th_margin_mv
print diode_margin_mv headroom_mv

* GAIN AND OUTPUT POLE
alterparam vin_op = $&level
reset
op
let out_cm_v = (v(out_sig) + v(out_th)) / 2
print out_cm_v
ac dec 50 1e5 1e10
let h = mag((v(out_sig) - v(out_th)) / v(vin))
meas ac gain find h at=1e5
let h_corner = gain / sqrt(2)
meas ac f3db when h=$&h_corner
let tau_ns = 1e9 / (2 * pi * f3db)
let f3db_mhz = f3db / 1e6
let yin = imag((v(vin_src) - v(vin)) / 20e3 / v(vin))
meas ac yin_10m find yin at=1e7
let cin_ff = yin_10m / (2 * pi * 1e7) * 1e15
print gain f3db_mhz tau_ns cin_ff

* INPUT CAPACITANCE ON VTH
* The current into the gate is what RVTH carries less what CVTH takes.
alterparam ac_in = 0
alterparam ac_th = 1
reset
ac dec 10 1e6 1e8
let yth = imag((v(vth_src) - v(vth)) / 10e3 / v(vth)) - 2 * pi * frequency * 1e-12
meas ac yth_10m find yth at=1e7
let cin_vth_ff = yth_10m / (2 * pi * 1e7) * 1e15
print cin_vth_ff
.endc

.end
