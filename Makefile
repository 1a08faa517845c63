PYTHON ?= python3
PLOT_PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_27C_1v80

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all array layout test pytest tourcheck signoff run crossings mc plots clean

# Every drawn block has a Magic script layout/<block>.tcl that writes build/layout/<block>.gds.
LAYOUTS := leed_array leed_bias leed_sink leed_ota_core leed_ota_sense leed_feedback
GDS := $(LAYOUTS:%=build/layout/%.gds)

all: build/gen/leed_array.spice $(GDS) $(wildcard flow/logic.mk)

# ARRAY NETLIST
build/gen/leed_array.spice: design/tour.txt design/diode.txt leed/array_netlist.py leed/tour.py
	$(PYTHON) -m leed.array_netlist $@

array:
	$(PYTHON) -m leed.array_netlist spice/leed_array.spice

# LAYOUTS
# Magic returns 0 even when the script stops on an error, so the rule checks for the GDS.
build/layout/leed_array.gds: design/tour.txt design/diode.txt

build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/rows.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

layout: $(GDS)

# Layout pictures for doc/, one per drawn block, from layout/plot.py, and the TIA's three
# leaves side by side in one.
doc/%.png: build/layout/%.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

doc/leed_tia.png: build/layout/leed_ota_core.gds build/layout/leed_ota_sense.gds build/layout/leed_feedback.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $(filter %.gds,$^) $@

-include flow/logic.mk

# CHECKS
pytest: $(GDS)
	$(PYTHON) -m pytest -q tests

tourcheck: build/layout/leed_array.gds
	$(PYTHON) -m leed.tour_check build/layout/leed_array.gds

# Each deck that holds the logic's cells takes about 3.5 GB, and twelve of them run at the three
# corners, so signoff runs at most five simulations at once to stay inside 24 GB, and no more
# than there are cores, so that no deck runs into its time-out on a small machine.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -lt 5 ]; then echo $$n; else echo 5; fi)

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

test: pytest tourcheck signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

run: all
	signoff sim signoff/leed.toml static tran loop noise powerup powerdown wakeup trim model logic flow --corner $(TYPICAL) --samples 0

# CROSSINGS OF SUPPLY, TEMPERATURE AND PASSIVES
# Outside CI, which runs every signoff/*.toml, so the configuration sits one folder down.
CROSSINGS := signoff/crossings/leed_crossings.toml
CROSSINGS_SHORT := ss_m40C_1v70,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
CROSSINGS_LONG := ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low
CROSSINGS_CORES ?= 3
CROSSINGS_BLOCKS := ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high

crossings: all
	signoff validate $(CROSSINGS)
	signoff sim $(CROSSINGS) static loop trim --corner $(CROSSINGS_SHORT) --samples 2 -j $(CROSSINGS_CORES) --out build/signoff/crossings.short; \
	short=$$?; \
	signoff sim $(CROSSINGS) powerup tran powerdown wakeup --corner $(CROSSINGS_LONG) --samples 0 -j $(CROSSINGS_CORES) --out build/signoff/crossings.long; \
	long=$$?; \
	signoff sim signoff/crossings/leed_sink_crossings.toml sink --corner $(CROSSINGS_BLOCKS) --samples 0 -j $(CROSSINGS_CORES) --out build/signoff/crossings.sink; \
	sink=$$?; \
	signoff sim signoff/crossings/leed_bias_crossings.toml bias --corner $(CROSSINGS_BLOCKS) --samples 2 -j $(CROSSINGS_CORES) --out build/signoff/crossings.bias; \
	bias=$$?; \
	test $$short = 0 -a $$long = 0 -a $$sink = 0 -a $$bias = 0

# MISMATCH STATISTICS OF THE STATIC BENCH
MC_CORNERS := $(TYPICAL),ss_m40C_1v70
MC_SAMPLES ?= 100
MC_WORKERS ?= 8
MC_RUNS := build/signoff/mc

# signoff sim exits 1 when any seed misses a row, and those misses belong in the summary, so its
# status is ignored here. leed.mc fails instead on any seed that left no figure.
mc: all
	-signoff sim signoff/leed.toml static --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j $(MC_WORKERS) --out $(MC_RUNS)
	$(PYTHON) -m leed.mc $(MC_RUNS)/spec --config signoff/leed.toml --corners $(MC_CORNERS) --samples $(MC_SAMPLES) \
		--csv doc/mc/static_mc.csv --summary doc/mc/summary.md

# DATASHEET PLOTS
# From the last `signoff run signoff/leed.toml`, which leaves its benches' data in SIGNOFF_SPEC.
SIGNOFF_SPEC := build/signoff/leed/spec

plots:
	$(PLOT_PYTHON) doc/plots.py $(SIGNOFF_SPEC) doc/plots

clean:
	rm -rf build
