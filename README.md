# LESTRA 24 GHz LO phase shifter

LESTRA is a hard IP in IHP SG13G2 that produces a 24 GHz local-oscillator tone whose phase follows one control voltage, for the receive channels of a radar antenna array. An 8 GHz reference injection-locks one of three identical LC oscillators. A cross-wired resistive ring holds the three oscillators 120 degrees apart, and their differential outputs drive three limiting amplifiers whose currents add in one load. There the 8 and 16 GHz components cancel and the third harmonics add, so a phase shift of the oscillators set by detuning them (`vphase`) appears three times larger at the 24 GHz output. The load is a parallel resonance at 24 GHz with a series trap at 16 GHz, so that what the cancellation leaves at 8 and 16 GHz is attenuated again before the emitter follower that drives `out`. An output range of 240 degrees needs only 80 degrees at 8 GHz.

```
 ref_in ──[injection_stage]──► core1 ═╗              ┌─[amp1]─┐ sum
  8 GHz                        core2 ═╬═ ring        ├─[amp2]─┼──[output_stage]──► out 24 GHz
 vphase, vcoarse ────────────► core3 ═╝              └─[amp3]─┘    │              (50 ohm)
 iref ──► [bias_mirror] ──► tail lines, injection,        load spiral to vdd (24 GHz)
                            amplifier and sink gates,     trap spiral to vss (16 GHz)
                            varactor bias
          tank_inductor (lumped model, 1 nH per side, Q 15) x3, outside the drawn core
```

The architecture is carried from a published 0.25 um SiGe:C BiCMOS design at 3 V (*Analysis and Design of a New 24 GHz Active Phase Shifter, Integrated in a BiCMOS SiGe:C 0.25 um Technology for Beamforming Applications*, doctoral thesis, University of Poitiers, 2019, French title translated, chapter III). The datasheet in `doc/datasheet.rst` records what changed and why.

## Ports

| port | direction | value |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `ref_in` | input | 8.000 GHz, -5 dBm available from 50 ohm, terminated in 50 ohm, AC-coupled |
| `out` | output | 24.000 GHz into an external 50 ohm load, AC-coupled |
| `vphase` | input | phase control within 0.10 to 1.00 V; the operating range and mid-range of each corner are in the table below |
| `vcoarse` | input | coarse tune, static, set on each part so that the fine range is centred on 8 GHz; the simulated values of `signoff/trim.toml` (0.540 to 0.588 V over the four corners) are a starting point for the trim, not a setting |
| `iref` | input | 100 uA reference current into a diode; the pin sits at 0.39 to 0.47 V |

The published control range runs from `vphase_low` to `vphase_high`, which turn the output by minus and plus 130 degrees from mid-range on nominal devices. `vcoarse` is set on each part so that the fine range is centred on 8 GHz, as `make trim` does in simulation. The table gives the values of `signoff/trim.toml`, which `make trim` found at each corner on the core's extraction with the fingers of each transistor merged into four groups. The extra groups carry outer fringe that the drawn devices do not have, so at these values the drawn devices run free above 8 GHz, and each part takes its own `vcoarse` from its trim rather than from the table.

| corner | `vcoarse` (V) | `vphase_low` (V) | `vphase_mid` (V) | `vphase_high` (V) |
|---|---|---|---|---|
| tt | 0.547 | 0.247 | 0.393 | 0.539 |
| slow_cold | 0.540 | 0.248 | 0.395 | 0.536 |
| slow_hot | 0.588 | 0.268 | 0.418 | 0.570 |
| fast_hot | 0.569 | 0.244 | 0.393 | 0.548 |

## Results

The figures below come from one run of `bash .ci/run` on commit fa049a5 (fresh clone with a copy of `shared/` beside it, empty HOME, machine otherwise idle), for the circuit of commit c5d1717 with the drawn core's substrate ties of commit fa049a5: injection tripled to 0.28 mA per node, 10.5 um fine bank, 2.4 um fixed capacitor, 46-finger amplifier tails, ``Rtrim`` 6.5 um, trim table of commit 4de8f47. The oscillator core is simulated from its drawn layout (Magic's C-only extraction, fingers merged into four groups) and every other block from its schematic, so signoff's own table labels the rows as schematic. That run ended SIGNOFF PASS for `oscillator_core` and SIGNOFF OPEN for `phase_shifter`, every failing row being listed in `signoff/pending`. Only a last line of SIGNOFF PASS is signed off, and this edition is not.

