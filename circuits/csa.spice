.subckt csa IN OUT CFB KG SL CB CG VREF RST_N EN VB_LOAD VB_BOOST VB_SF VB_KN VB_KP VB_STAND VB_SLOW VDD VSS
* CFB, KG and SL are the feedback capacitor, the fast pair and the slow loop seen from OUT, and
* CG is the cascode gate fed by the booster at CB. The channel ties them, benches break them.

* INPUT BRANCH
XM1 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 7 uA near weak inversion, 167 uS for 6.7 fF of gate
XM2 Y CG X VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ cascode
XM4 Y VB_LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98   $ W/L 1.6 for 0.1 V above VDSAT at ss/1.71 V/70 C; L of 2 keeps the fast loop's phase
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5   $ 5.4 fF, with about 5 fF of drawn Y wiring gives the 10 fF that slows the C_F loop at 10 fF detectors

* BOOSTER
XM3 CB X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds X near 0.45 V
XM3P CB VB_BOOST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA
XMCC VSS CB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 17 fF puts the booster pole below the X node

* FOLLOWER
XM5 VDD Y OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ minimum L for a low VGS and a fast OUT pole
XM6 OUT VB_SF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 3 units of VB_SF, 3.6 uA
XCF IN CFB sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5   $ C_F 5.4 fF, 4.3 fF at the low MIM corner; top plate on IN

* FAST LOOP
* Complementary pairs: at rest MNA sinks what MPA sources, and a falling OUT sends all of the
* N tail into IN. No mirror sits in the signal path.
XMNA IN VREF TN VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38   $ TN 70 mV above VDSAT at ss_cold; wider drops the tail pole into the loop
XMNB VDD KG TN VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.5 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMNT TN VB_KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 60 nA discharge current
XMPA IN VREF TP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB VSS KG TP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TP VB_KP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 60 nA

* SLOW LOOP
* Both amplifiers see OUT through this string, so their gates stay off OUT at the fast loop's
* crossover (about 100 MHz). The slow pair's 130 fF sits behind all 330 kOhm, a pole at about
* 4 MHz, above the slow loop and below the fast one. The settling pair sits behind the first
* segment only, because its own loop crosses near 1 MHz.
XRSL1 SL SF1 VSS sky130_fd_pr__res_high_po w=0.35 l=59   $ 55 kOhm a segment, 6 in series
XRSL2 SF1 SF2 VSS sky130_fd_pr__res_high_po w=0.35 l=59
XRSL3 SF2 SF3 VSS sky130_fd_pr__res_high_po w=0.35 l=59
XRSL4 SF3 SF4 VSS sky130_fd_pr__res_high_po w=0.35 l=59
XRSL5 SF4 SF5 VSS sky130_fd_pr__res_high_po w=0.35 l=59
XRSL6 SF5 SF VSS sky130_fd_pr__res_high_po w=0.35 l=59
XMSA DS VREF TS VDD sky130_fd_pr__pfet_01v8 w=25 l=2.4 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ 60 um2 of regular Vt for 1.1 mV; W/L 10 keeps the tail 95 mV above VDSAT at ss_cold
XMSB SO SF TS VDD sky130_fd_pr__pfet_01v8 w=25 l=2.4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSD DS DS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 16 um2 at W/L 1/16, where its gm is that of the pair; 150 fF on DS charges in 2 us
XMSM SO DS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST TS VB_SLOW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 38 nA, slews C_I at 6e4 V/s and charges DS in 2 us
* While RST_N is low both mirror devices are diodes and the whole tail charges DS, so the
* mirror's 150 fF of gate is at its own bias well before the release.
XMSX DS RST SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum switch, 0.1 fC onto DS at the release

* SETTLING AMPLIFIER
* Runs only while RST_N is low, at about ten times the current of the slow amplifier, which
* keeps its own bias throughout but stays off the integrator until the release.
XMRT RB VB_SLOW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 30 units, short to keep VB_SLOW light
XMRS TR RST_N RB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA DR VREF TR VDD sky130_fd_pr__pfet_01v8 w=50 l=1.2 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ 60 um2 of regular Vt, matched as the slow pair, and W/L 42 for tail headroom at ten times its current
XMRB SR SF1 TR VDD sky130_fd_pr__pfet_01v8 w=50 l=1.2 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ gate behind 55 kOhm, off the fast loop's crossover
XMRD DR DR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 32 um2 at W/L 1/8, which keeps its gm below the pair's
XMRM SR DR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRE SR EN SE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRW SE RST SG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRX SG RST_N SG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ half-size dummy takes back the switch's charge

* INTEGRATOR AND SINK
XMER SO RST_N SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow amplifier off C_I while RST_N is low
XMEN SN EN SG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ opens while EN is low, C_I holds
XCI SG VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3   $ C_I 600 fF, sized with the tail for the slew
XMK IN SG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ leakage sink
XMST2 IN VB_STAND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 30 nA standing: the sink gm at zero leakage sets the settling after the release
.ends csa
