# Measurement tools and the gm/ID tables (included by the top Makefile).
#   make gmid        regenerate doc/gmid/ (tables, plot, README) in ngspice, tt, 27 C
#   make test-tools  pytest cases of the measurement tools (tools/settle.py, fft.py, mismatch_table.py,
#                    seq_cells.py), of flow/run_flow.py's reading of its reports and of
#                    tools/plots.py's reading of the records of the modes' curves

PYTHON ?= python3

.PHONY: gmid test-tools

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid --work build/gmid

test-tools:
	$(PYTHON) -m pytest -q tests/