| row | limit | tt | slow_cold | slow_hot | fast_hot | state | source |
|---|---|---|---|---|---|---|---|
| lock frequency error (MHz) | at most 1 | 0.004 | 0.005 | 0.004 | 0.004 | met | extracted core, other blocks schematic |
| output phase range (deg) | at least 240 (stretch 300) | 411 | 358 | 371 | 353 | met, stretch met | extracted core, other blocks schematic |
| lowest 24 GHz output (dBm) | at least -20 (project target -12) | -9.4 | -11.6 | -11.8 | -8.2 | met, target met | extracted core, other blocks schematic |
| output ripple over the range (dB) | at most 3 | 0.53 | 0.45 | 0.44 | 0.28 | met | extracted core, other blocks schematic |
| 8 GHz rejection, worst locked point (dB) | at least 20 (stretch 30) | 25.1 | 25.0 | 24.7 | 28.1 | met, stretch missed | extracted core, other blocks schematic |
| 16 GHz rejection, worst locked point (dB) | at least 20 (stretch 30) | 36.0 | 31.5 | 28.7 | 49.5 | met, stretch missed at slow_hot | extracted core, other blocks schematic |
| start-up into the 120 degree mode (ns) | at most 30 | 18.0 | 19.7 | 20.7 | 18.9 | met | extracted core, other blocks schematic |
| supply power (mW) | at most 50 at tt (project target 40) | 29.9 | 23.0 | 24.7 | 37.4 | met, target met | extracted core, other blocks schematic |
| 8 GHz rejection, 10 samples each (dB) | at least 20 | 28.5 | 27.1 | 24.8 | 28.4 | met | extracted core, other blocks schematic |
| 16 GHz rejection, 10 samples each (dB) | at least 20 | 35.4 | 31.2 | 28.2 | 42.0 | met | extracted core, other blocks schematic |
| spacing error sigma, 10 samples (deg) | at most 2 at tt | 2.64 | | | | missed, pending | extracted core, other blocks schematic |
| model agreement, worst of mid-range and both published ends (deg) | at most 10 at tt | 3.7 | | | | met | model against the extracted core |
| ring lock range from the single-core bench (MHz), project row | at least 60 | 83.7 | 97.7 | 74.5 | 75.7 | met | schematic core 1 with the injection stage (single-core bench) |
| iref pin headroom (V), project row | at least 0.25 | 0.77 | 0.61 | 0.61 | 0.93 | met | extracted core, other blocks schematic |
| spacing offset at mid-range (deg), project row | at most 0.5 | 2.24 | 2.35 | 3.57 | 2.78 | missed, pending | extracted core, other blocks schematic |
| supply pushing, 10 mV step (deg), project row | at most 3 | 0.97 | 1.00 | 2.97 | 0.96 | met | extracted core, other blocks schematic |
| locked span between the published ends, 10 samples each (deg), project row | at least 240 | 244 to 260 | 241 to 258 | 245 to 263 | 247 to 265 | met | extracted core, other blocks schematic |
| trim centre error (MHz), project row | at most 5 | 3.19 | 2.40 | 4.59 | 4.27 | met | extracted core, other blocks schematic |
| sum-side npn collector-emitter voltage (V), project row | at least 0.35 | 0.43 | 0.50 | 0.44 | 0.37 | met | output path block bench, schematic |
| XMtailfeed saturation margin (V), project row | above 0 | 0.069 | 0.087 | 0.053 | 0.046 | met | bias block bench, schematic |
| tails after a 1 ns supply ramp (fraction of final), project row | at least 0.9 | -0.0016 | -0.0021 | -0.0016 | -0.0067 | missed, pending | bias block bench, schematic |

Supply power is bounded at tt; the other corners are shown for scale. Rows not shown were met at every corner in the same run: fine and coarse varactor stress (0.97 and 0.59 V at worst, against 1.32 V), fine reach balance (0.86 at worst), sum node conductance (3.19 mS at worst), the vbank and vvar loops' phase margins (65.8 and 58.1 degrees at worst), the tail loop's gain (0.039 at worst) and the tails after a 1 us ramp (0.996 of final at worst). Mismatch rows give the worst sample at each corner, the 40 samples being 10 draws, each at the four corners; all 40 lock at all three published points. In the same run the start-up bench caught the planted fault that wires the ring straight (40 ns, never settled, at every corner), the single-core bench's lock-range row caught the one that draws the injection tail copy at a quarter of its width (25.6 to 31.8 MHz), and LVS of the drawn core caught the one that draws a ring resistor to the wrong core node.

