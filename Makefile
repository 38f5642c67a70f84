# RINFT: tables, measurements, logic tests, benches and sign-off

SHELL := /bin/bash
BUILD ?= build
CONFIG := signoff/rinft.toml
export PDK ?= ihp-sg13g2

.PHONY: all tables meas logic test check signoff lock bench loop-behavioural clean

all: meas logic

# GM/ID AND DELAY TABLES
tables:
	python3 tables/sweep.py

# MEASUREMENTS
meas:
	$(MAKE) -C meas BUILD=$(abspath $(BUILD))/meas

# LOGIC FOR THE CLOSED LOOP
logic:
	benches/loop/build_logic.sh $(abspath $(BUILD))/logic

# UNIT TESTS
test: meas
	$(MAKE) -C meas test BUILD=$(abspath $(BUILD))/meas
	tests/rtl/run.sh
	benches/behavioural/run.sh $(abspath $(BUILD))/behavioural

# THE README'S TEST COMMAND
check: test
	signoff run $(CONFIG)

# ONE BENCH AT ONE CORNER, e.g. make bench BENCH=ring CORNER=tt
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# BEHAVIOURAL CLOSED LOOP
loop-behavioural:
	benches/behavioural/run.sh $(abspath $(BUILD))/behavioural

# CLOSED LOOP AT THE TYPICAL CORNER WITH ITS PLOT
LOOP_TT := $(BUILD)/signoff/rinft.sim.loop/spec/loop/tt
lock:
	signoff sim $(CONFIG) loop --corner tt
	python3 doc/plot_lock.py $(LOOP_TT)/build/meas/rinft_meas $(LOOP_TT)/closed/loop_wave.txt doc/lock_tt.png

clean:
	rm -rf $(BUILD)
