# mk/layout.mk: the drawn gain-stage core (included by the top Makefile; also runs
# alone as `make -f mk/layout.mk TARGET`, from the project's root).
#
#   layout      build/layout/core.gds from layout/core.py (gdstk), always redrawn:
#               it takes a second, and a changed script must never meet an old GDS
#   layout-png  doc/core_layout.png from that GDS (KLayout's Python module, found as
#               $PYTHON_EXE where it is set)
#
# signoff/core.toml judges the drawn core (DRC, LVS, extraction, its own row) and is
# one more configuration for `make signoff`.

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS := build/layout/core.gds
CONFIGS += signoff/core.toml

.PHONY: layout layout-png

layout:
	$(PYTHON) layout/core.py $(CORE_GDS)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py $(CORE_GDS) doc/core_layout.png
