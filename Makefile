BUILD := build
RTL := rtl/riclock_logic.sv rtl/riclock_cosim.sv
LOGIC := $(BUILD)/rtl/riclock_cosim.vvp
LOGIC_TEST := $(BUILD)/rtl/logic_test.vvp
CONFIG := signoff/riclock.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout check demo study signoff clean

all: rtl

rtl: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

layout:
	$(MAGIC) layout/dac.tcl < /dev/null

$(LOGIC_TEST): rtl/riclock_logic.sv tests/logic_test.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

check: rtl $(LOGIC_TEST)
	vvp -n $(LOGIC_TEST)
	python3 -m pytest -q tests
	tclsh tests/measure.test

demo: rtl
	signoff sim $(CONFIG) demo --corner tt

study: rtl
	signoff sim $(CONFIG) study --corner slow

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
