.subckt preamp VIN VTH OUT_SIG OUT_TH VB_PRE VB_DAC VDD VSS

* VB_DAC stays in the port list for the channel's wiring but is not used here. The resistor loads
* cannot starve, so they need no standing current of their own.

* TAIL
* 4 uA mirrored from the column, W/L of 40 to keep 50 mV above VDSAT at ss_cold, L of 1 to hold the copy close there
XTAIL SRC VB_PRE VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* INPUT PAIR
* The gate area is held near the old pair's 8.1 um2. Its capacitance loads the CSA output, and the fast
* loop loses about 1 degree of phase margin for every 2 to 3 fF added there.
* Short L for the lowest VSG at ss_cold. Four fingers put the drains on two shared strips.
* Bulks on the common source, since body effect would cost the tail its headroom at ss_cold
XINS DS VIN SRC SRC sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72   $ 8.4 um2, about 2.8 mV sigma
XINT DT VTH SRC SRC sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72

* CASCODES
* They keep the pair's drains off the outputs. With the gates on COMMON, VDS is the cascode's VSG less
* the drop on the load, so the NMOS corner does not enter.
XCS OUT_SIG COMMON DS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt for the pair's headroom, narrow for little drain on the output
XCT OUT_TH COMMON DT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ L of 0.4 and wells on VDD raise VSG, for 90 mV above VDSAT at ff_low_hot

* LOADS
* Poly loads in place of NMOS diodes. Diodes small enough for a sub-ns pole give about 18 mV of input
* offset sigma at this gain, and these resistors about 0.6 mV.
* About 47 kOhm, the most that holds the pole under 1 ns at ss_hot with 12 fF on each output.
* Gain times bandwidth is set by gm over the output capacitance, so a longer resistor buys gain
* only at the cost of the pole.
XRS OUT_SIG COMMON VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRT OUT_TH COMMON VSS sky130_fd_pr__res_high_po w=0.35 l=49
* Sets the output common mode near 0.79 V. It carries the constant total current, so its size costs no speed
XCM COMMON COMMON VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
