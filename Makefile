CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD := build

MEASURE_LIB := $(filter-out measure/main.cpp,$(wildcard measure/*.cpp))
MEASURE_HDR := $(wildcard measure/*.h)
MEASURE_TESTS := $(wildcard tests/measure/*.cpp) tests/harness/harness.cpp
HARNESS_HDR := tests/harness/harness.h
RTL := $(wildcard rtl/*.sv)
RTL_TESTS := $(wildcard tests/rtl/*_tb.sv)

MODEL_LIB := $(filter-out model/main.cpp model/verilated_logic.cpp,$(wildcard model/*.cpp))
MODEL_HDR := $(wildcard model/*.h)
MODEL_OBJ := $(patsubst model/%.cpp,$(BUILD)/model/%.o,$(MODEL_LIB))
MODEL_TESTS := $(wildcard tests/model/*.cpp) tests/harness/harness.cpp
VERILATOR ?= verilator
VERILATED := $(BUILD)/verilated
VERILATED_LIBS := $(VERILATED)/libVlapel_top.a $(VERILATED)/libverilated.a

.PHONY: all build test test-measure test-rtl test-model signoff clean

all: build

build: $(BUILD)/bin/lapel_measure $(BUILD)/bin/lapel_model

$(BUILD)/bin/lapel_measure: measure/main.cpp $(MEASURE_LIB) $(MEASURE_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure -o $@ measure/main.cpp $(MEASURE_LIB)

$(BUILD)/bin/measure_tests: $(MEASURE_TESTS) $(wildcard tests/measure/*.h) $(HARNESS_HDR) $(MEASURE_LIB) $(MEASURE_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeasure -o $@ $(MEASURE_TESTS) $(MEASURE_LIB)

test: test-measure test-rtl test-model

test-measure: $(BUILD)/bin/measure_tests $(BUILD)/bin/lapel_measure
	$(BUILD)/bin/measure_tests tests/cases

test-rtl: $(RTL) $(RTL_TESTS)
	@mkdir -p $(BUILD)/rtl
	@set -e; for bench in $(RTL_TESTS); do \
	  name=$$(basename $$bench .sv); \
	  iverilog -g2012 -Wall -o $(BUILD)/rtl/$$name.vvp $$bench $(RTL); \
	  vvp -n $(BUILD)/rtl/$$name.vvp; \
	done

# the logic as one single-threaded Verilated model, built with the generated makefile's own flags
# libverilated.a comes from the same run
$(VERILATED)/libVlapel_top.a: $(RTL)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 --Mdir $(VERILATED) --top-module lapel_top --no-timing $(RTL)

$(VERILATED)/libverilated.a: $(VERILATED)/libVlapel_top.a

$(BUILD)/model/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -c -o $@ $<

$(BUILD)/model/verilated_logic.o: model/verilated_logic.cpp $(MODEL_HDR) $(VERILATED)/libVlapel_top.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -I$(VERILATED) -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
	  -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd -DVM_TRACE=0 -DVM_COVERAGE=0 -c -o $@ $<

$(BUILD)/bin/lapel_model: $(MODEL_OBJ) $(BUILD)/model/main.o $(BUILD)/model/verilated_logic.o $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/bin/model_tests: $(MODEL_TESTS) $(wildcard tests/model/*.h) $(HARNESS_HDR) $(MODEL_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $(MODEL_TESTS) $(MODEL_OBJ)

test-model: $(BUILD)/bin/model_tests $(BUILD)/bin/lapel_model
	$(BUILD)/bin/model_tests tests/cases

# logic bench, the scenarios closed around the loop model
$(BUILD)/bin/lapel_logic_bench: benches/logic/logic_bench.cpp $(MODEL_HDR) $(MODEL_OBJ) $(BUILD)/model/verilated_logic.o \
  $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ benches/logic/logic_bench.cpp $(MODEL_OBJ) $(BUILD)/model/verilated_logic.o \
	  $(VERILATED_LIBS) -pthread

build: $(BUILD)/bin/lapel_logic_bench

.PHONY: logic
logic: $(BUILD)/bin/lapel_logic_bench
	rm -rf $(BUILD)/logic
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic bash benches/logic/run.sh > $(BUILD)/logic/figures.txt \
	  || { cat $(BUILD)/logic/figures.txt; exit 1; }
	cat $(BUILD)/logic/figures.txt

# timing core of the duty-cycle restorer, drawn by its script with the kit's own PCells
PYTHON_EXE ?= python3
$(BUILD)/layout/dcc_core.gds: layout/dcc_core.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/dcc_core.py $@

build: $(BUILD)/layout/dcc_core.gds

.PHONY: layout
layout: $(BUILD)/layout/dcc_core.gds

# the logic through the stock OpenROAD flow, its work in build/flow
.PHONY: flow
flow:
	rm -rf $(BUILD)/flow
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(BUILD)/flow bash flow/run.sh > $(BUILD)/flow/figures.txt \
	  || { cat $(BUILD)/flow/figures.txt; exit 1; }
	cat $(BUILD)/flow/figures.txt

signoff: build
	signoff run signoff/lapel.toml

DUTY_CORNER ?= tt
DUTY_JOBS ?= 2
DUTY_SWEEP_DIR := $(BUILD)/duty-sweep/$(DUTY_CORNER)

# The sweep takes longer than signoff allows the bench, so signoff only writes the corner's
# header, netlist and .spiceinit, and the cases run beside it in the same environment. That
# signoff run prints no figures and so always fails, which is why only the files are checked.
.PHONY: duty-sweep
duty-sweep: build
	rm -rf $(DUTY_SWEEP_DIR)
	mkdir -p $(DUTY_SWEEP_DIR)
	DUTY_EXPORT=$(abspath $(DUTY_SWEEP_DIR))/corner signoff sim signoff/lapel.toml duty --corner $(DUTY_CORNER) \
	  --out $(DUTY_SWEEP_DIR)/signoff > $(DUTY_SWEEP_DIR)/signoff.log 2>&1 \
	  || test -r $(DUTY_SWEEP_DIR)/corner/header.spice \
	  || { echo "signoff wrote no corner files, see $(DUTY_SWEEP_DIR)/signoff.log"; exit 1; }
	SIGNOFF_DIR=$(DUTY_SWEEP_DIR)/runs SIGNOFF_HEADER=$(DUTY_SWEEP_DIR)/corner/header.spice \
	  SIGNOFF_NETLIST=$(DUTY_SWEEP_DIR)/corner/cells.spice SPICE_USERINIT_DIR=$(abspath $(DUTY_SWEEP_DIR))/corner \
	  DUTY_SWEEP=1 DUTY_JOBS=$(DUTY_JOBS) bash benches/duty/run.sh > $(DUTY_SWEEP_DIR)/figures.txt
	cat $(DUTY_SWEEP_DIR)/figures.txt

RETUNE_CORNER ?= tt
RETUNE_CODES ?= 0:8 2:5,8,11
RETUNE_DIR := $(BUILD)/retune/$(RETUNE_CORNER)

# duty codes across a retune on the restorer's transistors, from the logic bench's timeline; not in
# CI, about 80 minutes of CPU at tt, so signoff only writes the corner's files, as for duty-sweep
.PHONY: retune
retune: build logic
	rm -rf $(RETUNE_DIR)
	mkdir -p $(RETUNE_DIR)
	DUTY_EXPORT=$(abspath $(RETUNE_DIR))/corner signoff sim signoff/lapel.toml duty --corner $(RETUNE_CORNER) \
	  --out $(RETUNE_DIR)/signoff > $(RETUNE_DIR)/signoff.log 2>&1 \
	  || test -r $(RETUNE_DIR)/corner/header.spice \
	  || { echo "signoff wrote no corner files, see $(RETUNE_DIR)/signoff.log"; exit 1; }
	SIGNOFF_DIR=$(RETUNE_DIR)/run SIGNOFF_HEADER=$(RETUNE_DIR)/corner/header.spice \
	  SIGNOFF_NETLIST=$(RETUNE_DIR)/corner/cells.spice SPICE_USERINIT_DIR=$(abspath $(RETUNE_DIR))/corner \
	  RETUNE_CODES="$(RETUNE_CODES)" bash benches/retune/run.sh $(BUILD)/logic/retune_timeline.txt > $(RETUNE_DIR)/figures.txt
	cat $(RETUNE_DIR)/figures.txt

# block decks and bench duty at the crossings of the sign-off ranges, summary in
# build/crossings/results.txt; CROSSINGS_BENCHES="div duty" runs those benches only
CROSSINGS_JOBS ?= 2
CROSSINGS_BENCHES ?=

.PHONY: crossings
crossings: build
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) CROSSINGS_BENCHES="$(CROSSINGS_BENCHES)" bash benches/crossings.sh

# plots of the model fed by the model bench's tt parameter file, and bench vco's tuning curves from its run
# folders (spec/vco/CORNER) at the three corners, gnuplot installed when missing
.PHONY: plots
plots: $(BUILD)/bin/lapel_model
	@test -n "$(PARAMS_TT)" && test -n "$(VCO_TT)" && test -n "$(VCO_SLOW)" && test -n "$(VCO_FAST)" \
	  || { echo "usage: make plots PARAMS_TT=... VCO_TT=... VCO_SLOW=... VCO_FAST=..."; exit 1; }
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox \
	  || { apt-get update && apt-get install -y gnuplot-nox; }
	LAPEL_MODEL=$(abspath $(BUILD)/bin/lapel_model) bash doc/plots/plot.sh "$(PARAMS_TT)" "$(VCO_TT)" "$(VCO_SLOW)" "$(VCO_FAST)"

# picture of the timing core's layout in the kit's layer colours
.PHONY: layout-plot
layout-plot: $(BUILD)/layout/dcc_core.gds
	$(PYTHON_EXE) doc/plots/layout.py $(BUILD)/layout/dcc_core.gds doc/plots/layout.png

clean:
	rm -rf $(BUILD)
