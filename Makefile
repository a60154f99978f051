# todzero build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
SEQUENCERS := build/sim/channel_sequencer_32 build/sim/channel_sequencer_tail_32
LAYOUTS := build/layout/int_ota.gds build/layout/int1_cap.gds build/layout/int1_sw.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists sequencers layout test signoff channel agreement crossings review-runs clean

all: netlists sequencers layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@

# Draw the first integrator
# The script places the capacitor units and the switches from their schematic netlists.
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/int1.tcl build/xschem/int1_cap.spice build/xschem/int1_sw.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "layout: $$gds was not written" >&2; exit 1; }; done

# Compile the sequencer for the benches, one half length each
sequencers: $(SEQUENCERS)

build/sim/channel_sequencer_%: rtl/sequencer.sv benches/channel_sequencer.sv
	@mkdir -p build/sim
	iverilog -g2012 -s channel_sequencer -Pchannel_sequencer.HALF=$* -o $@ $^

build/sim/channel_sequencer_tail_%: rtl/sequencer.sv benches/channel_sequencer.sv benches/channel_sequencer_tail.sv
	@mkdir -p build/sim
	iverilog -g2012 -s channel_sequencer_tail -Pchannel_sequencer_tail.HALF=$* -o $@ $^

# Run both configurations side by side
# The drawn integrator's run is short, so it shares the cores with the long
# channel configuration instead of adding its minutes before it.
test: all
	tclsh tests/run.tcl
	signoff run signoff/int1.toml > build/int1.log 2>&1 & int1=$$!; \
	signoff run signoff/todzero.toml; todzero=$$?; \
	wait $$int1; int1_status=$$?; cat build/int1.log; \
	test $$todzero -eq 0 && test $$int1_status -eq 0

signoff: all
	signoff run signoff/todzero.toml

# Convert the bench bridge at typical in one sequential process and print the code
channel: all
	signoff sim benches/channel_whole.toml channel_whole --corner tt

# Compare the model with the transistors at three inputs
agreement: all
	signoff sim benches/channel_whole.toml channel_agreement --corner tt

# Run each block's shortest bench where the supply, process and passive ranges cross
# The two passive corners live in benches/crossings.toml, so CI never runs them.
CROSSING_BENCHES := bias_start amp_ota_ac int_ota_ac comp_force clocks_cross clocks
CROSSING_CASES := ss_cold:vdd=3.6 ff_hot:vdd=2.1 ss_bcs ff_wcs

crossings: all
	@mkdir -p build/crossings
	@rm -f build/crossings/*.failed
	@for bench in $(CROSSING_BENCHES); do \
	  for case in $(CROSSING_CASES); do \
	    corner=$${case%%:*}; at=$${case#$$corner}; at=$${at#:}; \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "crossings: $$bench at $$corner $$at"; \
	    { /usr/bin/time -f "crossings: cpu_s = %U user, %S system" \
	        signoff sim benches/crossings.toml $$bench --corner $$corner $${at:+--at $$at} \
	        || touch build/crossings/$$bench.$$corner.failed; } 2>&1 | tee $$log; \
	    cat build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log >> $$log 2>/dev/null; \
	  done; \
	done
	@if ls build/crossings/*.failed >/dev/null 2>&1; then \
	  echo "crossings: runs that stopped or missed a row:"; ls build/crossings/*.failed; exit 1; \
	else echo "crossings: every run met its rows"; fi

# Run the benches that cover review findings without a row of their own
review-runs: all
	signoff sim signoff/todzero.toml clocks --corner tt
	signoff sim signoff/todzero.toml comp_force --corner tt
	signoff sim signoff/todzero.toml amp_wake --corner ss_cold
	signoff sim signoff/todzero.toml int1_step --corner tt
	signoff sim signoff/todzero.toml loop_gain --corner tt
	signoff sim signoff/todzero.toml loop_gain --corner ff_hot

clean:
	rm -rf build

# Picture of the drawn first integrator for the docs
doc/int1_layout.png: $(LAYOUTS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $@
