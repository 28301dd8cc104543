# The decoder (rtl/adamod_dec.sv) in the stock OpenROAD-flow-scripts flow, platform
# sky130hd.  flow/run.sh passes this file as DESIGN_CONFIG with ADAMOD_ROOT set to the
# project's root; every output goes to the run folder (WORK_HOME), none to the flow's own.
export DESIGN_NAME = adamod_dec
export DESIGN_NICKNAME = adamod_dec
export PLATFORM = sky130hd

export VERILOG_FILES = $(ADAMOD_ROOT)/rtl/adamod_dec.sv
export VERILOG_INCLUDE_DIRS = $(ADAMOD_ROOT)/rtl
export SDC_FILE = $(ADAMOD_ROOT)/flow/constraint.sdc
# The RTL is SystemVerilog: read by slang (built into this Yosys).
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, each with its own Liberty from the kit.  Both lie outside the
# specification's supply (1.71-1.89 V) and temperature (0-70 C) ranges, on the far side:
# ss at 1.60 V and -40 C (at this supply the cold corner is the slower one: an inverter's
# and a flop's smallest-load delays are 15-25% longer than at 100 C) and ff at 1.95 V and
# -40 C (its flop clock-to-Q is the shortest of the ff views, which sets the hold paths).
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small fixed floorplan: about 90 cells, 30 pins; the met4/met5 straps of the platform's
# grid (27 um pitch) need a core of a few pitches.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# Repair a little past zero, so that the routed parasitics keep the slack positive.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
