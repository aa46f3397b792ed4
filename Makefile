# alder-drive: build, benches and tests. The sign-off is the machine's `signoff` command.
#   make          build everything from source (the sequencer's Icarus simulation)
#   make run      the main bench (whole driver, duty-cycled conversion) at typical
#   make test     pytest cases, the sequencer's Icarus bench, `signoff run` whole on each
#                 configuration in signoff/, then signoff/pending
#   make tt       every bench once at typical (while designing)
#   make layout   the drawn core, build/layout/core.gds (mk/layout.mk)
#   make crossings  each block's shortest bench at the crossings of the specification's
#                   ranges (sweeps/crossings.toml), outside CI; recorded in doc/crossings.md
#   make model-records  the model and hd3 benches at the four corners, then doc/model_records.md
#                   (SNR, SNDR, average current; mk/model.mk), outside CI
#   make mismatch   selftest, settle, wake and loops at ss_cold over 20 fixed-seed mismatch
#                   samples (sweeps/mismatch.toml), outside CI; writes doc/mismatch.md

CONFIGS := signoff/alder_drive.toml signoff/headroom.toml
BENCHES := gain settle hd3 wake offset idd ipd selftest main loops startup zerostate

.PHONY: all run test tt signoff pending crossings mismatch
all: rtl

include mk/rtl.mk
include mk/tools.mk
include mk/layout.mk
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

MISMATCH_RUN ?= `signoff run sweeps/mismatch.toml` (ss_cold, 20 samples, every cell as its schematic), $(shell date +%F)
mismatch: rtl layout
	-signoff run sweeps/mismatch.toml --out build/signoff/mismatch
	$(PYTHON) tools/mismatch_table.py build/signoff/mismatch/spec/values.csv \
	  --run '$(MISMATCH_RUN)' --out doc/mismatch.md

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: rtl
	$(MAKE) test-tools
	$(MAKE) seq-test
	$(MAKE) pending
	$(MAKE) signoff
	$(MAKE) pending
