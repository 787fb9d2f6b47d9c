# dabsarcal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabsarcal.toml
IVERILOG ?= iverilog
PYTHON_EXE ?= $(PYTHON)
KLAYOUT ?= klayout

RTL := $(wildcard rtl/*.sv)
COSIM_TOP := benches/sar_controller_cosim.sv

.PHONY: all rtl layout layout-png sim test pytest signoff clean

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

# typical ramp on transistors
sim: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, not the included limits
signoff: rtl layout
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: rtl layout pytest signoff

clean:
	rm -rf build
