PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_27C_1v80

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all array layout test pytest tourcheck signoff run clean

all: build/gen/leed_array.spice build/layout/leed_array.gds $(wildcard flow/logic.mk)

# ARRAY NETLIST
build/gen/leed_array.spice: design/tour.txt leed/array_netlist.py leed/tour.py
	$(PYTHON) -m leed.array_netlist $@

array:
	$(PYTHON) -m leed.array_netlist spice/leed_array.spice

# ARRAY LAYOUT
# Magic returns 0 even when the script stops on an error, so the rule checks for the GDS.
build/layout/leed_array.gds: layout/leed_array.tcl design/tour.txt
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/leed_array.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

layout: build/layout/leed_array.gds

doc/leed_array.png: build/layout/leed_array.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

-include flow/logic.mk

# CHECKS
pytest: build/layout/leed_array.gds
	$(PYTHON) -m pytest -q tests

tourcheck: build/layout/leed_array.gds
	$(PYTHON) -m leed.tour_check build/layout/leed_array.gds

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest tourcheck signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

run: all
	signoff sim signoff/leed.toml static tran loop noise powerup trim --corner $(TYPICAL) --samples 0

clean:
	rm -rf build
