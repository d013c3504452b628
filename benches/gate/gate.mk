# ----------------------------------------------------------------------------
# gate.mk  Reference-loss case set at one corner, whole or in parts
# ----------------------------------------------------------------------------
CORNER     ?= tt
CASES      ?= all
PART       ?=
MAX_STEP   ?=
GATE_SWEEP := build/gate-sweep/$(CORNER)$(if $(PART),-$(PART))
GATE_SET   := $(if $(filter all,$(CASES)),all,listed)

.PHONY: gate-sweep

# The run goes through signoff in a copy of the tree, so that it gets the cells
# and corner header of a sign-off run and empties no other run folder. The
# whole set takes far longer than the CI time-out of the gate entry, so the
# copy's entry is given 600 minutes. CASES may list cases of the whole set,
# comma-separated, and PART then names the run folder, so that several parts of
# one corner run side by side, each in its own copy.
gate-sweep:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "gate-sweep: CORNER must be tt, ss or ff"; exit 1;; esac
	@case "$(PART)" in *[!a-z0-9_-]*) echo "gate-sweep: PART may hold only a-z, 0-9, _ and -"; exit 1;; esac
	@case "$(CASES)" in ci) echo "gate-sweep: the ci set is the one signoff runs; use CASES=all or a list"; exit 1;; esac
	@test "$(CASES)" = all -o -n "$(PART)" || { echo "gate-sweep: a list of cases needs a PART"; exit 1; }
	rm -rf $(GATE_SWEEP) && mkdir -p $(GATE_SWEEP)
	rsync -a --exclude build --exclude .git ./ $(GATE_SWEEP)/tree/
	sed -i '/^name *= *"gate"/,/^minutes/ s/^minutes *=.*/minutes = 600/' $(GATE_SWEEP)/tree/signoff/halm.toml
	@grep -A6 '^name *= *"gate"' $(GATE_SWEEP)/tree/signoff/halm.toml | grep -q '^minutes = 600' || \
	  { echo "gate-sweep: no gate entry with a time-out in signoff/halm.toml"; exit 1; }
	date -u > $(GATE_SWEEP)/started
	cd $(GATE_SWEEP)/tree && GATE_CASES='$(CASES)' $(if $(MAX_STEP),GATE_MAX_STEP='$(MAX_STEP)') \
	  signoff sim signoff/halm.toml gate --corner $(CORNER) > ../signoff.log 2>&1 || true
	date -u > $(GATE_SWEEP)/ended
	cp $(GATE_SWEEP)/tree/build/signoff/halm.sim.gate/spec/gate/$(CORNER)/command.log $(GATE_SWEEP)/gate.log
	@grep -q '^case set $(GATE_SET) ' $(GATE_SWEEP)/gate.log || \
	  { echo "gate-sweep: the bench did not run the $(GATE_SET) set"; exit 1; }
	@grep -q '^cpu_s = ' $(GATE_SWEEP)/gate.log || { tail -3 $(GATE_SWEEP)/gate.log; echo "gate-sweep: no figures, see $(GATE_SWEEP)/gate.log"; exit 1; }
	@grep -E '^(case |[a-z_]+ = )' $(GATE_SWEEP)/gate.log
