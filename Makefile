PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lc_core coupling_ring injection_stage output_amplifier output_stage bias_mirror
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem-home
CORNER ?= tt
SAMPLES ?= 4

.PHONY: all netlists layout extracted latchup layout-plot test unit signoff demo typical trim spread plot model-parameters sweep population clean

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

# LU.b on each part of N+Activ: the kit's deck, which signoff's drc runs, judges whole shapes
latchup: build/layout/oscillator_core.gds
	$(PYTHON_EXE) layout/latchup.py $<

# layout picture for the documentation
layout-plot: build/layout/oscillator_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py \
	  -rd gds=$< -rd png=doc/oscillator_core_layout.png

unit:
	python3 -m pytest -q tests

# the sign-off configurations; the other TOML files in signoff/ are the limits and the bench tables
CONFIGS := signoff/oscillator_core.toml signoff/phase_shifter.toml

signoff: netlists layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit latchup signoff

# the IP at tt in a few minutes: each published point locked, with the model's prediction beside it
DEMO := build/demo
demo: netlists extracted
	rm -rf $(DEMO)
	signoff sim signoff/phase_shifter.toml demo --corner tt --out $(DEMO) > $(DEMO).log 2>&1 & pid=$$!; \
	  while [ ! -f $(DEMO)/spec/demo/tt/command.log ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	  [ -f $(DEMO)/spec/demo/tt/command.log ] && tail -n +1 -f --pid=$$pid $(DEMO)/spec/demo/tt/command.log; \
	  wait $$pid; status=$$?; cat $(DEMO).log; exit $$status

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

# model parameters with the whole free-running curve at each corner, kept in doc/model/ (long runs on the model)
MODEL_CORNERS := tt slow_cold slow_hot fast_hot
model-parameters: netlists extracted
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/phase_shifter.toml parameters --corner $$corner --out build/model/$$corner > build/model-$$corner.log 2>&1 & \
	done; wait
	mkdir -p doc/model
	for corner in $(MODEL_CORNERS); do \
	  cp build/model/$$corner/spec/parameters/$$corner/model_parameters.toml doc/model/$$corner.toml || exit 1; \
	done

# dense phase sweep on the model, 1 mV steps, at each corner
sweep:
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  python3 -m shifter.model sweep doc/model/$$corner.toml --step 0.001 --out build/model/sweep_$$corner.csv \
	    --plot build/model/sweep_$$corner.png || exit 1; \
	done

# 10,000-sample mismatch population on the model at each corner. The transistor runs give 5.9 MHz
# of common free-running spread (centre bench, 8 samples at tt) and 1.35 deg of spacing sigma
# (mismatch bench, 10 samples at tt); 5.5 MHz a core and 5.0 MHz in common give both on the model.
COMMON_SIGMA_HZ ?= 5.0e6
CORE_SIGMA_HZ ?= 5.5e6
population:
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  python3 -m shifter.model population doc/model/$$corner.toml --samples 10000 --seed 1 \
	    --common-sigma-hz $(COMMON_SIGMA_HZ) --core-sigma-hz $(CORE_SIGMA_HZ) --out build/model/population_$$corner.csv \
	    --plot build/model/population_$$corner.png || exit 1; \
	done
	cp build/model/population_tt.png doc/population_tt.png

# phase curve of the last signoff run, for the README (needs matplotlib)
plot:
	python3 -m shifter.plot build/signoff/phase_shifter doc/phase_curve.png --model doc/model

clean:
	rm -rf build
