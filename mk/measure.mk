# pump figures from the whole-circuit bench
PYTHON ?= python3
MEASURE_PERIOD ?= 200e-9
MEASURE_WINDOW ?= 1e-6

# Keep OpenBLAS to one thread, it otherwise spins up one per core on import.
export OPENBLAS_NUM_THREADS = 1

.PHONY: test-measure
test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py

build/%.figures: build/%.dat
	$(PYTHON) -m hamcap.measure --period $(MEASURE_PERIOD) --window $(MEASURE_WINDOW) $< > $@.tmp
	mv $@.tmp $@
