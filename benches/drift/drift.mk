# ----------------------------------------------------------------------------
# drift.mk  Transistor loop through a supply ramp in lock, outside CI
# ----------------------------------------------------------------------------
DRIFT_MODE ?= all
DRIFT_RAMP := build/drift-ramp$(if $(filter model,$(DRIFT_MODE)),-model)

.PHONY: drift-ramp

# The run goes through signoff in a copy of the tree, whose loop entry runs
# benches/drift/drift_ramp.py with a time-out of 600 minutes, so that it gets
# the cells and the tt header of a sign-off run and empties no other run folder.
# DRIFT_MODE=model runs the model on the same ramp alone.
drift-ramp:
	@case "$(DRIFT_MODE)" in all|model) ;; *) echo "drift-ramp: DRIFT_MODE must be all or model"; exit 1;; esac
	rm -rf $(DRIFT_RAMP) && mkdir -p $(DRIFT_RAMP)
	rsync -a --exclude build --exclude .git ./ $(DRIFT_RAMP)/tree/
	sed -i '/^name *= *"loop"/,/^minutes/ { s|^command *=.*|command = "/usr/bin/python3 benches/drift/drift_ramp.py $(DRIFT_MODE)"|; s/^minutes *=.*/minutes = 600/ }' \
	  $(DRIFT_RAMP)/tree/signoff/halm.toml
	@grep -A6 '^name *= *"loop"' $(DRIFT_RAMP)/tree/signoff/halm.toml | grep -q 'drift_ramp.py' || \
	  { echo "drift-ramp: no loop entry to point at the ramp in signoff/halm.toml"; exit 1; }
	date -u > $(DRIFT_RAMP)/started
	cd $(DRIFT_RAMP)/tree && signoff sim signoff/halm.toml loop --corner tt > ../signoff.log 2>&1 || true
	date -u > $(DRIFT_RAMP)/ended
	cp $(DRIFT_RAMP)/tree/build/signoff/halm.sim.loop/spec/loop/tt/command.log $(DRIFT_RAMP)/drift_ramp.log
	@grep -q '^cpu_s = ' $(DRIFT_RAMP)/drift_ramp.log || { tail -3 $(DRIFT_RAMP)/drift_ramp.log; \
	  echo "drift-ramp: no figures, see $(DRIFT_RAMP)/drift_ramp.log"; exit 1; }
	@grep -E '^(code:|fine step|model fine step|fine code|[a-z_]+ = )' $(DRIFT_RAMP)/drift_ramp.log
