.subckt trim_dac T0 T1 T2 T3 OUT_SIG OUT_TH VB_DAC VDD VSS

* INVERTERS
XIN0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* UNIT SOURCES
* 4.2 um2 in strong inversion, about 3% sigma on a 76 nA unit
XU0A D0 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

XU1A D1 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1B D1 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

XU2A D2 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2B D2 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2C D2 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2D D2 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

XU3A D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3B D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3C D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3D D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3E D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3F D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3G D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3H D3 VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FIXED REFERENCE
XUFA DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFB DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFC DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFD DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFE DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFF DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFG DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUFH DF VB_DAC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STEERING
* The switches sit in saturation with their gates at VSS, so they act as cascodes. A unit keeps about
* the same drain voltage whether it feeds OUT_TH or VSS, and its drain capacitance stays off the outputs.
* L of 0.5 keeps the threshold above the output level, which holds them out of triode.
XS0 OUT_TH T0B D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD0 VSS T0 D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 OUT_TH T1B D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1 VSS T1 D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 OUT_TH T2B D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 VSS T2 D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 OUT_TH T3B D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 VSS T3 D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF OUT_SIG VSS DF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
