XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lc_core coupling_ring injection_stage output_amplifier output_stage bias_mirror
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem-home
CORNER ?= tt

.PHONY: all netlists test unit signoff typical trim plot clean

all: netlists

netlists: $(NETLISTS) build/trim.spice

# coarse tune of each corner for the block benches
build/trim.spice: signoff/trim.toml signoff/phase_shifter.limits.toml shifter/trim_spice.py | build/xschem
	python3 -m shifter.trim_spice $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch | build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	grep -q '^\.subckt $* ' $@

build/xschem $(XSCHEM_HOME)/.xschem:
	mkdir -p $@

unit:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml signoff/trim.toml,$(wildcard signoff/*.toml))

signoff: netlists
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# the IP at the typical corner, every bench
typical: netlists
	for bench in lock phase startup; do signoff sim signoff/phase_shifter.toml $$bench --corner tt || exit 1; done
	signoff sim signoff/phase_shifter.toml mismatch --corner tt --samples 2

# coarse tune and the plus and minus 120 degree control points, written to signoff/trim.toml
trim: netlists
	signoff sim signoff/phase_shifter.toml trim --corner $(CORNER)

# phase curve of the last signoff run, for the README (needs matplotlib)
plot:
	python3 -m shifter.plot build/signoff/phase_shifter doc/phase_curve.png

clean:
	rm -rf build
