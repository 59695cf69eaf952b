# Sylvan-Peak build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/sylvan_peak.toml
XSCHEM     := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

export TMPDIR ?= /tmp

.PHONY: all build netlist bench rtl flow power layout model convert test signoff review clean

all: build convert

build: netlist bench rtl flow power layout model

# netlist every leaf block
netlist: $(NETLISTS)

netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist/$*.spice: no .subckt line"; rm -f $@; exit 1; }

# open the holder's inverting input for the idle loop of the stability bench
bench: build/bench/peak_holder_open_gate1.spice

build/bench/peak_holder_open_gate1.spice: netlist/peak_holder.spice benches/open_gate1.tcl
	tclsh benches/open_gate1.tcl $< $@

# compile the logic for d_cosim
rtl: build/rtl/sar_logic.vvp

RTL := rtl/sar_logic.sv rtl/clock_gate.sv

build/rtl/sar_logic.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# compile the model of the chain around the logic
MODEL_RTL := $(wildcard rtl/*.sv)

model: build/model/convert.vvp build/model/dnl.vvp

build/model/%.vvp: model/sylvan_peak_model.sv model/%_tb.sv $(MODEL_RTL)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ model/sylvan_peak_model.sv model/$*_tb.sv $(MODEL_RTL)

# take the logic through the stock flow
FLOW_RESULTS := build/flow/results/sky130hd/sar_logic/base
FLOW_INPUTS  := rtl/sar_logic.sv flow/clock_gate.v flow/config.mk flow/constraint.sdc flow/run_flow.sh

flow: build/flow/report.log

$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	flow/run_flow.sh

build/flow/report.log: $(FLOW_RESULTS)/6_final.odb flow/report.tcl
	sta -no_init -exit flow/report.tcl > $@.run || { cat $@.run; exit 1; }
	@mv $@.run $@
	@tail -3 $@

# supply current of the routed logic on the event sequence
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

power: build/rtl/logic_power.spice

build/flow/sar_logic.vcd: $(FLOW_RESULTS)/6_final.odb flow/power_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/flow/power_tb.vvp \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(FLOW_RESULTS)/6_final.v flow/power_tb.sv
	vvp -n build/flow/power_tb.vvp +vcd=$@ > build/flow/power_tb.log || { cat build/flow/power_tb.log; rm -f $@; exit 1; }
	@grep '^power_tb: [0-9]* events' build/flow/power_tb.log

build/rtl/logic_power.spice: build/flow/sar_logic.vcd flow/power.tcl
	@mkdir -p build/rtl
	LOGIC_VCD=$< LOGIC_POWER=$@ sta -no_init -exit flow/power.tcl > build/flow/power.log
	@tail -1 build/flow/power.log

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
	@grep '^event' build/signoff/sylvan_peak.sim.convert/spec/convert/tt/post.log

# test the benches' post scripts
.PHONY: check-post
check-post:
	tclsh tests/post/run.tcl

# run the logic bench and reset test as signoff's logic bench does
.PHONY: logic
logic:
	SIGNOFF_DIR=build/logic tclsh benches/logic/logic.tcl

# run what CI runs
test: build check-post signoff

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/comparator.toml

# write the datasheet's tables and curves from the last signoff run
.PHONY: datasheet plots
datasheet:
	tclsh scripts/datasheet.tcl

OVERDRIVES := 0.5m,1m,2m,5m,10m,20m
plots:
	@mkdir -p build/plots
	signoff sim signoff/comparator.toml comparator --corner ss_cold \
	  --at overdrive=$(OVERDRIVES) --out build/plots/latch | tee build/plots/latch.log
	tclsh scripts/plots.tcl

clean:
	rm -rf netlist build

# design-review runs outside CI: a pulse during a conversion, an over-range
# pulse, a flag still high at re-arm, a clock edge just before the 0.5 V
# trigger, the clock phase over one period at ff_hot (signoff run steps it at
# ss_cold and ss_hot), the p-well junction models, the holder offset cases and
# the routed logic's delays
REVIEW := benches/review/review.toml
review: build
	@mkdir -p build/review
	signoff sim $(REVIEW) late_pulse --corner tt --samples 0 | tee build/review/late_pulse.log
	signoff sim $(REVIEW) over_range --corner tt --samples 0 | tee build/review/over_range.log
	signoff sim $(REVIEW) rearm --corner tt --samples 0 | tee build/review/rearm.log
	signoff sim $(REVIEW) convert --corner tt --samples 0 \
	  --at clock_delay=6.6n | tee build/review/edge_before_trigger.log
	signoff sim $(REVIEW) convert --corner ff_hot --samples 0 \
	  --at clock_delay=1n,5n,9n,13n | tee build/review/clock_phase_ff_hot.log
	signoff sim $(REVIEW) pwell_diode --corner tt --samples 0 | tee build/review/pwell_diode.log
	signoff sim $(REVIEW) holder_offset --corner tt --samples 10 | tee build/review/holder_offset.log
	signoff sim $(REVIEW) holder_offset_case --corner tt --samples 0 | tee build/review/holder_offset_case.log
	signoff sim $(REVIEW) logic_delay --corner ss_hot --samples 0 | tee build/review/logic_delay.log

# short block benches at the crossings of process, supply, temperature and
# passives that the specification allows, outside CI
.PHONY: crossings
crossings: netlist
	@mkdir -p build/review
	signoff run benches/review/crossings.toml -j 2 --only spec -v \
	  --out build/review/crossings | tee build/review/crossings.log
