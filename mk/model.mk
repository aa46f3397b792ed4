# mk/model.mk: the model's records (included by the top Makefile; also runs alone as
# `make -f mk/model.mk TARGET`, from the project's root).
#
#   model-records  the model bench and the hd3 bench at the four corners, one sim at a time
#                  (each model run holds two ngspice), then doc/model_records.md from
#                  tools/model_records.py: SNR and SNDR over the input range, the average
#                  current against the conversion rate. Outside CI (about 6 minutes).
#   model-tt       the model bench once at typical (while designing)
# The model's pytest cases (tests/test_model.py) run with the others (make test-tools).

PYTHON ?= python3
MODEL_CORNERS := tt ss_hot ff_cold ss_cold
MODEL_RUNS := build/records
MODEL_RUN ?= `signoff sim signoff/alder_drive.toml model|hd3 --corner C` at tt, ss_hot, ff_cold, ss_cold, $(shell date +%F)

.PHONY: model-records model-tt

model-records: rtl layout
	@for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/alder_drive.toml model --corner $$c --out $(MODEL_RUNS)/model_$$c || exit 1; \
	  signoff sim signoff/alder_drive.toml hd3 --corner $$c --out $(MODEL_RUNS)/hd3_$$c || exit 1; \
	done
	$(PYTHON) tools/model_records.py --runs $(MODEL_RUNS) --run '$(MODEL_RUN)' --out doc/model_records.md

model-tt: rtl layout
	signoff sim signoff/alder_drive.toml model --corner tt
