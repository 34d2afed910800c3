export DESIGN_NAME = hit_logic
export PLATFORM = sky130hd

# SOURCES
# scripts/flow.sh sets TAYPIX_ROOT to the repository, since the flow runs from its own folder.
export VERILOG_FILES = $(TAYPIX_ROOT)/rtl/hit_logic.sv
export SDC_FILE = $(TAYPIX_ROOT)/flow/hit_logic/constraint.sdc

# CORNERS
# Both Liberty corners lie outside the channel's 1.71 to 1.89 V and -20 to 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# abc in area mode maps the HIT mux to NAND gates. Speed mode picks a mux2_4, which is
# slower at this light load and missed the 1.5 ns bound from the latches by 40 ps.
export ABC_AREA = 1

# FLOORPLAN
# Four flops and a few gates. The die is wide enough for one met4 and one met5 strap.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# REPORTS
export POST_FINAL_REPORT_TCL = $(TAYPIX_ROOT)/flow/hit_logic/corner_slack.tcl
