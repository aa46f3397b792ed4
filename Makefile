# alder-drive: build, benches and tests. The sign-off is the machine's `signoff` command.
#   make          build what the benches need: the sequencer's RTL and the drawn core
#   make run      the main bench (whole driver, duty-cycled conversion) at typical
#   make test     pytest cases, the sequencer's Icarus bench, `signoff run` whole on each
#                 configuration in signoff/, then signoff/pending
#   make tt       every bench once at typical (while designing)
#   make layout   the drawn core, build/layout/core.gds (mk/layout.mk)
#   make flow     the sequencer through the stock OpenROAD flow, build/flow (mk/flow.mk);
#                 make seq-cells-spice then writes spice/seq_cells.spice from its netlist
#   make crossings  each block's shortest bench at the crossings of the specification's
#                   ranges (sweeps/crossings.toml), outside CI; recorded in doc/crossings.md
#   make plots      the datasheet's curves (doc/*.png) from the last `make signoff`'s records,
#                   by tools/plots.py; PLOTS_RUN names that run (command and date)
#   make results    the results table of README.md and doc/datasheet.md (tools/results_table.py)
#                   from the last `make signoff`; RESULTS_RUN names that run
#   make area       doc/area.md, the analog blocks' area estimate (tools/area.py) from the
#                   schematics and the drawn core's area in the last `make signoff`
#   make model-records  the model and hd3 benches at the four corners, then doc/model_records.md
#                   (SNR, SNDR, average current; mk/model.mk), outside CI
#   make mismatch   selftest, settle, wake and loops at ss_cold, the gain-1 self-test at tt
#                   and ss_cold, and the CM reference's trim search at tt, over 20 fixed-seed
#                   mismatch samples (sweeps/mismatch.toml),
#                   outside CI, on MISMATCH_JOBS cores (3); writes doc/mismatch.md

CONFIGS := signoff/alder_drive.toml signoff/headroom.toml
BENCHES := gain settle hd3 wake offset idd ipd selftest selftest_g1 main loops startup zerostate \
           loops_g1 gain_g1 settle_g1 hd3_g1 range_change \
           wake_cmref ipd_cmref trim

.PHONY: all run test tt signoff pending crossings mismatch plots area results
all: rtl layout

include mk/rtl.mk
include mk/tools.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

run: rtl layout
	signoff sim signoff/alder_drive.toml main --corner tt

tt: rtl layout
	@for b in $(BENCHES); do signoff sim signoff/alder_drive.toml $$b --corner tt || exit 1; done

signoff: rtl layout
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

# Outside CI (tens of minutes): their verdicts are recorded, misses too, not gated.
crossings: rtl layout
	-signoff run sweeps/crossings.toml --out build/signoff/crossings
	@echo "== table: build/signoff/crossings/spec/table.md (record it in doc/crossings.md)"

MISMATCH_JOBS ?= 3
MISMATCH_RUN ?= `signoff run sweeps/mismatch.toml -j $(MISMATCH_JOBS)` (ss_cold; the gain-1 self-test and the trim search at tt; 20 samples, every cell as its schematic), $(shell date +%F)
mismatch: rtl layout
	-signoff run sweeps/mismatch.toml -j $(MISMATCH_JOBS) --out build/signoff/mismatch
	$(PYTHON) tools/mismatch_table.py build/signoff/mismatch/spec/values.csv \
	  --run '$(MISMATCH_RUN)' --out doc/mismatch.md

PLOTS_RUN ?= make signoff, $(shell date +%F)
plots:
	$(PYTHON) tools/plots.py --spec-dir build/signoff/alder_drive/spec --run '$(PLOTS_RUN)' --out-dir doc

# the results table of README.md and doc/datasheet.md from the last make signoff
RESULTS_RUN ?= `make signoff` (signoff run on each configuration in signoff/), $(shell date +%F)
results:
	$(PYTHON) tools/results_table.py --build build/signoff --run '$(RESULTS_RUN)' README.md doc/datasheet.md

# the analog blocks' area estimate, calibrated on the drawn core (after make signoff)
AREA_RUN ?= `signoff run signoff/core.toml` in make signoff, $(shell date +%F)
area:
	$(PYTHON) tools/area.py --report build/signoff/core/report.json --run '$(AREA_RUN)' > doc/area.md

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: rtl
	$(MAKE) test-tools
	$(MAKE) seq-test
	$(MAKE) pending
	$(MAKE) signoff
	$(MAKE) pending
