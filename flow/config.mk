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
# Hold repaired to 0.2 ns over the SDC's 5% derate (early 0.95), after both reset
# synchroniser flops and the TEST synchroniser's first. The one extraction (OpenRCX, one RC
# model) is read at both corners: the fast corner's lower wire RC is not in it, which the
# margin is kept for. With 0.1 ns the routed hold slack was 0.087 ns; with 0.2 ns the final
# OpenSTA run gave 0.201 ns with three dlygate4sd3_1 hold buffers (2026-12-22) and 0.198 ns
# with the delay cells below kept out (clkdlybuf4s25 in their place; python3
# flow/run_flow.py, 2026-12-23).
export HOLD_SLACK_MARGIN = 0.2
# Not for hold repair: the kit's delay cells whose hvt PMOS is 0.42/0.5 (dlygate4sd3_1,
# clkdlybuf4s50_1/_2). At ss, 125 C the kit's model of that device leaks 0.64 uA at VGS = 0
# (pA at ff): three dlygate4sd3_1 hold buffers drew 1.9 uA of the driver's 2.0 uA in
# power-down at ss_hot (the model bench, 2026-12-22).
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 \
    sky130_fd_sc_hd__clkdlybuf4s50_2
export SETUP_SLACK_MARGIN = 0

# 55 cells by make seq-cells (49 after the flow's own synthesis: 15 flops, 34 gates), with
# port and hold buffers, clock tree and taps 807 um2: 54% of a 39 x 38 um core (the flow's
# 6_report, 2026-12-22), in a 50 x 50 um die with room for the 10 pins and one met4/met5
# strap of the stock grid (27 um pitch). Placement density: the platform's 0.60 (0.35 was
# below the cells' own 0.52, which the placer then took with warning GPL-0302).
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# One or two threads: the machine is shared.
export NUM_CORES ?= 1
