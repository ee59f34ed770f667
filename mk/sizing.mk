.PHONY: sizing

sizing:
	python3 hamcap/sizing.py
