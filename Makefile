PYTHON ?= python3

.PHONY: gmid test signoff whole clean

gmid:
	$(PYTHON) -m dioptra_lc.gmid --out gmid

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
