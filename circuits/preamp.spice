.subckt preamp VIN VTH OUT_SIG OUT_TH VB_PRE VB_DAC VDD VSS

* VB_DAC stays in the port list for the channel's wiring but is not used here. The resistor loads
* cannot starve, so they need no standing current of their own.

* TAIL
* 4 uA mirrored from the column, W/L of 40 to keep 50 mV above VDSAT at ss_cold, L of 1 to hold the copy close there
XTAIL SRC VB_PRE VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* INPUT PAIR
* 8.1 um2 each for about 3 mV sigma, short L for a VSG that leaves the tail headroom at 1.71 V
* W of 22 trades drain capacitance on SIG and TH (pole near 1.3 ns) against that headroom
* Bulks on the common source, since body effect would cost another 0.1 V of headroom
XINS OUT_SIG VIN SRC SRC sky130_fd_pr__pfet_01v8 w=22 l=0.37 ad=6.38 as=6.38 pd=44.58 ps=44.58
XINT OUT_TH VTH SRC SRC sky130_fd_pr__pfet_01v8 w=22 l=0.37 ad=6.38 as=6.38 pd=44.58 ps=44.58

* LOADS
* Poly loads in place of NMOS diodes. Diodes small enough for a sub-ns pole give about 18 mV of input
* offset sigma at this gain, and these resistors about 0.6 mV.
* About 59 kOhm for a gain near 2 at tt
XRS OUT_SIG COMMON VSS sky130_fd_pr__res_high_po w=0.35 l=61
XRT OUT_TH COMMON VSS sky130_fd_pr__res_high_po w=0.35 l=61
* Sets the output common mode near 0.8 V. It carries the constant total current, so its size costs no speed
XCM COMMON COMMON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
