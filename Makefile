PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES := ota comp_n comp_p flash8 dac_unit clkgen bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# Each leaf cell netlists on its own, as a subcircuit. xschem wants a ~/.xschem
# folder even with an empty HOME, and an in-memory undo when runs overlap.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build
