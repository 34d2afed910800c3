* Generated from rtl/hit_logic.sv by `python3 scripts/hit_logic_spice.py`; do not edit.

.subckt hit_logic COMP CLK RST_N EN HIT VDD VSS
x1 RST_N EN VSS VSS VDD VDD enabled sky130_fd_sc_hd__and2_0
x2 phase RST_N EN VSS VSS VDD VDD clear1_n sky130_fd_sc_hd__and3_1
x3 phase RST_N EN VSS VSS VDD VDD clear0_n sky130_fd_sc_hd__and3b_1
x4 phase VSS VSS VDD VDD net8 sky130_fd_sc_hd__clkinv_1
x5 VSS VSS VDD VDD net15 open5 sky130_fd_sc_hd__conb_1
x6 CLK sampled enabled VSS VSS VDD VDD HIT sky130_fd_sc_hd__dfrtp_1
x7 COMP net15 clear0_n VSS VSS VDD VDD latch0 sky130_fd_sc_hd__dfrtp_1
x8 COMP net15 clear1_n VSS VSS VDD VDD latch1 sky130_fd_sc_hd__dfrtp_1
x9 CLK net8 RST_N VSS VSS VDD VDD phase sky130_fd_sc_hd__dfrtp_1
x10 latch0 latch1 phase VSS VSS VDD VDD sampled sky130_fd_sc_hd__mux2_1
.ends hit_logic
