# dabsarcal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabsarcal.toml
IVERILOG ?= iverilog

RTL := $(wildcard rtl/*.sv)
COSIM_TOP := benches/sar_controller_cosim.sv

.PHONY: all rtl sim test pytest signoff clean

all: rtl

# controller for ngspice's d_cosim
rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL) $(COSIM_TOP)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s sar_controller_cosim $(RTL) $(COSIM_TOP)

# typical ramp on transistors
sim: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, not the included limits
signoff: rtl
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: rtl pytest signoff

clean:
	rm -rf build
