BUILD := build
RTL := rtl/riclock_logic.sv rtl/riclock_cosim.sv
LOGIC := $(BUILD)/rtl/riclock_cosim.vvp
LOGIC_TEST := $(BUILD)/rtl/logic_test.vvp
CONFIG := signoff/riclock.toml

.PHONY: all rtl check demo study signoff clean

all: rtl

rtl: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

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
