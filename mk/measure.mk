# measurement tests alone
.PHONY: test-measure
test-measure:
	$(PYTHON) -m pytest -q tests/test_measure.py
