BUILD ?= ../../build/logic-bench
MODEL_BUILD ?= $(BUILD)/model
CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -pedantic

.PHONY: all model clean

all: $(BUILD)/logic_bench

# The model's own Makefile builds the Verilated logic and merges it into one library.
model:
	$(MAKE) -C ../../model BUILD=$(abspath $(MODEL_BUILD)) $(abspath $(MODEL_BUILD))/librinft_model.a

$(BUILD)/logic_bench: logic_bench.cpp ../../model/rinft_model.h model | $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -I../../model -o $@ logic_bench.cpp $(MODEL_BUILD)/librinft_model.a -pthread

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
