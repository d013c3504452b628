# ----------------------------------------------------------------------------
# Makefile  Halm benches, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
CORNER  ?= tt
CONFIG  := signoff/halm.toml
BLOCKS  := $(wildcard benches/blocks/*_tb.sp)

.PHONY: all deps test loop loop-behavioural loop-swap blocks signoff plots clean

all: test

# Debian packages the benches and tests use, installed once
deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || { \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq \
	    --no-install-recommends python3-numpy python3-pytest python3-matplotlib rsync > /dev/null; }

# measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# whole transistor loop at one corner
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

# whole loop on behavioural stand-ins
loop-behavioural:
	scripts/ngrun $(CORNER) benches/loop_behavioural.sp
	grep -E '^[a-z_0-9]+ += ' build/ngrun/loop_behavioural-$(CORNER)-w1/run.log

# behavioural loop with the blocks named in SWAP as transistors
SWAP ?=
loop-swap:
	mkdir -p build/swap
	sed -e '' $(foreach block,$(SWAP),-e 's|spice/behavioural/$(block)\.sp|spice/$(block).sp|') benches/loop_behavioural.sp > build/swap/loop_swap.sp
	scripts/ngrun $(CORNER) build/swap/loop_swap.sp
	grep -E '^(edges_dropped|err_first_ps|err_final_ps|loop_gain|vctrl_end|fout_ghz|duty_pct|late_end|window_end|ref_lost_end) += ' build/ngrun/loop_swap-$(CORNER)-w1/run.log

# every block bench at one corner, outside CI
blocks:
	@for deck in $(BLOCKS); do scripts/ngrun $(CORNER) $$deck || exit 1; done

# every configuration, as CI runs it
signoff:
	signoff run $(CONFIG)

# lock transient of a loop run: RUN is its folder, from make signoff by default
RUN ?= build/signoff/halm/spec/loop/$(CORNER)
plots: deps
	$(PYTHON) doc/plots/lock_transient.py $(RUN)/errors.txt doc/plots/lock_transient.png \
	  "Lock transient, loop bench at $(CORNER), schematic"

clean:
	rm -rf build
