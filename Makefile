PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES := ota comp_n comp_p flash8 dac_unit clkgen bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL := rtl/dcmr.sv

.PHONY: all netlists logic model layout extraction layout-plot test signoff sine-plot datasheet clean

# The Python packages live in build/venv, which every target that runs a script puts first on the path.
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

all: netlists logic model layout extraction

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

logic: build/cosim/dcmr_cosim.vvp build/logic/dcmr_cells.spice

netlists: $(NETLISTS)

# Each leaf cell netlists on its own, as a subcircuit. xschem wants a ~/.xschem
# folder even with an empty HOME, and an in-memory undo when runs overlap.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# flash8's netlist carries the comparators' definitions.
build/netlist/flash8.spice: cells/comp_n.sch cells/comp_p.sch

# LOGIC
build/cosim/dcmr_cosim.vvp: $(RTL) benches/cosim/dcmr_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/dcmr_cells.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL); synth -top dcmr -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; tee -o build/logic/cells.txt stat -liberty $(LIBERTY); write_json $@"

build/logic/dcmr_cells.spice: build/logic/dcmr_cells.json scripts/cells_netlist.py
	python3 -m scripts.cells_netlist $< $(STDCELL)/spice/sg13g2_stdcell.spice > $@

# MODEL
# The real-number loop around the RTL, compiled by Verilator for the long records of the
# model bench, about fifty times the speed of Icarus on this loop. Its delays are read from
# the parameter file at run time, so Verilator cannot see that none is zero (ZERODLY).
MODEL := model/integrator.sv model/flash.sv model/modulator.sv model/modulator_bench.sv

model: build/model/modulator_bench

build/model/modulator_bench: $(RTL) $(MODEL)
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-ZERODLY --top-module modulator_bench -Mdir build/model/obj -o ../modulator_bench $^ > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# LAYOUT
# Magic draws flash8 from the netlist's sizes, and KLayout adds the rppd layers that Magic's
# IHP output leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/flash8.gds

extraction: build/layout/flash8_merged.spice

build/layout/flash8.gds: layout/flash8.tcl layout/rppd.py build/netlist/flash8.spice
	@mkdir -p $(@D)
	@rm -f $@
	FLASH8_NETLIST=build/netlist/flash8.spice FLASH8_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/flash8.tcl < /dev/null > $(@D)/magic.log 2>&1
	@! grep -i -B2 -A2 'error' $(@D)/magic.log || { rm -f $@; exit 1; }
	@test -s $@
	klayout -zz -r layout/rppd.py -rd gds=$@

# The whole-circuit runs take Magic's extraction with each transistor's fingers as one
# device and the dummies that sit wholly on one rail left out: the same circuit at 188
# transistors a flash in place of 292 (doc/notes/flash8-merged_extraction.md).
build/layout/flash8_merged.spice: build/layout/flash8.gds scripts/merge_fingers.py signoff/flash8.toml
	signoff extract signoff/flash8.toml flash8
	python3 -m scripts.merge_fingers build/extracted/flash8.spice $@

layout-plot: build/layout/flash8.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/flash8_layout.png

# FLOW
# The flow folder holds the flow's configuration, so the target is phony.
.PHONY: flow

flow:
	python3 -m scripts.flow build/flow

# DATASHEET
# The table and plots from the last sign-off in build/signoff; RUN names it in the datasheet.
# RUN is read from the environment that make gives the recipe, so that quotes and
# backquotes in it stay text.
datasheet: $(VENV)/installed model
	@test -n "$$RUN" || { echo "make datasheet RUN=\"the run that build/signoff holds\""; exit 1; }
	python3 -m scripts.datasheet_table doc/datasheet.md "$$RUN" signoff/inuflashmod.toml build/signoff/inuflashmod/spec signoff/flash8.toml build/signoff/flash8/spec
	python3 -m scripts.plot_datasheet build/signoff/inuflashmod/spec doc build/datasheet
	python3 -m scripts.plot_sine build/signoff/inuflashmod/spec/sine/typ_mode_1/sine.txt doc/sine_typ_wide.png

# CHECKS
test: $(VENV)/installed model
	python3 -m pytest -q tests

# The whole circuit at typical in the wide mode, with its plot.
sine-plot: all $(VENV)/installed
	signoff sim signoff/inuflashmod.toml sine --corner typ --at mode=1 --out build/sine -j 1
	python3 -m scripts.plot_sine $$(ls build/sine/spec/sine/*/sine.txt | head -n 1) build/sine/sine_typ_wide.png
	@echo "plot: build/sine/sine_typ_wide.png"

signoff: all $(VENV)/installed
	signoff run signoff/inuflashmod.toml

clean:
	rm -rf build
