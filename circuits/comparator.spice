.subckt comparator INP INN OUT VB_COMP VDD VSS

* BIAS
XMR bias VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.32 uA reference, kept small for power
XMB bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W of 2 or more, since narrow nfets skew the ratio at ss_cold
XMT tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 2.5 uA, stays saturated on 0.15 V at ss_cold
XMT2 top VB_COMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ 1.25 uA, sets the slew of SECOND

* INPUT PAIR
* The nfet pair fits the 0.73 to 0.82 V input common mode and has the lowest mismatch of the kit.
XM1 mirror INP tail VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.52 as=0.52 pd=4.18 ps=4.18   $ 1.8 um2 for 4 mV sigma, about 2 mV at the CSA output
XM2 first INN tail VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.52 as=0.52 pd=4.18 ps=4.18   $ weak inversion, 10 fF of input capacitance for a faster preamp pole

* NEUTRALIZATION
* Each dummy puts the same gate-drain overlap from the other input onto FIRST or MIRROR, so the swing
* of those nodes reaches SIG and TH in common mode and SIG - TH does not step when COMP switches.
* Source and drain are tied together, so they carry no current.
XNP first INP first VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
XNN mirror INN mirror VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38

* MIRROR LOAD
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ W/L of 1 leaves MIRROR at 0.43 V at ss_cold, so XM2 stays saturated
XM4 first mirror VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 9 um2 holds the mirror's share near 1.4 mV at the input

* SECOND STAGE
* FIRST is compared with MIRROR, so the trip level follows the load at every corner. The wider
* reference device trips the stage below MIRROR, which keeps the rest clamp saturated. Where this stage's
* offset put the trip level above MIRROR, the rest clamp conducted backwards and pinned FIRST to MIRROR,
* so COMP never fired. XM6 is eight times XM5 for that reason, since a wider device's threshold here
* is some 65 to 115 mV higher and takes much of the skew back. Four or eight separate units of XM5's
* size chattered on a slow ramp.
XM5 second first top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small gate on FIRST
XM6 sink mirror top VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.3 ps=7.3   $ eight times XM5
XM7 sink sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, for a fast mirror
XM8 second sink VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ equal to XM7

* CLAMPS
* Both followers hold FIRST at the trip level of the second stage, so either edge starts close to it.
* They are off at the trip point itself and add no offset or hysteresis. The rest clamp draws its current
* through the mirror, which keeps XM3 near its balanced current, and the other clamp returns its current
* to the tail, so neither adds to the supply.
XMCL mirror second first VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum L for little Miller load, SECOND near 1.3 V at rest
XMCH tail second first mirror sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ lvt, so it still clamps at ss_cold (FIRST near 0.5 V)
* XMCH sits in its own well on MIRROR. A well on FIRST would couple SECOND into FIRST and slow both edges,
* and a well on VDD raises its threshold through body effect.

* DRIVER
XDRV second VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1

.ends
