PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: gmid layout extract whole test check blocks plots crossings clean model model-curves code-step-macro pushing-sweep

# gm/ID tables of the kit's devices at the three corners
gmid:
	$(PYTHON) -m dioptra_lc.gmid --out gmid

# the drawn core, and its extraction with parallel fingers folded for the simulations
layout:
	$(PYTHON) -m layout.vco_core build/gds/vco_core.gds

extract: layout
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) -m dioptra_lc.fold --spine build/extracted/vco_core.spice build/extracted/vco_core_folded.spice

# the main job: the whole macro at typical, mid codes, on the extracted core
whole: extract
	signoff sim signoff/dioptra_lc.toml whole --corner tt

# the whole macro through a bank code step from B = 31 to 16 at slow_cold, against a fresh start at
# B = 16, outside CI: about three hours of one ngspice thread
code-step-macro: extract
	$(PYTHON) -m dioptra_lc.code_step_macro run --out build/code_step_macro
	$(PYTHON) -m dioptra_lc.code_step_macro read --out build/code_step_macro

# pushing by IREF and the least nmos channel voltage against the tail code at slow_cold, outside CI:
# 16 runs of 80 ns of the extracted macro, about 6 minutes on two cores; LABEL names the rows
pushing-sweep: extract
	$(PYTHON) -m dioptra_lc.pushing_sweep --corner slow_cold --label $(LABEL) --jobs 2

# the Verilog-A model, compiled for ngspice (load it with 'osdi build/model/dioptra_lc.osdi' in .spiceinit)
model:
	mkdir -p build/model
	openvaf model/dioptra_lc.va -o build/model/dioptra_lc.osdi

# tuning curves of all 32 codes from the model, with the parameters of the last signoff run, outside CI
model-curves:
	$(PYTHON) -m dioptra_lc.model_curves --runs build/signoff/dioptra_lc/spec/model --out doc/model_curves.csv

# unit tests of the product code
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs: the tests, the layout, then every configuration in signoff/
check: test extract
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

# each block's shortest bench at the crossings, outside CI
crossings:
	$(PYTHON) -m dioptra_lc.crossings --out doc/crossings.rst --jobs $(JOBS)

clean:
	rm -rf build

# datasheet plots and characteristics from the last signoff run, and the drawn core
plots: layout
	PYTHONPATH=. $(PYTHON) doc/plots.py
	PYTHONPATH=. $(PYTHON) doc/characteristics.py $(shell date +%F) > doc/characteristics.rst
	$(PYTHON) doc/layout_png.py build/gds/vco_core.gds doc/vco_core.png
