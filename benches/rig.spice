.include setup.spice

* CHANNEL
XCH in hit mon clk rst_n en t0 t1 t2 t3 inj buf_en vcal_hi vcal_lo vth vref
+ vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vb_pre vb_dac vb_comp vb_buf vdd 0 channel
