.subckt comparator INP INN OUT VB_COMP VDD VSS

* BIAS
XMR bias VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.32 uA reference, kept small for power
XMB bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W of 2 or more, since narrow nfets skew the ratio at ss_cold
XMT tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 2.5 uA, stays saturated on 0.15 V at ss_cold
XMT2 top VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ 1.25 uA, sets the slew of SECOND

* INPUT PAIR
* The nfet pair fits the 0.73 to 0.82 V input common mode and has the lowest mismatch of the kit.
XM1 mirror INP tail VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78   $ 3.6 um2 for 2.8 mV sigma, W and L near the kit's best mismatch factor
XM2 first INN tail VSS sky130_fd_pr__nfet_01v8 w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78   $ weak inversion, 18 fF of input capacitance

* MIRROR LOAD
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.22 as=0.22 pd=2.08 ps=2.08   $ W/L of 0.25 for a low gm, about 1.4 mV at the input
XM4 first mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.22 as=0.22 pd=2.08 ps=2.08   $ 2.25 um2 only, for a mirror pole of about 5 ns

* SECOND STAGE
* FIRST is compared with MIRROR, so the trip level follows the load at every corner. The wider
* reference device trips the stage about 40 mV below MIRROR, which keeps the rest clamp saturated.
XM5 second first top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small gate on FIRST
XM6 sink mirror top VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ four times XM5
XM7 sink sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, for a fast mirror
XM8 second sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ equal to XM7

* CLAMPS
* Both followers hold FIRST at the trip level of the second stage, so either edge starts close to it.
* They are off at the trip point itself and add no offset or hysteresis. The rest clamp draws its current
* through the mirror, which keeps XM3 near its balanced current, and the other clamp returns its current
* to the tail, so neither adds to the supply.
XMCL mirror second first VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum L for little Miller load, SECOND near 1.3 V at rest
XMCH tail second first mirror sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ lvt, so it still clamps at ss_cold (FIRST near 0.6 V)
* XMCH sits in its own well on MIRROR. A well on FIRST would couple SECOND into FIRST and slow both edges,
* and a well on VDD raises its threshold through body effect.

* DRIVER
XDRV second VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1

.ends
