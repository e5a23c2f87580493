BUILD := build
RTL := rtl/riclock_logic.sv rtl/riclock_cosim.sv
LOGIC := $(BUILD)/rtl/riclock_cosim.vvp
LOGIC_TEST := $(BUILD)/rtl/logic_test.vvp
MODEL := $(BUILD)/model/riclock_run.vvp
CONFIG := signoff/riclock.toml
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout/integrator.gds $(BUILD)/layout/dac.gds
VENV := $(BUILD)/venv
EXTRACTED := $(BUILD)/extracted/integrator.merged.spice $(BUILD)/extracted/dac.merged.spice

.PHONY: all rtl model check layout extract picture demo study crossings mismatch records signoff clean

all: rtl model

rtl: $(LOGIC)

model: $(MODEL)

$(MODEL): rtl/riclock_logic.sv model/riclock_model.sv model/riclock_run.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

$(LOGIC_TEST): rtl/riclock_logic.sv tests/logic_test.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

layout: $(LAYOUT)

# Magic's output goes to a log beside the layout, and its tail to the console when it fails
$(BUILD)/layout/integrator.gds: layout/integrator.tcl layout/extblock.py
	mkdir -p $(dir $@)
	$(MAGIC) layout/integrator.tcl < /dev/null > $(BUILD)/layout/integrator.log 2>&1 || \
		{ tail -n 30 $(BUILD)/layout/integrator.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(BUILD)/layout/dac.gds: layout/dac.tcl layout/rhigh_marks.py
	mkdir -p $(dir $@)
	$(MAGIC) layout/dac.tcl < /dev/null > $(BUILD)/layout/dac.log 2>&1 || \
		{ tail -n 30 $(BUILD)/layout/dac.log; exit 1; }

# Magic's extraction through signoff, then each group of parallel fingers as one device, which the
# whole-circuit benches simulate in about half the time (layout/merge.tcl); the block's own
# configuration extracts, as riclock.toml names the merged netlist that this rule writes
extract: $(EXTRACTED)

$(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds layout/merge.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/merge.tcl $(BUILD)/extracted/$*.spice $@

picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/integrator.gds doc/integrator_layout.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/dac.gds doc/dac_layout.png

# the tests' own python environment, so that make check needs no set-up on a fresh machine
$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest==9.2.0

check: rtl model $(LOGIC_TEST) $(VENV)/bin/pytest
	vvp -n $(LOGIC_TEST)
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests
	tclsh tests/measure.test
	tclsh tests/merge.test
	tclsh tests/model.test
	tclsh tests/logic.test
	tclsh tests/flow.test
	tclsh tests/blocks.test

demo: rtl extract
	signoff sim $(CONFIG) demo --corner tt

study: rtl extract
	signoff sim $(CONFIG) study --corner slow

CROSSINGS := signoff/extra/crossings.toml
CROSSING_CORNERS := slow fast_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := comparator dac loop startup sleep

crossings: rtl extract
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner --out $(BUILD)/crossings/$$bench-$$corner \
	            > $(BUILD)/crossings/$$bench-$$corner.log 2>&1 || true; \
	    done; \
	done
	grep -h '^row' $(BUILD)/crossings/*.log > $(BUILD)/crossings/rows.txt

mismatch: rtl extract
	mkdir -p $(BUILD)/mismatch
	signoff sim signoff/extra/mismatch.toml dac --corner tt --out $(BUILD)/mismatch/dac > $(BUILD)/mismatch/dac.log 2>&1
	signoff sim signoff/extra/mismatch.toml trim --corner tt --out $(BUILD)/mismatch/trim > $(BUILD)/mismatch/trim.log 2>&1
	grep -h '^row' $(BUILD)/mismatch/*.log

records: rtl model extract
	mkdir -p $(BUILD)/records
	for corner in tt slow fast; do \
	    signoff sim signoff/extra/records.toml records --corner $$corner --out $(BUILD)/records/$$corner \
	        > $(BUILD)/records/$$corner.log 2>&1 || true; \
	done
	grep -h '_pct =\|trim_code =\|draw' $(BUILD)/records/*.log

signoff: rtl model extract
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
