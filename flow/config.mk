# alder_seq through the stock OpenROAD flow scripts, platform sky130hd (read by
# $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run_flow.py runs it, output under build/flow).
# The plan, section 3 ("Logic"): at most 60 cells of sky130_fd_sc_hd, 100 ns period,
# slow ss_100C_1v60 and fast ff_n40C_1v95 with a 5% derate (the derate is in the SDC).
FLOW_SRC := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))
ALDER_ROOT := $(realpath $(FLOW_SRC)..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alder_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(ALDER_ROOT)/rtl/alder_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SRC)alder_seq.sdc

# The flow repairs every corner it is given: slow for setup, fast for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns over the SDC's 5% derate (early 0.95): two hold buffers, on
# the reset synchroniser's output. The flow's finish report then gave a hold slack of
# 0.161 ns, the final OpenSTA run 0.162 ns (python3 flow/run_flow.py, 2026-12-22).
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# 55 cells by make seq-cells (49 after the flow's own synthesis: 15 flops, 34 gates), with
# port and hold buffers, clock tree and taps 793 um2: 53% of a 39 x 38 um core (the flow's
# 6_report, 2026-12-22), in a 50 x 50 um die with room for the 10 pins and one met4/met5
# strap of the stock grid (27 um pitch).
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.35

# One or two threads: the machine is shared.
export NUM_CORES ?= 1
