# Hamcap build and test entry points

PYTHON ?= python3
export OPENBLAS_NUM_THREADS = 1

.PHONY: all test test-python test-logic pump signoff clean

all: seq

include mk/*.mk

# pytest, then the sequencer benches on the RTL and on the gate netlist
test: test-python test-logic

# pytest exits 5 when it collects nothing, which is a failure here too
test-python:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	  if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; exit $$status

test-logic: seq
	$(MAKE) --no-print-directory sequencer-bench sequencer-reset \
	  sequencer-bench-gates sequencer-reset-gates SEQUENCER_PLUSARGS=+strict

# the whole pump at the typical corner, nominal supplies
pump: seq
	signoff sim signoff/hamcap.toml pump --corner tt --samples 0 --at vdd=1.0

signoff: seq
	signoff run signoff/hamcap.toml

clean:
	rm -rf build
