# RINFT: tables, measurements, logic tests, benches and sign-off

SHELL := /bin/bash
BUILD ?= build
CONFIG := signoff/rinft.toml
TIC_CONFIG := signoff/tic.toml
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
# Every configuration in signoff/: the models and schematics of the whole IP with the drawn
# blocks extracted, then the drawn comparator blocks alone.
check: test extracted
	signoff run $(CONFIG)
	signoff run $(TIC_CONFIG)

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

# DRAWN BLOCKS
# gdstk scripts write the GDS under build/, never into the repository.
LAYOUT_CELLS := dcdl bbpd
.PHONY: layout extracted layout-plot lvs-klayout
layout: $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	python3 $< $@

# Magic's extraction through signoff, with each set of parallel devices merged into one device
# with m, as the schematic has them. The tic bench on the unmerged DCDL ran past its 15 minutes.
# Magic's own netlist is asked for with the configuration's extracted path left empty.
extracted: layout
	signoff extract -D extracted= $(TIC_CONFIG) $(LAYOUT_CELLS) --to $(BUILD)/magic
	mkdir -p $(BUILD)/pex
	$(foreach cell,$(LAYOUT_CELLS),python3 layout/reduce.py $(BUILD)/magic/$(cell).spice $(BUILD)/pex/$(cell).spice &&) true

# Debian's python3-matplotlib draws the plots, with gdstk installed beside it.
layout-plot: layout
	/usr/bin/python3 -c 'import gdstk' 2>/dev/null || /usr/bin/python3 -m pip install --break-system-packages gdstk
	$(foreach cell,$(LAYOUT_CELLS),/usr/bin/python3 doc/plot_layout.py $(BUILD)/gds/$(cell).gds doc/layout_$(cell).png &&) true

# The kit's own KLayout LVS deck, once on each drawn block; its result is recorded in the notes.
# The deck reads MOS devices only as M lines, without comments after ';', so each schematic is
# given to it in that form.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
lvs-klayout: layout
	status=0; for cell in $(LAYOUT_CELLS); do \
	  dir=$(abspath $(BUILD))/lvs-klayout/$$cell; mkdir -p $$dir; \
	  sed -e 's/ *;.*//' -e 's/^x\([^ ]*\) \(.*sg13_lv_[np]mos\)/M\1 \2/' circuits/$$cell.sp > $$dir/$$cell.cdl; \
	  $(PYTHON_EXE) $(KIT_LVS) --layout=$(abspath $(BUILD))/gds/$$cell.gds --netlist=$$dir/$$cell.cdl \
	    --topcell=$$cell --run_mode=deep --run_dir=$$dir > $$dir/run.log 2>&1 || status=1; \
	  echo "lvs-klayout: $$cell: $$(grep -m1 -o 'Comparison mode: [^|]*' $$dir/run.log || echo 'no outcome in run.log')"; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
