# ----------------------------------------------------------------------------
# flow.mk  Logic through the stock flow, and its layout plot
# ----------------------------------------------------------------------------
FLOW_HOME    ?= /opt/orfs/flow
FLOW_PYTHON  ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FLOW_RESULTS := build/flow/results/asap7/halm_logic/base

.PHONY: flow flow-plot

# whole flow, from an empty build/flow
flow:
	flow/run_flow

# routed layout of the last run, or of a new one
flow-plot:
	@test -f $(FLOW_RESULTS)/6_final.gds || flow/run_flow
	$(FLOW_PYTHON) flow/plot_layout.py $(FLOW_RESULTS)/6_final.gds \
	  $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/routed_logic.png
