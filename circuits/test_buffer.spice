.subckt test_buffer IN BUF_EN MON VB_BUF VDD VSS

* ENABLE
XINVN ENB BUF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, pA of leakage while off
XINVP ENB BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, pA of leakage while off

* INPUT SWITCH
XSIN IN BUF_EN GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 0.3 fF on IN while off
XSGATE GATE BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds the first follower off

* BIAS
* VB_BUF sits 1.0 to 1.2 V below VDD, where a PMOS pass gate would hardly conduct, so the pass device is an NMOS.
XPASS VB_BUF BUF_EN BIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, pA of leakage from BIAS while off
XPBIAS BIAS BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, turns every copy off
XREFP SINK BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one unit, 4 uA
XREFN SINK SINK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ W/L of 8 for a low Vdsat in the second stage sink
XNSINK SINK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* FIRST STAGE
* While off, both the source and the gate of XS1 sit at VDD. A source held at VSS would accumulate
* the gate, and about 11 fC would reach IN at turn-on.
XS1CS SHIFT BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ one unit, 4 uA
XS1 DRAIN GATE SHIFT SHIFT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.7 fF on IN, L trades SHIFT headroom at ss_cold for DOWN headroom at ff_hot
XS1SW DRAIN BUF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the lvt follower alone leaks 8 nA at ff_hot while off
XPSHIFT SHIFT BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* SECOND STAGE
XS2 VDD SHIFT DOWN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ wide lvt, keeps DOWN near IN so its sink stays saturated down to 0.15 V
XS2CS DOWN SINK VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ two REFN units, 8 uA
XPDOWN DOWN BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, holds the output follower off

* OUTPUT STAGE
* MON is released by cutting off both output devices, so no switch sits in series with the line.
XS3CS MON BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ 20 units, 80 uA, sets the recovery slew on 5 pF
XS3 VSS DOWN MON MON sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ weak inversion, 1.4 mS for 45 MHz into 5 pF, well on MON for a gain near 1

.ends
