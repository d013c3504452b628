# ----------------------------------------------------------------------------
# crossings.mk  Block and tuning benches at the crossing corners
# ----------------------------------------------------------------------------
PYTHON ?= /usr/bin/python3

.PHONY: crossings

# every crossing and its CI corner, one ngspice at a time, outside CI
crossings:
	rm -rf build/crossings
	$(PYTHON) benches/crossings/crossings.py --out build/crossings
