# mk/flow.mk: the sequencer through the stock OpenROAD flow scripts (included by the
# top Makefile; also runs alone as `make -f mk/flow.mk TARGET`, from the project's root).
#
#   flow             flow/run_flow.py: rtl/alder_seq.sv through $FLOW_HOME (sky130hd,
#                    flow/config.mk, flow/alder_seq.sdc) into build/flow, then OpenSTA at
#                    the slow and fast corners on the extracted parasitics; prints
#                    violations = N and slack_ns = X (the signoff bench "flow")
#   seq-cells-spice  spice/seq_cells.spice, the routed netlist's kit cells as a SPICE
#                    subcircuit (tools/seq_cells.py), from the last `make flow`

PYTHON ?= python3
SEQ_PG_NETLIST := build/flow/alder_seq_final_pg.v

.PHONY: flow seq-cells-spice

flow:
	$(PYTHON) flow/run_flow.py

seq-cells-spice:
	@test -f $(SEQ_PG_NETLIST) || { echo "no $(SEQ_PG_NETLIST): run make flow first"; exit 1; }
	$(PYTHON) tools/seq_cells.py --netlist $(SEQ_PG_NETLIST) --out spice/seq_cells.spice
