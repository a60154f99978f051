# todzero build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists test signoff channel clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@

test: netlists
	tclsh tests/run.tcl
	signoff run signoff/todzero.toml

channel:
	@echo "channel: the channel level and its bench are not built yet" >&2
	@exit 1

clean:
	rm -rf build
