PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build/netlist

LEAVES := bias_ref ota input_switch strongarm ladder_switch
GENERATED := gain_network ladder_array
NETLISTS := $(addprefix $(BUILD)/,$(addsuffix .spice,$(LEAVES) $(GENERATED)))

.PHONY: all netlists generated logic test signoff clean

all: netlists logic

netlists: $(NETLISTS)

generated: $(addprefix cells/generated/,$(addsuffix .sch,$(GENERATED)))

cells/generated/gain_network.sch cells/generated/ladder_array.sch &: scripts/allocate.py
	$(PYTHON) scripts/allocate.py --out cells/generated

# xschem needs a writable home of its own
$(BUILD)/%.spice: cells/%.sch
	@mkdir -p $(BUILD) build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD) $<
	test -s $@

$(BUILD)/%.spice: cells/generated/%.sch
	@mkdir -p $(BUILD) build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD) $<
	test -s $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/snapina.toml

clean:
	rm -rf build
