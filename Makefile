# =============================================================================
#  Makefile                      lucidread build, simulation and tests
# =============================================================================

PDK_ROOT   ?= /opt/pdk
override PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON     ?= python3
BENCH      ?= macro
CORNER     ?= tt
CONFIG     ?= signoff/lucidread.toml
JOBS       ?= 4
RUN_LABEL  ?= signoff run of $(shell git rev-parse --short HEAD)

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

export PDK_ROOT PDK

.PHONY: all cells fsm layout picture generated sim test tb signoff crossings power record-codes record-failures record-drift plots clean

all: cells fsm layout

cells: $(CELL_NETLISTS)

# xschem needs its own folder under HOME, and a memory undo when several run at once
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# timing core drawn by its Magic script: GDS and LVS netlist in build/layout
layout: cells
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/lr_timing_core.tcl

picture: layout
	cp build/layout/lr_timing_core.png doc/lr_timing_core.png

# calibration FSM, synthesised to kit cells and written as SPICE
fsm: build/rtl/lr_cal_fsm.spice

build/rtl/lr_cal_fsm.v: rtl/lr_cal_fsm.sv scripts/synth_fsm.ys
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s scripts/synth_fsm.ys

build/rtl/lr_cal_fsm.spice: build/rtl/lr_cal_fsm.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --verilog $< --cells $(STDCELL_SPICE) --liberty $(STDCELL_LIB) --top lr_cal_fsm --out $@

# committed files that scripts write; CI fails when a rerun changes one
generated:
	$(PYTHON) scripts/make_macro_bench.py --out benches/macro.sp
	$(PYTHON) scripts/periphery_schematics.py
	$(PYTHON) scripts/control_cells.py

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: tb
	$(PYTHON) -m pytest -q tests

# FSM edge-by-edge testbench on the RTL; a failed check fails the target
tb:
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/lr_cal_fsm_tb.vvp tb/lr_cal_fsm_tb.sv rtl/lr_cal_fsm.sv
	vvp -n build/tb/lr_cal_fsm_tb.vvp | tee build/tb/lr_cal_fsm_tb.log
	@grep -q '^[0-9][0-9]* passed, 0 failed$$' build/tb/lr_cal_fsm_tb.log

signoff: all
	signoff run $(CONFIG)

# block benches at the crossing corners, outside CI; doc/crossings.rst keeps the result
crossings: all
	bash -o pipefail -c "bash scripts/crossings.sh | tee build/crossings.txt"

# read energy at tt and standby at ff_hot by block, one supply each; doc/power.rst keeps the result
power: all
	$(PYTHON) scripts/make_power_bench.py
	bash -o pipefail -c "signoff sim build/power/power.toml power --corner tt,ff_hot -j 2 \
	  --out build/power/sim | tee build/power/power.txt"

# model records too long for CI; doc/records keeps their tables
record-codes: all
	$(PYTHON) scripts/records.py codes -j $(JOBS)

record-failures: all
	$(PYTHON) scripts/records.py failures --draws 1000 --samples 100 -j $(JOBS)

record-drift: all
	$(PYTHON) scripts/records.py drift -j $(JOBS)

# datasheet curves from the last signoff run of the macro and the code record
plots:
	$(PYTHON) scripts/plots.py --label "$(RUN_LABEL)"

clean:
	rm -rf build
