BUILD ?= ../build/meas
CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -pedantic

LIBRARY = wave period cycles select decision spur loop agree command
OBJECTS = $(LIBRARY:%=$(BUILD)/%.o)
HEADERS = meas.hpp wave.hpp

.PHONY: all test clean

all: $(BUILD)/rinft_meas

$(BUILD)/rinft_meas: $(OBJECTS) $(BUILD)/main.o
	$(CXX) -o $@ $^

$(BUILD)/meas_tests: $(OBJECTS) $(BUILD)/tests.o
	$(CXX) -o $@ $^

$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -c -o $@ $<

$(BUILD)/tests.o: tests/tests.cpp $(HEADERS) | $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -I. -c -o $@ $<

$(BUILD):
	mkdir -p $@

test: $(BUILD)/meas_tests $(BUILD)/rinft_meas
	$(BUILD)/meas_tests $(BUILD)

clean:
	rm -rf $(BUILD)
