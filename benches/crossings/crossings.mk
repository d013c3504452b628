# ----------------------------------------------------------------------------
# crossings.mk  Block and tuning benches at the crossing corners
# ----------------------------------------------------------------------------
PYTHON ?= /usr/bin/python3

.PHONY: crossings

# every crossing and its CI corner, one ngspice at a time, outside CI
crossings:
	rm -rf build/crossings
	$(PYTHON) benches/crossings/crossings.py --out build/crossings

.PHONY: crossing-loops

# the transistor loop at the two crossings of transistors and temperature
crossing-loops:
	rm -rf build/crossing-loops
	$(PYTHON) benches/crossings/crossings.py --loops --corners ss_cold ff_hot --out build/crossing-loops
