# ----------------------------------------------------------------------------
# model.mk  Loop model, logic bench and unit tests
# ----------------------------------------------------------------------------
MODEL_BUILD     := build/model
MODEL_RTL       ?= $(sort $(wildcard rtl/*.sv))
MODEL_VERILATOR ?= verilator
MODEL_CXX       ?= g++
MODEL_CXXFLAGS  ?= -std=c++17 -O2 -Wall -Wextra
MODEL_VLT       := $(MODEL_BUILD)/verilated
MODEL_STAMP     := $(MODEL_VLT)/built
MODEL_INCLUDES   = -Imodel -isystem $(MODEL_VLT) -isystem $(MODEL_ROOT)/include -isystem $(MODEL_ROOT)/include/vltstd
MODEL_ROOT       = $(shell $(MODEL_VERILATOR) --getenv VERILATOR_ROOT)

MODEL_CORE      := $(MODEL_BUILD)/obj/params.o $(MODEL_BUILD)/obj/condition.o $(MODEL_BUILD)/obj/loop.o \
                   $(MODEL_BUILD)/obj/codes.o $(MODEL_BUILD)/obj/output.o
MODEL_CLOSED    := $(MODEL_BUILD)/obj/system.o $(MODEL_BUILD)/obj/analysis.o $(MODEL_BUILD)/obj/loss.o \
                   $(MODEL_BUILD)/obj/drift.o
MODEL_LIBS      := $(MODEL_VLT)/libVhalm_logic.a $(MODEL_VLT)/libverilated.a

DRIFT_RUN       ?= build/signoff/halm.sim.model/spec/model/tt

.PHONY: model model-test drift-plot

model: $(MODEL_BUILD)/halm_model $(MODEL_BUILD)/halm_logic_bench

model-test: $(MODEL_BUILD)/model_test $(MODEL_BUILD)/drift_test
	$(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/drift_test

# worst drift run of a model bench run, from the trace in DRIFT_RUN
drift-plot: deps
	$(PYTHON) doc/plots/drift_run.py $(DRIFT_RUN)/drift_trace.txt doc/plots/drift_run.png \
	  "Worst drift run, model bench at $(notdir $(DRIFT_RUN)), model on schematic curves"

# ----------------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------------
$(MODEL_STAMP): $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "model: no rtl/*.sv to verilate" >&2; exit 1; }
	@rm -rf $(MODEL_VLT) && mkdir -p $(MODEL_VLT)
	@$(MODEL_VERILATOR) --cc $(MODEL_RTL) --top-module halm_logic --Mdir $(MODEL_VLT) \
	  --build -j 2 -CFLAGS -O2 > $(MODEL_VLT)/verilate.log 2>&1 || \
	  { tail -20 $(MODEL_VLT)/verilate.log >&2; echo "model: verilator failed" >&2; exit 1; }
	@touch $@

# ----------------------------------------------------------------------------
# objects and programs
# ----------------------------------------------------------------------------
$(MODEL_CORE) $(MODEL_BUILD)/obj/model_test.o: $(MODEL_BUILD)/obj/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

$(MODEL_BUILD)/obj/system.o $(MODEL_BUILD)/obj/analysis.o $(MODEL_BUILD)/obj/loss.o $(MODEL_BUILD)/obj/drift.o \
$(MODEL_BUILD)/obj/halm_model.o $(MODEL_BUILD)/obj/logic_bench.o $(MODEL_BUILD)/obj/drift_test.o: \
  $(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_STAMP)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -MMD -MP -c $< -o $@

$(MODEL_BUILD)/halm_model: $(MODEL_BUILD)/obj/halm_model.o $(MODEL_CLOSED) $(MODEL_CORE) $(MODEL_STAMP)
	$(MODEL_CXX) -o $@ $(filter %.o,$^) $(MODEL_LIBS) -pthread

$(MODEL_BUILD)/halm_logic_bench: $(MODEL_BUILD)/obj/logic_bench.o $(MODEL_CLOSED) $(MODEL_CORE) $(MODEL_STAMP)
	$(MODEL_CXX) -o $@ $(filter %.o,$^) $(MODEL_LIBS) -pthread

$(MODEL_BUILD)/model_test: $(MODEL_BUILD)/obj/model_test.o $(MODEL_CORE)
	$(MODEL_CXX) -o $@ $^

$(MODEL_BUILD)/drift_test: $(MODEL_BUILD)/obj/drift_test.o $(MODEL_CLOSED) $(MODEL_CORE) $(MODEL_STAMP)
	$(MODEL_CXX) -o $@ $(filter %.o,$^) $(MODEL_LIBS) -pthread

-include $(wildcard $(MODEL_BUILD)/obj/*.d)
