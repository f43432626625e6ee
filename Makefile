KIT     ?= sky130
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SPEC    := specs/tflash3_$(KIT).spec
BUILD   := build/$(KIT)
THIMUX  := tclsh thimux/thimux
CURVES  := thimux/spec.tcl thimux/kit.tcl thimux/spice.tcl thimux/netlist.tcl thimux/curves.tcl

.PHONY: all curves bank netlist layout cells signoff test lock clean
.DELETE_ON_ERROR:

all: signoff

curves: $(BUILD)/curves/curves.dict
bank: $(BUILD)/bank/slice.dict

$(BUILD)/curves/curves.dict: $(SPEC) $(CURVES)
	$(THIMUX) curves $(SPEC) -out $(BUILD)/curves

$(BUILD)/bank/slice.dict: $(BUILD)/curves/curves.dict thimux/bank.tcl
	$(THIMUX) slice $(SPEC) -curves $< -out $(BUILD)/bank

netlist: $(BUILD)/bank/slice.dict
	$(THIMUX) netlist $(SPEC) -bank $< -out $(BUILD)/spice

layout: $(BUILD)/bank/slice.dict
	$(THIMUX) layout $(SPEC) -bank $< -magic $(BUILD)/magic -gds $(BUILD)/gds

# the configuration must list exactly the cells that the bank asks for
cells: $(BUILD)/bank/slice.dict
	$(THIMUX) cells $(SPEC) -bank $< -config signoff/tflash_$(KIT).toml

signoff: netlist layout cells
	signoff run signoff/tflash_$(KIT).toml

test:
	tclsh tests/all.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
