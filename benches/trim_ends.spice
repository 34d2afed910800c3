* taypix trim ends: thresholds, end steps and recovery at codes 0 and 15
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

.control
tran 0.05n 60n
meas tran base find v(xch.out) at=19n
meas tran peak min v(xch.out) from=20n to=60n
let gain = (base - peak)/1000
set gainv = "$&gain"

* OPERATING-POINT THRESHOLDS
alterparam tramp0 = 2u
alterparam tramp1 = 34u
alterparam vramp0 = -0.04
alterparam vramp1 = 0.088
foreach code 0 1 14 15
  alterparam code = $code
  reset
  tran 20n 34u
  meas tran vnominal find v(vth) at=1.9u
  meas tran vtrip find v(vth) when v(xch.comp)=0.8 rise=1 from=2.01u
  let thr = (vtrip - vnominal)/$gainv
  set op{$code} = "$&thr"
end
alterparam tramp0 = 1
alterparam tramp1 = 2
alterparam vramp0 = 0
alterparam vramp1 = 0

* RECOVERY AFTER 8000 E
alterparam qinj = 8000
foreach code 0 15
  alterparam code = $code
  reset
  tran 0.05n 150n
  meas tran down when v(xch.comp)=0.8 fall=1 from=20n
  let rec = (down - 20n)*1e9
  set rec{$code} = "$&rec"
end

let op_code0_e = $op0
let op_code15_e = $op15
let step_low_e = $op1 - $op0
let step_high_e = $op15 - $op14
let recovery_code0_ns = $rec0
let recovery_code15_ns = $rec15
print op_code0_e op_code15_e step_low_e step_high_e recovery_code0_ns recovery_code15_ns
.endc
.end
