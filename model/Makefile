BUILD ?= ../build/model
CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -pedantic
VERILATOR ?= verilator
RTL ?= $(wildcard ../rtl/*.sv)
VERILATOR_CONFIG = rinft_ctrl.vlt
CASES ?= ../tests/cases/model

VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED := $(BUILD)/verilated
INCLUDES = -I. -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

LIBRARY = params ring loop noise scenarios rinft_ctrl rinft_model
OBJECTS = $(LIBRARY:%=$(BUILD)/%.o)
HEADERS = params.hpp ring.hpp control.hpp loop.hpp noise.hpp scenarios.hpp rinft_model.h

.PHONY: all test clean

all: $(BUILD)/librinft_model.a $(BUILD)/rinft_model $(BUILD)/model_tests

# VERILATED LOGIC
# -O2 comes after Verilator's own optimisation flags, so it is the one used.
# The configuration file opens the variables that the walk deposits into.
$(VERILATED)/Vrinft_ctrl__ALL.a: $(RTL) $(VERILATOR_CONFIG) | $(BUILD)
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -j 1 --no-timing -Wno-fatal --top-module rinft_ctrl -Mdir $(VERILATED) \
		-CFLAGS -O2 $(VERILATOR_CONFIG) $(RTL)

$(BUILD)/rinft_ctrl.o: rinft_ctrl.cpp control.hpp $(VERILATED)/Vrinft_ctrl__ALL.a
	$(CXX) -std=c++17 $(CXXFLAGS) $(INCLUDES) -c -o $@ $<

# LIBRARY
# The Verilated archives are merged in, so a C caller links this one library
# (with -lstdc++ -lm -pthread).
$(BUILD)/librinft_model.a: $(OBJECTS) $(VERILATED)/Vrinft_ctrl__ALL.a
	rm -f $@
	{ echo "CREATE $@"; echo "ADDLIB $(VERILATED)/Vrinft_ctrl__ALL.a"; echo "ADDLIB $(VERILATED)/libverilated.a"; \
	  for object in $(OBJECTS); do echo "ADDMOD $$object"; done; echo SAVE; echo END; } | ar -M

$(BUILD)/rinft_model: $(BUILD)/main.o $(BUILD)/librinft_model.a
	$(CXX) -o $@ $^ -pthread

$(BUILD)/model_tests: $(BUILD)/tests.o $(BUILD)/librinft_model.a
	$(CXX) -o $@ $^ -pthread

$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -I. -c -o $@ $<

$(BUILD)/tests.o: tests/tests.cpp $(HEADERS) | $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -I. -c -o $@ $<

$(BUILD):
	mkdir -p $@

test: $(BUILD)/model_tests $(BUILD)/rinft_model
	$(BUILD)/model_tests $(CASES) $(BUILD)

clean:
	rm -rf $(BUILD)
