* taypix leakage: operating-point threshold at 0 and 20 nA of leakage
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
foreach leak 0 20n
  alterparam ileak = $leak
  reset
  tran 0.05n 60n
  meas tran base find v(xch.out) at=19n
  meas tran peak min v(xch.out) from=20n to=60n
  let gain = (base - peak)/1000
  set gainv = "$&gain"
  alterparam tramp0 = 2u
  alterparam tramp1 = 34u
  alterparam vramp0 = -0.04
  alterparam vramp1 = 0.088
  reset
  tran 20n 34u
  meas tran vnominal find v(vth) at=1.9u
  meas tran vtrip find v(vth) when v(xch.comp)=0.8 rise=1 from=2.01u
  let thr = (vtrip - vnominal)/$gainv
  alterparam tramp0 = 1
  alterparam tramp1 = 2
  alterparam vramp0 = 0
  alterparam vramp1 = 0
  if $leak eq 0
    set thr0 = "$&thr"
    set gain0 = "$gainv"
  else
    set thr20 = "$&thr"
    set gain20 = "$gainv"
  end
end
let thr0_e = $thr0
let thr20_e = $thr20
let gain0_uv_per_e = $gain0*1e6
let gain20_uv_per_e = $gain20*1e6
let shift_e = abs(thr20_e - thr0_e)
print thr0_e thr20_e gain0_uv_per_e gain20_uv_per_e shift_e
.endc
.end
