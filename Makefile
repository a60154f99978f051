# todzero build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
SEQUENCERS := build/sim/channel_sequencer_32 build/sim/channel_sequencer_8

.PHONY: all netlists sequencers test signoff channel clean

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
channel: all
	signoff sim signoff/todzero.toml channel --corner tt

clean:
	rm -rf build
