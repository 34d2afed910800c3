.include blocks.spice
.include column.spice
.include thresholds.spice

.param cdet=50f ileak=20n code=8 vref=0.6 pvt=0
.param vstart=1 tramp=100n bufen=0
.param tramp0=1 tramp1=2 vramp0=0 vramp1=0
.param qe=1.602177e-19
.param wcinj=1.25
.param cinj={sw_cap_mim_ca*(wcinj+sw_cap_mim_dw*1e6)*(wcinj+sw_cap_mim_dw*1e6)}

* SUPPLIES
* The column, the detector and the loads have their own source, so VDD carries the channel alone.
VDD vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
VDDC vddc 0 pwl(0 {vstart*vdd} {tramp} {vdd})

* COLUMN
XCOL vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vb_pre vb_dac vb_comp vb_buf vddc 0 column
VVREF vref_src 0 pwl(0 {vstart*vref} {tramp} {vref})
RVREF vref_src vref 10k
CVREF vref 0 1p
* A threshold ramp first dips VTH by 40 mV for 0.3 us, so COMP starts it low. At an end code
* of the trim DAC some samples have a second operating point with COMP high at rest.
VVTH vth_src 0 dc {vth} pwl(0 {vstart*vth} {tramp} {vth} {tramp0-0.7u} {vth} {tramp0-0.7u+1n} {vth-0.04}
+ {tramp0-0.4u} {vth-0.04} {tramp0-0.4u+1n} {vth} {tramp0} {vth} {tramp0+1n} {vth+vramp0} {tramp1} {vth+vramp1})
RVTH vth_src vth 10k
CVTH vth 0 1p

* DETECTOR
* The leakage's shot noise is 2qI exactly: the resistor's current noise, scaled with
* temperature so that 4kT/R stays 2qI, is copied into IN.
CDET in 0 {cdet}
ILEAK vddc in {ileak}
RSHOT shot 0 {2*0.025865/max(ileak,1e-18)} tc1={1/300.15}
VSHOT shot 0 0
FSHOT 0 in VSHOT 1

* STATIC INPUTS
VT0 t0_src 0 {vdd*(floor(code)-2*floor(code/2))}
VT1 t1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 t3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k
VBUFEN buf_en_src 0 {bufen*vdd}
RBUFEN buf_en_src buf_en 1k

* LOADS
CMON mon 0 5p
XHITLOAD hit 0 0 vddc vddc hit_load sky130_fd_sc_hd__inv_1
