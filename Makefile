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

# LOOP MODEL AROUND THE VERILATED LOGIC
.PHONY: model
model:
	$(MAKE) -C model BUILD=$(abspath $(BUILD))/model

# UNIT TESTS
test: meas
	$(MAKE) -C meas test BUILD=$(abspath $(BUILD))/meas
	$(MAKE) -C model test BUILD=$(abspath $(BUILD))/model
	python3 benches/model/test_measure.py
	python3 benches/power/test_power.py
	python3 benches/loop/run.py --self-test
	tests/rtl/run.sh
	benches/behavioural/run.sh $(abspath $(BUILD))/behavioural

# THE README'S TEST COMMAND
check: test
	signoff run $(CONFIG)

# ONE BENCH AT ONE CORNER, e.g. make bench BENCH=ring CORNER=tt
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOGIC RESET TEST AND SYNTHESIS CHECK
.PHONY: reset logic-synth
reset:
	SIGNOFF_DIR=$(abspath $(BUILD))/reset benches/reset/run.sh

logic-synth:
	tests/rtl/synth_check.sh

# LOGIC BENCH IN THE LOOP MODEL
.PHONY: logic-bench
logic-bench:
	benches/logic/run.sh $(abspath $(BUILD))/logic-bench

# BEHAVIOURAL CLOSED LOOP
loop-behavioural:
	benches/behavioural/run.sh $(abspath $(BUILD))/behavioural

# CLOSED LOOP AT THE TYPICAL CORNER WITH ITS PLOT
# The form that CI judges, run alone so that rows not built yet cannot fail it. Debian's
# python3-matplotlib draws the plot, so the plot needs /usr/bin/python3.
LOOP_TT := $(abspath $(BUILD))/lock/tt
lock:
	mkdir -p $(LOOP_TT)
	set -o pipefail; python3 benches/loop/first_loop.py --corner tt --dir $(LOOP_TT) | tee $(LOOP_TT)/figures.txt
	$(LOOP_TT)/build/meas/rinft_meas t1t0 --wave $(LOOP_TT)/closed/loop_wave.txt --n 16 --columns medium,fine > $(LOOP_TT)/closed/t1t0.txt
	/usr/bin/python3 doc/plot_lock.py $(LOOP_TT)/closed/t1t0.txt doc/lock_tt.png --title "loop bench, typical corner (make lock)"
	@grep -q '^locked = 1' $(LOOP_TT)/figures.txt || { echo "lock: the loop did not lock" >&2; exit 1; }

# LOOP BENCH WITH RINFT_CTRL, STARTED THROUGH THE REGISTER PORT
# The whole loop at the typical corner, the two-run form at the slow and fast corners; hand runs
# take the corner's libraries from the bench and its model parameters from their own block runs.
.PHONY: lock-ctrl lock-corners
lock-ctrl:
	mkdir -p $(abspath $(BUILD))/lock-ctrl/$(CORNER)
	python3 benches/loop/run.py --corner $(CORNER) --dir $(abspath $(BUILD))/lock-ctrl/$(CORNER)

lock-corners:
	$(MAKE) lock-ctrl CORNER=slow
	$(MAKE) lock-ctrl CORNER=fast

# MODEL BENCH MEASUREMENT TESTS
.PHONY: model-bench-test
model-bench-test:
	python3 benches/model/test_measure.py

# POWER BY BLOCK AND SUPPLY AT THE TYPICAL CORNER
# About 80 ns of the loop deck, some 15 minutes of CPU; writes doc/power.md.
.PHONY: power test-power
power:
	mkdir -p $(abspath $(BUILD))/power
	python3 benches/power/run.py --corner tt --dir $(abspath $(BUILD))/power --out doc/power.md

test-power:
	python3 benches/power/test_power.py

clean:
	rm -rf $(BUILD)
