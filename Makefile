PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lc_core coupling_ring injection_stage output_amplifier output_stage bias_mirror
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem-home
CORNER ?= tt
SAMPLES ?= 4

.PHONY: all netlists layout extracted layout-plot test unit signoff typical trim spread plot clean

all: netlists layout extracted

netlists: $(NETLISTS) build/trim.spice

# coarse tune of each corner for the block benches
build/trim.spice: signoff/trim.toml signoff/phase_shifter.limits.toml shifter/trim_spice.py | build/xschem
	python3 -m shifter.trim_spice $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch | build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	grep -q '^\.subckt $* ' $@

build/xschem $(XSCHEM_HOME)/.xschem build/layout:
	mkdir -p $@

# drawn oscillator_core and the netlist that LVS holds it to
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/oscillator_core.gds build/layout/oscillator_core.spice

build/layout/oscillator_core.gds: layout/oscillator_core.tcl layout/extblock.py | build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || (tail build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py $@

build/layout/oscillator_core.spice: build/xschem/lc_core.spice build/xschem/coupling_ring.spice spice/oscillator_core.spice | build/layout
	cat $^ > $@

# the drawn core as the whole circuit simulates it: Magic's extraction with its fingers merged
extracted: build/layout/oscillator_core.extracted.spice

build/layout/oscillator_core.extracted.spice: build/layout/oscillator_core.gds build/layout/oscillator_core.spice \
  signoff/oscillator_core.toml layout/merge_fingers.py
	signoff extract signoff/oscillator_core.toml oscillator_core --to build/layout/magic --out build/layout/extract \
	  > build/layout/extract.log 2>&1 || (cat build/layout/extract.log; exit 1)
	python3 layout/merge_fingers.py build/layout/magic/oscillator_core.spice $@

# layout picture for the documentation
layout-plot: build/layout/oscillator_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
	  -rd gds=$< -rd png=doc/oscillator_core_layout.png

unit:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml signoff/trim.toml,$(wildcard signoff/*.toml))

signoff: netlists layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# the IP at the typical corner, every bench
typical: netlists extracted
	for bench in lock pushing phase startup; do signoff sim signoff/phase_shifter.toml $$bench --corner tt || exit 1; done
	signoff sim signoff/phase_shifter.toml mismatch --corner tt --samples 2

# coarse tune and the plus and minus 120 degree control points, written to signoff/trim.toml
trim: netlists extracted
	signoff sim signoff/phase_shifter.toml trim --corner $(CORNER)

# free-running frequency and spacing of the cores with one block at a time mismatched (SPREAD_BLOCKS narrows it)
spread: netlists extracted
	signoff sim signoff/phase_shifter.toml spread --corner $(CORNER) --samples $(SAMPLES)

# phase curve of the last signoff run, for the README (needs matplotlib)
plot:
	python3 -m shifter.plot build/signoff/phase_shifter doc/phase_curve.png

clean:
	rm -rf build
