# dabsarcal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabsarcal.toml
IVERILOG ?= iverilog
PYTHON_EXE ?= $(PYTHON)
KLAYOUT ?= klayout

RTL := $(wildcard rtl/*.sv)
COSIM_TOP := benches/sar_controller_cosim.sv

.PHONY: all rtl layout layout-png plots sim test pytest signoff flow crossings edges clean

all: rtl layout

# controller for ngspice's d_cosim
rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL) $(COSIM_TOP)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s sar_controller_cosim $(RTL) $(COSIM_TOP)

# comparator layout, drawn with the kit's PCells
layout: build/layout/comparator.gds

build/layout/comparator.gds: tools/draw_comparator.py circuits/comparator.spice
	mkdir -p $(dir $@)
	$(PYTHON_EXE) tools/draw_comparator.py $@

# layout plot for the documents
layout-png: doc/comparator_layout.png

doc/comparator_layout.png: build/layout/comparator.gds tools/plot_comparator.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r tools/plot_comparator.py

# datasheet curves from the model bench runs of a sign-off run; needs matplotlib
MODEL_RUNS ?= build/signoff/dabsarcal/spec/model
PLOT_CORNERS ?= ss_hot tt
plots:
	$(PYTHON) tools/plot_datasheet.py $(foreach corner,$(PLOT_CORNERS),$(MODEL_RUNS)/$(corner)) --out doc

# typical ramp on transistors, with the block decks and the model's agreement
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, not the included limits
signoff: rtl layout
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: rtl layout pytest signoff

# controller through the OpenROAD flow, with its routing and timing figures
flow:
	flow/run.sh build/flow

# block benches once at the crossings outside the sign-off corners, and the
# whole converter at fast, hot and low supply; not part of CI
# Each run writes its log whatever happens and leaves a .failed file when it
# fails, so that the summary is written before make reports the failure.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ff_low_supply ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := switch driver dac comparator_offset comparator_delay comparator_noise comparator_history
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log)) \
	build/crossings/converter.ff_low_supply.log

crossings: $(CROSSING_RUNS)
	grep -Hs " = \|: " $(CROSSING_RUNS) > build/crossings/summary.txt || true
	@echo "crossing figures in build/crossings/summary.txt"
	@failed=$$(ls $(CROSSING_RUNS:.log=.failed) 2>/dev/null); \
	if [ -n "$$failed" ]; then echo "failed runs:" $$failed; exit 1; fi

build/crossings/%.log: rtl layout
	mkdir -p build/crossings
	rm -f build/crossings/$*.failed
	bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0 --out build/crossings/$*.run > $@ 2>&1 || \
	{ echo "FAILED: $$bench at $$corner, see $@"; touch build/crossings/$*.failed; }

# the converter at levels 0.1 LSB inside the code edges, at tt and ss_cold;
# not part of CI
# The converter bench reads the shift from DABSARCAL_LEVEL_SHIFT_LSB.
EDGE_SHIFT_LSB := 0.4 -0.4
EDGE_RUNS := $(foreach corner,tt ss_cold,$(foreach shift,$(EDGE_SHIFT_LSB),build/edges/converter.$(corner).$(shift).log))

edges: $(EDGE_RUNS)
	grep -Hs "ramp_error_lsb\|ramp_code\|pair_" $(EDGE_RUNS) > build/edges/summary.txt || true
	@echo "edge codes in build/edges/summary.txt"
	@failed=$$(ls $(EDGE_RUNS:.log=.failed) 2>/dev/null); \
	if [ -n "$$failed" ]; then echo "failed runs:" $$failed; exit 1; fi

build/edges/converter.%.log: rtl layout
	mkdir -p build/edges
	rm -f build/edges/converter.$*.failed
	corner=$$(echo $* | cut -d. -f1); shift=$$(echo $* | cut -d. -f2-); \
	DABSARCAL_LEVEL_SHIFT_LSB=$$shift $(SIGNOFF) sim $(CONFIG) converter --corner $$corner --out build/edges/$*.run > $@ 2>&1 || \
	{ echo "FAILED: converter at $$corner, shift $$shift, see $@"; touch build/edges/converter.$*.failed; }

clean:
	rm -rf build

# comparator energy a decision at tt, on the extracted layout; not part of CI
.PHONY: energy
energy: layout
	$(SIGNOFF) sim benches/characterisation.toml comparator_energy --corner tt
