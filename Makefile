PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= regulation
CORNER ?= tt
AT ?=

export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all setup signoff unit test sim clean

all: signoff

# ENVIRONMENT
setup: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --disable-pip-version-check --no-cache-dir -q -r requirements.txt
	touch $@

# SIGN-OFF
# Every configuration runs even when one fails, and the verdicts decide the exit status.
signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  name=$$(basename $$config .toml); \
	  if [ -f build/signoff/$$name/spec/table.md ]; then cat build/signoff/$$name/spec/table.md; fi; \
	done; exit $$status

# TESTS
unit: setup
	$(PYTHON) -m pytest -q

test: unit signoff

# ONE BENCH AT ONE CORNER
sim: setup
	signoff sim signoff/kisal.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

clean:
	rm -rf build
