PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: gmid whole test check blocks plots clean

# gm/ID tables of the kit's devices at the three corners
gmid:
	$(PYTHON) -m dioptra_lc.gmid --out gmid

# the main job: the whole macro at typical, mid codes
whole:
	signoff sim signoff/dioptra_lc.toml whole --corner tt

# unit tests of the product code
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs: the tests, then every configuration in signoff/
check: test
	@for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# block benches at typical, outside CI
blocks:
	@for deck in benches/blocks/*.sp; do \
		echo "== $$deck"; \
		$(PYTHON) -m dioptra_lc.spice $$deck --corner tt | grep -E '^[a-z_0-9]+ *= ' || exit 1; \
	done

clean:
	rm -rf build

# datasheet plots from the last signoff run
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py
