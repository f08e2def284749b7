# -----------------------------------------------------------------------------------------------------
# Makefile   Simulation, layout and sign-off of the channel
# -----------------------------------------------------------------------------------------------------
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN    := $(patsubst layout/%.py,%,$(wildcard layout/gs_*.py))
GDS      := $(patsubst %,build/gds/%.gds,$(DRAWN))

.PHONY: sim test unit signoff layout pictures crossings

# whole channel at the typical corner
sim:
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

# what CI runs
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "---- signoff run $$config ----"; \
		signoff run $$config || exit 1; \
	done
