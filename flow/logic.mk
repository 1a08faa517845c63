# LOGIC NETLIST
# leed.cells_spice writes the Yosys netlist with project copies of the kit's cells, because
# the kit's SPICE gives its devices no junction areas.
LOGIC := build/logic

all: $(LOGIC)/leed_logic.spice

$(LOGIC)/leed_logic.json: rtl/leed_logic.sv flow/synth.tcl
	mkdir -p $(LOGIC)
	LOGIC_BUILD=$(LOGIC) yosys -q -l $(LOGIC)/synth.log -c flow/synth.tcl

$(LOGIC)/leed_logic.spice: $(LOGIC)/leed_logic.json leed/cells_spice.py
	$(PYTHON) -m leed.cells_spice $< $@

# PLACE AND ROUTE
# The stock OpenROAD flow on sky130hd, in build/flow, with slack and routing figures at the end.
.PHONY: flow

flow:
	$(PYTHON) -m leed.flow
