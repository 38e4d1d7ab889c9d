PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build/netlist

LEAVES := bias_ref ota input_switch strongarm ladder_switch
GENERATED := gain_network ladder_array
NETLISTS := $(addprefix $(BUILD)/,$(addsuffix .spice,$(LEAVES) $(GENERATED)))

.PHONY: all netlists generated regenerate logic test check signoff crossings clean

all: netlists logic generated

netlists: $(NETLISTS)

# the committed cells/generated must equal what the allocation writes now
generated:
	$(PYTHON) scripts/allocate.py --out build/generated

regenerate:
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

logic: $(BUILD)/sar_logic.spice

$(BUILD)/sar_logic.json: rtl/sar_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -c scripts/synth_logic.tcl

$(BUILD)/sar_logic.spice: $(BUILD)/sar_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< -o $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/snapina.toml
	signoff run signoff/crossings.toml

check: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/snapina.toml
	signoff run signoff/crossings.toml

# block benches at the crossings beyond the sign-off corners, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py -j 2

clean:
	rm -rf build
