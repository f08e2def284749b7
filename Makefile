# -----------------------------------------------------------------------------------------------------
# Makefile   Simulation and sign-off of the channel
# -----------------------------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff

# whole channel at the typical corner
sim:
	signoff sim signoff/gs_channel.toml channel --corner tt

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "---- signoff run $$config ----"; \
		signoff run $$config || exit 1; \
	done