The output path block bench (`output_path`, same run, schematic blocks with the cores replaced by sources) gives, with the cores driven at 0.27 V per side:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 24 GHz output (dBm) | -8.9 | -10.9 | -11.4 | -8.1 |
| 8 GHz rejection, one core 3 degrees off (dB) | 38.8 | 38.0 | 37.4 | 39.0 |
| 16 GHz rejection, one core 3 degrees off (dB) | 51.7 | 44.5 | 42.7 | 66.8 |
| sum node resonance (GHz) and loaded Q | 24.8, 3.8 | 24.1, 3.9 | 23.6, 3.5 | 25.5, 3.5 |
| follower sink current (mA) | 4.5 | 3.6 | 3.9 | 5.2 |

![output phase, rejection and output power against vphase](doc/phase_curve.png)

The plot shows the phase bench of `bash .ci/run` on commit fa049a5 at the four corners (points, hollow where the bench reads a step as unlocked, extracted core): output phase from mid-range, 8 and 16 GHz rejection, and output power, with the model's output phase at 1 mV steps beside the points (lines, parameter files of commit 1042d26 in `doc/model/`). It is generated by `python3 -m shifter.plot RUN doc/phase_curve.png --model doc/model` (matplotlib) from the run folder.

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, GNU make, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification in `signoff/phase_shifter.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Commands

See the IP work at the typical corner in under three minutes:

    make demo

It locks the whole circuit at mid-range and at both published ends, each in its own run started from the tanks' locked waveforms, and runs the block simulations of the Adler model beside them. Each result is printed as its simulation ends, and a last table sets the model's output phase and 8 GHz rejection beside the transistors' at each point. It runs ten ngspice processes side by side (2.2 minutes of wall time and 14.1 CPU minutes on commit bb72da9, 8 cores).

Run every bench of the IP at the typical corner and print its figures (about 40 minutes, from the benches' run times in the design notes):

    make typical

Run the tests (the measurement tests, the latch-up tie spacing of the drawn core, then `signoff run` on `signoff/oscillator_core.toml` and `signoff/phase_shifter.toml`):

    make test

`make trim` searches, at one corner (`CORNER=tt` by default), the coarse-tune value that centres the fine range on 8 GHz, the mid-range control at which the cores run free at 8 GHz, and the two ends of the published control range (the output turned by minus and plus 130 degrees from mid-range), and writes them to `signoff/trim.toml`. It takes about 30 minutes a corner.

`make layout` draws `oscillator_core` with Magic into `build/layout/`, and `signoff run signoff/oscillator_core.toml` signs the drawn core off on its own (DRC, LVS, C extraction and the tank capacitance spread). `make latchup` measures rule LU.b of the kit's layout rules on the drawn core, every part of N+Activ outside NWell within 20 um of a substrate tie, with `layout/latchup.py`: the kit's KLayout deck, which signoff's DRC runs, flags an N+Activ shape only when no part of it lies within that reach, so it stands in for that rule (row `latchup_each_part` in `signoff/pending`). Each core is tied down both sides, between its two tail rows and down its middle above the coarse varactors. `make extracted` writes the netlist that the main configuration simulates in place of the core's schematic: Magic's C-only extraction (`signoff extract`) with the fingers of each transistor merged by `layout/merge_fingers.py` into four interleaved groups, so that the kit's length mismatch, drawn once for each instance, is not laid on all the fingers of a transistor at once (design notes). The merge also sets the cores' frequency: the kit divides a transistor's outer fringe capacitance by its finger count, so a plain extraction, with every finger a device of its own, carries that fringe once for every finger. Simulated that way, the cores run free below the reach of the coarse tune and the circuit does not lock. `signoff sim ... --schematic` runs a bench on the core's schematic instead, which no longer carries an estimate of the tank wiring. `make spread` runs the cores free with one block at a time mismatched (`SPREAD_BLOCKS` narrows it, `SAMPLES` sets the count).

Run one block bench at one corner:

    signoff sim signoff/phase_shifter.toml core --corner slow_cold

## Model

`shifter/model.py` is an Adler model of the three coupled cores: one phase equation for each core, with its own detuning from the free-running curve, the pull of its two ring neighbours and, for core 1, the pull of the injected current. It solves the locked state (or reports that there is none) and returns each core's phase, the spacing error, the output phase and the 8 and 16 GHz leakage of the sum, and it estimates the locked phase noise from Leeson's formula and the reference noise plus 9.5 dB. Its parameters come from block simulations that the `model` bench makes at its own corner (`shifter/parameters.py`, reference manual in `doc/model.rst`). The bench then runs the whole circuit at the three published points and prints `agreement_deg`, the largest magnitude of model minus transistor output phase, which the specification holds at 10 degrees at tt.

The long runs on the model are make targets, and their results, failures included, are recorded in `doc/model.rst` with the commands that made them:

    make model-parameters    # the parameter files of the four corners, doc/model/CORNER.toml (about 12 minutes)
    make sweep               # output phase, spacing and leakage at 1 mV steps over 0.10 to 1.00 V
    make population          # 10,000 mismatch samples at each corner

`python3 -m shifter.model noise doc/model/tt.toml` prints the phase-noise estimate.

## Block benches

The block benches are plain decks that `signoff sim` runs at any corner. Each block is biased by the real `bias_mirror` from a 100 uA reference. The core and bias benches ramp the supply in 1 ns, the injection bench starts from the operating point, and every transient with RF on it runs at a 1 ps maximum step.

| bench | deck | what it runs | figures |
|---|---|---|---|
| `core` | `benches/core_tb.sp` | `oscillator_core` with three `tank_inductor` models, loaded by the injection stage (input terminated, no tone), the three amplifiers and the output stage. Free-running, `vphase` at 0.40 V (near every corner's mid-range) to 24 ns and then 0.10, 0.40, 0.70 and 1.00 V for 6 ns each, 26 cycles counted from the start of the last 4 ns of each level. Two further runs of 24 ns at 10 K below and above the corner temperature. | `freq_low_ghz`, `freq_040_ghz`, `freq_mid_ghz`, `freq_070_ghz`, `freq_high_ghz`, `fine_reach_mhz`, `reach_low_mhz`, `reach_high_mhz`, `centre_offset_mhz`, `fine_vgc_max_v`, `coarse_vgc_max_v`, `freq_drift_mhz_per_k` |
| `output_path` | `benches/output_path_tb.sp` | `output_path` (the three `output_amplifier` cells, `output_stage` and the load and trap spirals) into 50 ohm, biased by `bias_mirror` on its own supply and driven by 8 GHz sources of 0.27 V per side, 120 degrees apart, through 20 ohm per side. An `.ac` run with a 1 A probe current into the sum node at the operating point, then two 40 ns transients from the operating point, the second with core 3 turned by 3 degrees, spectrum over the last 5 ns. | `sum_conductance_min_ms` (smallest real part of the sum node's admittance from 1 to 100 GHz), `sum_resonance_ghz`, `sum_loaded_q`, `sum_24g_ohm`, `sum_16g_ohm`, `sum_8g_ohm`, `sink_ma` and `sink_margin_v` (the follower sink's current and drain-source voltage over its saturation voltage), `pout_dbm`, `path_supply_ma`, `sum_24g_v`, `pair_vce_min_v` (smallest collector-emitter voltage of a sum-side npn over the last 5 ns), `reject_8g_db`, `reject_16g_db`, `pout_3deg_dbm` |
| `bias` | `benches/bias_mirror_tb.sp` | `bias_mirror` fed through a kit PMOS mirror and loaded by the three cores with their tanks and ring, the injection stage and the output path, supply ramped in 1 ns and stepped up 10 mV at 50 ns. Tail currents are read from bench-side copies of the tail devices. | `iref_headroom_v`, `vvar_v`, `vbank_v`, `vvar_settle_mv` and `vbank_settle_mv` (distance from the final value 30 ns after the ramp), `itail_core_ma`, `itail_core1_ma`, `itail_inj_ma`, `itail_amp_ma`, `isink_ma`, `bias_supply_ma`, and the step of each output over the 10 mV (`vtail_core_push_mv`, `vtail_core1_push_mv`, `vtail_inj_push_mv`, `vtail_amp_push_mv`, `vinj_push_mv`, `vvar_push_mv`, `vbank_push_mv`, 24 ns after the step) |
| `bias_loops` | `benches/bias_loops_tb.sp` | `bias_mirror` fed through the same PMOS mirror and loaded by copies of every tail and sink on its lines and of the six fine and coarse varactor gate networks. `.ac` runs break the two follower loops and the tail loop at their 0 V probes (Tian's method), and transients ramp the supply and reference over 1 us and over 1 ns. | `bank_loop_pm_deg`, `var_loop_pm_deg`, each loop's DC gain and crossover, `tail_loop_gain` (magnitude at 1 kHz), `tailfeed_margin_v` (drain-source voltage of `XMtailfeed` over its saturation voltage), `tail_slow_ramp_min` and `tail_fast_ramp_min` (smallest tail current at the end of each ramp as a fraction of its final value), and for the 1 ns ramp the time after which each tail stays above 0.9 of its final current |
| `injection` | `benches/injection_tb.sp` | `injection_stage` from a 50 ohm source at -5 dBm and 8 GHz, every drain held at `vdd` through 100 pH, from the operating point. 30 ns, spectrum over the last 5 ns. | `iinj_ua` (peak 8 GHz current into each node of core 1), `s11_db` |

The model's block simulations are decks that `shifter/parameters.py` runs after the signoff header and netlist, and the command benches that use them:

| bench | decks | what it runs | figures |
|---|---|---|---|
| `lockrange` | `benches/single_core_tb.sp` | core 1 alone with its tank, the injection stage as a load, one amplifier and two ring resistors across it, free-running from the operating point for 30 ns, and beside it a second injection stage driven at -5 dBm with its core 1 drains held at `vdd`, and an `.ac` run of one `tank_inductor` half | `lock_range_mhz` (I / (6 C A), the ring's lock range), `single_lock_range_mhz`, `injection_ua`, `injection_phase_deg`, `tank_capacitance_ff`, `single_amplitude_v`, `single_frequency_ghz` |
| `model` | `benches/phase_shifter_tb.sp`, `single_core_tb.sp`, `ring_tb.sp`, `output_harmonics_tb.sp`, `core_noise_tb.sp` | the free-running drawn core at the three published points (12 ns after each step) and with a 1 fF probe on core 2, the single-core deck, the ring's admittance, core 1's amplifier alone, `.noise` with the tanks shorted, and the whole circuit locked at mid-range and both published ends from one power-up; then the model at the same three points | `agreement_deg`, the model's parameters (`lock_range_mhz`, `single_lock_range_mhz`, `injection_phase_deg`, `ring_coupling_ghz`, `output_phase_deg`, `ratio_8g_db`, `ratio_16g_db`, `swing1_v`, `noise_factor`, `tank_q`), `free_mid_ghz`, `lock_bandwidth_mhz` and the phase-noise estimates at 100 kHz, 1 MHz and 10 MHz |
| `parameters` | as `model` | the block simulations of `model` with the free-running curve over 0.10 to 1.00 V, without the whole circuit locked; writes `model_parameters.toml` in its run folder (`make model-parameters`) | the model's parameters |
| `demo` | as `model` | each published point locked from its own power-up and the block simulations, side by side (`make demo`) | `agreement_deg`, `locked_points` |

The coarse tune of the core bench comes from `build/trim.spice`, which `make netlists` writes from `signoff/trim.toml`. A deck is told only the supply and the temperature, so the corner is recognised by those two, and a supply and temperature that match no entry stop the run with an error. A scratch corner can set `vcoarse` among its params instead, which also overrides the table.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: `lc_core`, `coupling_ring`, `injection_stage`, `output_amplifier`, `output_stage`, `bias_mirror` |
| `spice/` | `oscillator_core` and `phase_shifter` above the leaves, and the `tank_inductor` model |
| `layout/` | the Magic script that draws `oscillator_core` (`make layout`), its GDS and plot helpers, and the finger merge of its extraction (`make extracted`) |
| `benches/` | the whole-circuit testbench that the command benches run, and the block benches |
| `shifter/` | measurement code, bench runner, trim search, the Adler model and its parameter benches |
| `signoff/` | configuration, locked limits, trim table, the tanks' start state for the powered runs (`tank_start.toml`) and pending list |
| `tests/` | measurement and model tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, model reference with the recorded long runs, design review, design notes, and the model's parameter files (`doc/model/`, written by `make model-parameters`) |
