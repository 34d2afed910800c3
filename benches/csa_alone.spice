* taypix CSA alone: charge gain at the output for 1000 e on a 50 fF detector
.include column.spice
.include ../circuits/preamp.spice
.include ../circuits/test_buffer.spice

.param vref=0.6 vth=0.57 vstart=1 tramp=100n
* The column's DAC line is not used here; any reference will do.
.param iref_dac=87.6n
.param qe=1.602177e-19 charge=1000 wcinj=1.25
.param cinj={sw_cap_mim_ca*(wcinj+sw_cap_mim_dw*1e6)*(wcinj+sw_cap_mim_dw*1e6)}
.param dv={charge*qe/cinj} tq=2.5u

* SUPPLIES AND COLUMN
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
XCOL vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vb_pre vb_dac vb_comp vb_buf vddc 0 column
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k
CVREF vref 0 1p

* CSA
* Break ports tied as the channel ties them.
XCSA in out out out out cb cb vref rst_n en vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vdd 0 csa
CDET in 0 50f
CWIN in 0 2f

* OUTPUT LOAD
XPRE out vth sig th vb_pre vb_dac vdd 0 preamp
XBUF out buf_en mon vb_buf vdd 0 test_buffer
CWOUT out 0 5f
CWSIG sig 0 2f
CWTH th 0 2f
CMON mon 0 5p
VVTH vth_src 0 {vth}
RVTH vth_src vth 10k
CVTH vth 0 1p

* CONTROLS
VRST rst_n_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VBUFEN buf_en 0 0

* CHARGE
* It arrives long after the release, once the slow loop has settled on the drawn CSA.
XCINJ in plate sky130_fd_pr__cap_mim_m3_1 w={wcinj} l={wcinj}
VSTEP step 0 pwl(0 0.3 {tq} 0.3 {tq+0.2n} {0.3+dv})
RSTEP step plate 50

.save v(out) v(in) @c.xcinj.c1[i]

.tran 0.05n {tq+60n}

.meas tran base find v(out) at={tq-1n}
.meas tran base_1us find v(out) at={100n+1u}
.meas tran base_2us find v(out) at={100n+2u}
.meas tran low min v(out) from={tq} to={tq+40n}
.meas tran charge_c integ @c.xcinj.c1[i] from={tq-2n} to={tq+40n}
.meas tran gain_uv_per_e param='(base - low)/abs(charge_c/qe)*1e6'
.meas tran charge_e param='abs(charge_c/qe)'
.end
