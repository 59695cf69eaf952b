# Sylvan-Peak build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/sylvan_peak.toml
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

export TMPDIR ?= /tmp

.PHONY: all build netlist rtl power layout convert test signoff review clean

all: build convert

build: netlist rtl power layout

# netlist every leaf block
netlist: $(NETLISTS)

netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist/$*.spice: no .subckt line"; rm -f $@; exit 1; }

# compile the logic for d_cosim
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# synthesise the logic and estimate its supply current
power: build/rtl/logic_power.spice

build/rtl/sar_logic_synth.v: rtl/sar_logic.sv scripts/synth_logic.tcl
	@mkdir -p build/rtl
	LIBERTY=$(LIBERTY) LOGIC_NETLIST=$@ yosys -q -l build/rtl/synth.log -c scripts/synth_logic.tcl

build/rtl/logic_power.spice: build/rtl/sar_logic_synth.v scripts/logic_power.tcl
	LIBERTY=$(LIBERTY) LOGIC_NETLIST=$< LOGIC_POWER=$@ sta -no_init -exit scripts/logic_power.tcl > build/rtl/power.log
	@tail -1 build/rtl/power.log

# draw the comparator's leaf blocks
LAYOUTS := build/layout/preamp.gds build/layout/latch.gds
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1
	@grep '^$*:' build/layout/$*.log
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# convert the four bench events at typical
convert: build
	signoff sim $(CONFIG) convert --corner tt --samples 0 | tee build/convert_tt.log
	@grep '^event' build/signoff/sylvan_peak.sim.convert/spec/convert/tt/run.log

# test the benches' post scripts
.PHONY: check-post
check-post:
	tclsh tests/post/run.tcl

# run what CI runs
test: build check-post signoff

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/comparator.toml

clean:
	rm -rf netlist build

# design-review runs outside CI: a pulse during a conversion, an over-range
# pulse, a flag still high at re-arm, a clock edge just before the 0.5 V
# trigger, the clock phase over one period at ss_cold and ff_hot, the p-well
# junction models and the holder offset cases
REVIEW := benches/review/review.toml
review: build
	@mkdir -p build/review
	signoff sim $(REVIEW) late_pulse --corner tt --samples 0 | tee build/review/late_pulse.log
	signoff sim $(REVIEW) over_range --corner tt --samples 0 | tee build/review/over_range.log
	signoff sim $(REVIEW) rearm --corner tt --samples 0 | tee build/review/rearm.log
	signoff sim $(REVIEW) convert --corner tt --samples 0 \
	  --at clock_delay=6.6n | tee build/review/edge_before_trigger.log
	signoff sim $(REVIEW) convert --corner ss_cold --samples 0 \
	  --at clock_delay=1n,5n,9n,13n | tee build/review/clock_phase_ss_cold.log
	signoff sim $(REVIEW) convert --corner ff_hot --samples 0 \
	  --at clock_delay=1n,5n,9n,13n | tee build/review/clock_phase_ff_hot.log
	signoff sim $(REVIEW) pwell_diode --corner tt --samples 0 | tee build/review/pwell_diode.log
	signoff sim $(REVIEW) holder_offset --corner tt --samples 10 | tee build/review/holder_offset.log
	signoff sim $(REVIEW) holder_offset_case --corner tt --samples 0 | tee build/review/holder_offset_case.log

# short block benches at the crossings of process, supply, temperature and
# passives that the specification allows, outside CI
.PHONY: crossings
crossings: netlist
	@mkdir -p build/review
	signoff run benches/review/crossings.toml -j 2 --only spec -v \
	  --out build/review/crossings | tee build/review/crossings.log
