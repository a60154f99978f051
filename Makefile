# todzero build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
SEQUENCERS := build/sim/channel_sequencer_32

.PHONY: all netlists sequencers test signoff channel crossings review-runs clean

all: netlists sequencers

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@

# Compile the sequencer for the benches, one half length each
sequencers: $(SEQUENCERS)

build/sim/channel_sequencer_%: rtl/sequencer.sv benches/channel_sequencer.sv
	@mkdir -p build/sim
	iverilog -g2012 -s channel_sequencer -Pchannel_sequencer.HALF=$* -o $@ $^

test: all
	tclsh tests/run.tcl
	signoff run signoff/todzero.toml

signoff: all
	signoff run signoff/todzero.toml

# Convert the bench bridge at typical and print the code
# The run takes longer than the 60 minutes that CI allows it, so it gets its own time-out here.
channel: all
	sed 's/^minutes = 60$$/minutes = 240/' signoff/todzero.toml > build/channel.toml
	signoff sim build/channel.toml channel --corner tt

# Run the clock block where the supply and process ranges cross
crossings: all
	signoff sim signoff/todzero.toml clocks_cross --corner ss_cold --at vdd=3.6
	signoff sim signoff/todzero.toml clocks_cross --corner ff_hot --at vdd=2.1

# Run the benches that cover review findings without a row of their own
review-runs: all
	signoff sim signoff/todzero.toml clocks --corner tt
	signoff sim signoff/todzero.toml comp_force --corner tt
	signoff sim signoff/todzero.toml amp_wake --corner ss_cold
	signoff sim signoff/todzero.toml int1_step --corner tt

clean:
	rm -rf build
