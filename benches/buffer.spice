* taypix buffer: MON against the CSA output with the test buffer on, 1000 and 8000 e
.include rig.spice

.param bufen=1
.param tclk=25n tedge0=10n
.param tq1=515n tq2=915n vcal0=0.3

* STIMULUS
* The buffer's own bias takes a few hundred nanoseconds to come up after BUF_EN rises,
* so both charges come well after the operating point.
VCLK clk 0 0
VRST rst_n_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tq1-0.1n} {vcal0} {tq1+0.1n} {vcal0+1000*qe/cinj}
+ {tq2-0.1n} {vcal0+1000*qe/cinj} {tq2+0.1n} {vcal0+9000*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.save v(mon) v(xch.out)
.meas tran out1 find v(xch.out) at={tq1-1n}
.meas tran mon1 find v(mon) at={tq1-1n}
.meas tran outpeak1 min v(xch.out) from={tq1} to={tq1+40n}
.meas tran monpeak1 min v(mon) from={tq1} to={tq1+40n}
.meas tran out2 find v(xch.out) at={tq2-1n}
.meas tran mon2 find v(mon) at={tq2-1n}
.meas tran outpeak2 min v(xch.out) from={tq2} to={tq2+60n}
.meas tran monpeak2 min v(mon) from={tq2} to={tq2+60n}
.meas tran mon_base_v param='mon1'
.meas tran mon_shift_mv param='(mon1 - out1)*1e3'
.meas tran gain_1000e param='(mon1 - monpeak1)/(out1 - outpeak1)'
.meas tran gain_8000e param='(mon2 - monpeak2)/(out2 - outpeak2)'

.tran 0.1n {tq2+80n}
.end
