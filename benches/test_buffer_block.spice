test buffer block bench

.param vin_base = 0.6
.param small = 30m
.param large = 300m
.param tau_rise = 2.5n
.param tau_fall = 12n
.param t_peak = {ln(tau_fall / tau_rise) * tau_fall * tau_rise / (tau_fall - tau_rise)}
.param pulse_peak = {exp(-t_peak / tau_fall) - exp(-t_peak / tau_rise)}
.param t_small = 100n
.param t_large = 300n
.param en_start = 1
.param en_end = 1
.param r_line = 1e12
.param line_level = 0.9

* SUPPLIES
VVDD vdd 0 {vdd}
VVDDC vddc 0 {vdd}

* COLUMN STAND-IN
IBUF vb_buf 0 4u
XREF vb_buf vb_buf vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ENABLE
VEN en_src 0 pwl(0 {vdd * en_start} 50n {vdd * en_start} 50.2n {vdd * en_end})
REN en_src buf_en 1k

* CSA OUTPUT STAND-IN
* 1000 e and 8000 e pulses that peak 5 ns after they start and decay with 12 ns
VIN in_base 0 dc {vin_base} ac 1
BPULSE in_src in_base v = -{small / pulse_peak} * (exp(-max(time - t_small, 0) / tau_fall) - exp(-max(time - t_small, 0) / tau_rise))
+ - {large / pulse_peak} * (exp(-max(time - t_large, 0) / tau_fall) - exp(-max(time - t_large, 0) / tau_rise))
RIN in_src in 20k

* DEVICE UNDER TEST
xdut in buf_en mon vb_buf vdd 0 test_buffer
CMON mon 0 5p

* OTHER PIXELS ON THE LINE
VLINE line 0 {line_level}
RLINE line mon {r_line}

.control
save in in_src mon vvdd#branch vline#branch vin#branch

* HEADROOM OVER THE INPUT RANGE
save @m.xdut.xs1cs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xs1cs.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs2cs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2cs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs3cs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xs3cs.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xs3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vin 0.15 0.65 10m
let margin_s1cs = abs(@m.xdut.xs1cs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xs1cs.msky130_fd_pr__pfet_01v8[vdsat])
let margin_s2cs = abs(@m.xdut.xs2cs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2cs.msky130_fd_pr__nfet_01v8[vdsat])
let margin_s3cs = abs(@m.xdut.xs3cs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xs3cs.msky130_fd_pr__pfet_01v8[vdsat])
let margin_s1 = abs(@m.xdut.xs1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_s2 = abs(@m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_s3 = abs(@m.xdut.xs3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xs3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let last = length(margin_s1) - 1
let at_top = vector(6)
let at_floor = vector(6)
let k = 0
foreach device s1cs s2cs s3cs s1 s2 s3
  let margin = margin_$device
  let at_top[k] = margin[last]
  let at_floor[k] = margin[0]
  let k = k + 1
end
let headroom_mv = vecmin(at_top) * 1e3
let headroom_floor_mv = vecmin(at_floor) * 1e3
let slope = deriv(v(mon))
let gain_floor = slope[0]
print headroom_mv headroom_floor_mv gain_floor

* LEVELS AND GAIN
op
let mon_base_v = v(mon)
let shift_mv = (v(mon) - v(in)) * 1e3
print mon_base_v shift_mv
ac dec 20 1e5 1e9
let h = mag(v(mon) / v(in))
meas ac gain find h at=1e5
let h_corner = gain / sqrt(2)
meas ac f3db when h=$&h_corner
let f3db_mhz = f3db / 1e6
let yin = imag((v(in_src) - v(in)) / 20e3 / v(in))
meas ac yin_on find yin at=1e7
let cin_on_ff = yin_on / (2 * pi * 1e7) * 1e15
print gain f3db_mhz cin_on_ff

* PULSES AT MON
tran 50p 450n
meas tran idd_on avg vvdd#branch from=60n to=95n
meas tran in_rest avg v(in) from=60n to=95n
meas tran mon_rest avg v(mon) from=60n to=95n
meas tran in_low_small min v(in) from=100n to=200n
meas tran mon_low_small min v(mon) from=100n to=200n
meas tran in_low_large min v(in) from=300n to=450n
meas tran mon_low_large min v(mon) from=300n to=450n
let idd_on_ua = -idd_on * 1e6
let mon_1000e_mv = (mon_rest - mon_low_small) * 1e3
let ratio_1000e = (mon_rest - mon_low_small) / (in_rest - in_low_small)
let ratio_8000e = (mon_rest - mon_low_large) / (in_rest - in_low_large)
print idd_on_ua mon_1000e_mv ratio_1000e ratio_8000e

* BUFFER OFF
* The line is held at mid-range through 1 kOhm, as another pixel would drive it.
alterparam en_start = 0
alterparam en_end = 0
alterparam r_line = 1k
reset
op
let idd_off_na = -i(vvdd) * 1e9
let mon_leak_na = abs(i(vline)) * 1e9
print idd_off_na mon_leak_na
ac lin 1 1e7 1e7
let cin_off_ff = imag((v(in_src) - v(in)) / 20e3 / v(in)) / (2 * pi * 1e7) * 1e15
print cin_off_ff

* ENABLE EDGES
* Charge taken from the 20 kOhm source. IN is pushed up at turn-on and pulled down at turn-off.
* Only the column reference pulls the local bias gate down from VDD, which sets the turn-on time.
alterparam en_end = 1
alterparam r_line = 1e12
reset
tran 100p 3u
meas tran kick_on integ i(vin) from=45n to=100n
meas tran mon_final avg v(mon) from=2.9u to=3u
let error = abs(v(mon) - mon_final)
meas tran settled when error=3m cross=last
let kick_on_fc = abs(kick_on) * 1e15
let turn_on_ns = (settled - 50n) * 1e9
print kick_on_fc turn_on_ns
alterparam en_start = 1
alterparam en_end = 0
reset
tran 50p 150n
meas tran kick_off integ i(vin) from=45n to=100n
let kick_off_fc = abs(kick_off) * 1e15
print kick_off_fc
.endc

.end
