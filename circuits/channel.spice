.subckt channel IN HIT MON CLK RST_N EN T0 T1 T2 T3 INJ BUF_EN VCAL_HI VCAL_LO VTH VREF
+ VB_LOAD VB_BOOST VB_SF VB_KN VB_KP VB_STAND VB_SLOW VB_PRE VB_DAC VB_COMP VB_BUF VDD VSS

* BLOCKS
* The CSA's loop-break ports all meet at OUT, and the booster drives the cascode gate.
XINJ IN INJ EN VCAL_HI VCAL_LO VDD VSS injection
XCSA IN OUT OUT OUT OUT CB CB VREF RST_N EN VB_LOAD VB_BOOST VB_SF VB_KN VB_KP VB_STAND VB_SLOW VDD VSS csa
XPRE OUT VTH SIG TH VB_PRE VB_DAC VDD VSS preamp
XDAC T0 T1 T2 T3 SIG TH VB_DAC VDD VSS trim_dac
XCMP SIG TH COMP VB_COMP VDD VSS comparator
XHIT COMP CLK RST_N EN HIT VDD VSS hit_logic
XBUF OUT BUF_EN MON VB_BUF VDD VSS test_buffer

* WIRE LOADS
CWIN IN VSS 2f        $ bump to input gate
CWOUT OUT VSS 3f      $ CSA output pin to preamp and buffer; the loops' wiring is in the drawn CSA
CWSIG SIG VSS 2f
CWTH TH VSS 2f
CWCMP COMP VSS 3f
CWCLK CLK VSS 5f      $ clock spine tap
.ends channel
