.subckt injection IN INJ EN VCAL_HI VCAL_LO VDD VSS

* STROBE AND ENABLE INVERTERS
XMI1 INJ_N INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 INJ_N INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XME1 EN_N EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XME2 EN_N EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOTTOM-PLATE SWITCHES
* Transmission gates, because VCAL spans 0.2 to 1.2 V.
XSH1 PLATE INJ VCAL_HI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSH2 PLATE INJ_N VCAL_HI VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSL1 PLATE INJ_N VCAL_LO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL2 PLATE INJ VCAL_LO VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCINJ IN PLATE sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25   $ C_inj 3.9 fF, top plate on IN

* INPUT GROUND
XMG IN EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, it loads IN
.ends injection
