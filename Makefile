# -----------------------------------------------------------------------------------------------------
# Makefile   Simulation, layout and sign-off of the channel and array
# -----------------------------------------------------------------------------------------------------
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN    := $(patsubst layout/%.py,%,$(wildcard layout/gs_*.py))
GDS      := $(patsubst %,build/gds/%.gds,$(DRAWN))

.PHONY: sim test unit signoff layout pictures crossings sweeps electrode array_corners

# whole channel at the typical corner, on the extracted core
sim: layout
	signoff sim signoff/gs_channel.toml channel --corner tt

# drawn blocks
layout: $(GDS)

build/gds/%.gds: layout/%.py cells/%.spice
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# layout pictures for the datasheet
pictures: $(patsubst %,doc/%_layout.png,$(DRAWN))

doc/%_layout.png: build/gds/%.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# block benches at the crossing corners, outside CI
crossings:
	signoff run signoff/crossings/crossings.toml -j 2 --out build/signoff/crossings

# records and curves of the datasheet, outside CI; the model's parameters come from the last sign-off run
MODEL_PARAMS ?= build/signoff/gs_channel/spec/model/tt/model_params.json

sweeps: layout
	$(PYTHON) scripts/sweeps.py
	$(PYTHON) scripts/model_sweep.py $(MODEL_PARAMS) transfer doc/records/transfer_model.csv
	$(PYTHON) scripts/model_sweep.py $(MODEL_PARAMS) clock doc/records/clock_model.csv
	$(PYTHON) scripts/curve_records.py --params $(MODEL_PARAMS) first_periods model_temp_supply
	$(PYTHON) scripts/plot_curves.py

# high-range current against the electrode's double layer, tt then ss_cold, outside CI
electrode: layout
	$(PYTHON) scripts/electrode_record.py
	$(PYTHON) scripts/plot_curves.py electrode

# eight-channel array at ss_cold and ff_hot, both at once, outside CI
array_corners: layout
	$(PYTHON) scripts/array_record.py

# what CI runs
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, the channel with a job for every core, and each drawn block and the
# array transient with a job for every four, so two cores carry six jobs. Each log is printed whole once
# all have ended.
CORES      := $(shell nproc)
BLOCK_JOBS := $(shell echo $$(( $(CORES) / 4 > 0 ? $(CORES) / 4 : 1 )))

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); jobs=$(BLOCK_JOBS); \
		if [ $$name = gs_channel ]; then jobs=$(CORES); fi; \
		signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "---- signoff run $$config ----"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status
