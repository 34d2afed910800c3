* taypix noise: ENC from .noise at the discriminator input over the transient charge gain there
.include rig.spice

.param qinj=500 vcal0=0.3 tinj=20n

* STIMULUS
* The gain is read at 500 e, well below threshold, so the comparator does not switch
* and its kickback stays out of the reading.
VCLK clk 0 0
VRST rst_n_src 0 {vdd}
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 dc {vcal0} ac 1 pwl(0 {vcal0} {tinj-0.1n} {vcal0} {tinj+0.1n} {vcal0+qinj*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.control
tran 0.05n 60n
let input = v(xch.sig) - v(xch.th)
meas tran base find input at=19n
meas tran peak max input from=20n to=60n
meas tran base_out find v(xch.out) at=19n
meas tran peak_out min v(xch.out) from=20n to=60n
let gain = (peak - base)/500
let gain_out = (base_out - peak_out)/500
set gainv = "$&gain"
set gainoutv = "$&gain_out"

* DISCRIMINATOR INPUT
* The CSA and the preamp are the only filters before the comparator, so the band runs
* from well below the slow loop's corner to well above the preamp's pole.
noise v(xch.sig, xch.th) vcalh dec 20 1k 10g 1
setplot noise1
set filetype=ascii
write noise.raw
setplot noise2
let vnoise_uv = onoise_total*1e6
let gain_uv_per_e = $gainv*1e6
let enc_e = onoise_total/$gainv
print gain_uv_per_e vnoise_uv enc_e

* CSA OUTPUT
noise v(xch.out) vcalh dec 20 1k 10g 1
let vnoise_out_uv = onoise_total*1e6
let gain_out_uv_per_e = $gainoutv*1e6
let enc_out_e = onoise_total/$gainoutv
print gain_out_uv_per_e vnoise_out_uv enc_out_e
.endc
.end
