# PARQ build and sign-off

KIT ?= sky130
CORNER ?= tt
BENCH ?= function
CONFIG := signoff/parq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= /opt/eda/bin/python3
CORNERS := tt ss_cold ff_hot
KITS := sky130
PYTHON ?= python3

TMC_VVP := build/tmc/parq_tmc_cosim.vvp
TMC_SOURCES := rtl/parq_tmc.sv rtl/parq_tmc_cosim.sv

BENCHES := function iq dropout load_step loop holder_loop accuracy psrr sense \
	startup_bias_first startup_vin_first bias_startup ratios pass_on vlogic_late \
	vin_absent collapse model logic logic_reset

.PHONY: all rtl layout extracted layout-png datasheet-plots bench signoff crossings flow test unit check-args pass-netlist $(BENCHES) clean

all: rtl
	$(MAKE) bench BENCH=function CORNER=$(CORNER) KIT=$(KIT)

check-args:
	@case " $(KITS) " in *" $(KIT) "*) ;; *) echo "error: unknown kit '$(KIT)'; this project is built for: $(KITS)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

rtl: $(TMC_VVP)

$(TMC_VVP): $(TMC_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s parq_tmc_cosim -o $@ $(TMC_SOURCES)

# the core's GDS, drawn by its script
LAYOUT_SCRIPTS := $(filter-out layout/plot_core.py,$(wildcard layout/*.py))

layout: build/gds/parq_core.gds

build/gds/parq_core.gds: $(LAYOUT_SCRIPTS)
	$(PYTHON_EXE) layout/parq_core.py

# Magic's netlist of the core with its parallel fingers merged, which the sign-off simulates
extracted: build/extracted/parq_core_merged.spice

build/extracted/parq_core_merged.spice: build/gds/parq_core.gds layout/merge_fingers.py
	signoff extract signoff/core.toml parq_core
	$(PYTHON) layout/merge_fingers.py build/extracted/parq_core.spice $@

# the picture of the core in doc/
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# the datasheet's curves in doc/, from the last sign-off run
datasheet-plots:
	$(PYTHON_EXE) doc/plot_datasheet.py build/signoff/parq

# one bench at one corner, while designing
bench: check-args rtl extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BENCHES):
	$(MAKE) bench BENCH=$@ CORNER=$(CORNER) KIT=$(KIT)

# a block's own bench, by hand: make block-bias (bias, div, pass, adapt, rz, pwell, tmc)
block-%: rtl
	@mkdir -p build/blocks
	sed 's#$$ROOT#$(CURDIR)#g; s#\.\./\.\./#$(CURDIR)/#g' benches/blocks/$*_tb.sp > build/blocks/$*_tb.sp
	cd build/blocks && ngspice -b $*_tb.sp

# the pass array's netlist is typed out by its generator
pass-netlist:
	$(PYTHON) spice/gen_pass.py

signoff: check-args rtl extracted
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# the corner crossings, run once by hand and kept out of CI
crossings: rtl extracted
	signoff run crossings/parq_crossings.toml

# the controller through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

unit: rtl
	@mkdir -p build
	$(PYTHON) -m pytest -q tests

test: check-args unit signoff

clean:
	rm -rf build
