# mk/rtl.mk: the sequencer's build and bench (included by the top Makefile;
# also runs alone as `make -f mk/rtl.mk TARGET`, from the project's root).
#
#   rtl       build/rtl/alder_seq.vvp, the compiled Icarus simulation that
#             spice/seq.spice loads through XSPICE d_cosim (simulation="ivlng")
#   seq-test  the self-checking Icarus bench tests/seq_tb.sv through
#             benches/seq.sh, the same script as signoff's bench "seq" (it
#             builds into build/rtl here); prints "failures = N" and
#             "unknown_outputs = N" and exits non-zero when either is not 0,
#             or when anything fails to build or run
#   seq-cells the cell count of the sequencer after synthesis to
#             sky130_fd_sc_hd (yosys), against the plan's 60 cells

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PDK_ROOT ?= /opt/pdk

RTL_DIR   := build/rtl
SEQ_SRC   := rtl/alder_seq.sv
SEQ_VVP   := $(RTL_DIR)/alder_seq.vvp
SEQ_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_MAX_CELLS := 60

.PHONY: rtl seq-test seq-cells

rtl: $(SEQ_VVP)

# d_cosim takes the first top-level module's ports in order: -s names it.
$(SEQ_VVP): $(SEQ_SRC) | $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s alder_seq -o $@ $(SEQ_SRC)

$(RTL_DIR):
	@mkdir -p $@

# --gate: a figure other than 0 exits non-zero as well (under signoff the
# rows judge the figures instead).
seq-test:
	@SIGNOFF_DIR=$(RTL_DIR) IVERILOG=$(IVERILOG) VVP=$(VVP) bash benches/seq.sh --gate

seq-cells: | $(RTL_DIR)
	@TMPDIR=/tmp $(YOSYS) -q -l $(RTL_DIR)/seq_synth.log -p "read_slang $(SEQ_SRC); \
	  synth -top alder_seq; dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB) -dont_use *lpflow*; opt_clean; \
	  tee -o $(RTL_DIR)/seq_stat.txt stat"
	@cells=$$(awk '/ cells$$/ {print $$1; exit}' $(RTL_DIR)/seq_stat.txt); \
	echo "seq_cells = $$cells"; \
	test -n "$$cells" && test "$$cells" -le $(SEQ_MAX_CELLS)
