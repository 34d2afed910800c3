* taypix power: supply and clock power over 20 crossings without charge, buffer off
.include rig.spice

.param tclk=25n tedge0=10n
.param tfrom={tedge0+8*tclk} tto={tedge0+28*tclk}

* STIMULUS
VCLK clk_src 0 pulse(0 {vdd} {tedge0-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 0.3
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

* A clock driver draws from its supply the charge that it delivers on the rising edge,
* and none of what returns on the falling edge.
.meas tran isupply avg i(vdd) from={tfrom} to={tto}
.meas tran qclock integ par('max(-i(vclk),0)') from={tfrom} to={tto}
.meas tran supply_uw param='-isupply*vdd*1e6'
.meas tran clock_uw param='qclock*vdd/(tto-tfrom)*1e6'
.meas tran total_uw param='supply_uw + clock_uw'

.tran 0.05n {tto}
.end
