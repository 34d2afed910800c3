.subckt comparator INP INN OUT VB_COMP VDD VSS

* SOURCES
XMT1 tail VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ column unit, 1 uA
XMT2 tail VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 3 uA tail for 23 uS per side
XMT3 tail VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 second VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 uA, narrow to keep SECOND light

* INPUT PAIR
* The lvt pair is needed for tail headroom at ss_cold with a 0.6 V common mode. Its bulks sit on VDD,
* which lifts the tail by 0.1 V at ff_hot and keeps the pair saturated at a 0.35 V common mode.
XM1 mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.67 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 4 um2 for 9 fF per input, 7.7 mV sigma
XM2 first INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.67 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ W/L of 9 for moderate inversion

* MIRROR LOAD
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 um2 for 1.7 mV at the input
XM4 first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level matches M5's trip point

* CLAMP
* Below threshold this follower feeds FIRST from the tail and holds it at the second stage's trip point,
* so a small overdrive starts from the edge instead of from ground. Its gate is SECOND, so it turns off
* as the stage trips and adds no offset or hysteresis.
XMC tail second first VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small for little Miller load on FIRST
* Regular Vt puts SECOND near 1.2 V at rest at ff_hot, where the inverter then draws under 1 uA.

* SECOND STAGE
XM5 second first VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ 1 fF of gate, trips at the mirror's level

* DRIVER
XDRV second VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1

.ends
