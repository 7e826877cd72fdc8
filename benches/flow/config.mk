# The logic hardened by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd).
# benches/flow.py runs it with SAHCLK_ROOT set to the project's root and WORK_HOME in build/.
export DESIGN_NAME     = sahclk_logic
export DESIGN_NICKNAME = sahclk_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SAHCLK_ROOT)/rtl/*.sv))
export SDC_FILE      = $(SAHCLK_ROOT)/rtl/sahclk_logic.sdc

# Every corner repaired and reported. The supply is 1.71 to 1.89 V, so the 1.60 V ss and 1.95 V
# ff views bound it. At 1.60 V the ss cells are slower at -40 C than at 100 C (0.93 ns more on the
# worst path), so the slow library is timed at both ends of the temperature range.
export CORNERS        = slow cold fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small block: a loose floorplan routes at once and leaves room for hold buffers.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Hold repaired to 50 ps beyond zero at the fast corner, so that the 5 % derate and the
# difference between the flow's last timing and a fresh one stay covered.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
