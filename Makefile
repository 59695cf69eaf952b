# Sylvan-Peak build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/sylvan_peak.toml
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

export TMPDIR ?= /tmp

.PHONY: all netlist clean

all: netlist

# netlist every leaf block
netlist: $(NETLISTS)

netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist/$*.spice: no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf netlist build
