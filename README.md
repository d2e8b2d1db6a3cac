# LESTRA 24 GHz LO phase shifter

LESTRA is a hard IP in IHP SG13G2 that produces a 24 GHz local-oscillator tone whose phase follows one control voltage, for the receive channels of a radar antenna array. An 8 GHz reference injection-locks one of three identical LC oscillators. A cross-wired resistive ring holds the three oscillators 120 degrees apart, and their differential outputs drive three limiting amplifiers whose currents add in one load. There the 8 and 16 GHz components cancel and the third harmonics add, so a phase shift of the oscillators set by detuning them (`vphase`) appears three times larger at the 24 GHz output. An output range of 240 degrees needs only 80 degrees at 8 GHz.

```
 ref_in ──[injection_stage]──► core1 ═╗              ┌─[amp1]─┐ sum
  8 GHz                        core2 ═╬═ ring        ├─[amp2]─┼──[output_stage]──► out 24 GHz
 vphase, vcoarse ────────────► core3 ═╝              └─[amp3]─┘                   (50 ohm)
 iref ──► [bias_mirror] ──► tail lines, injection and amplifier gate bias, varactor bias
          tank_inductor (lumped model, 1 nH per side, Q 15) x3, outside the drawn core
```

The architecture is carried from a published 0.25 um SiGe:C BiCMOS design at 3 V (*Analysis and Design of a New 24 GHz Active Phase Shifter, Integrated in a BiCMOS SiGe:C 0.25 um Technology for Beamforming Applications*, doctoral thesis, University of Poitiers, 2019, French title translated, chapter III). The datasheet in `doc/datasheet.rst` records what changed and why.

## Ports

| port | direction | value |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `ref_in` | input | 8.000 GHz, -5 dBm available from 50 ohm, terminated in 50 ohm, AC-coupled |
| `out` | output | 24.000 GHz into an external 50 ohm load, AC-coupled |
| `vphase` | input | phase control, 0.10 to 1.00 V, mid-range 0.55 V |
| `vcoarse` | input | coarse tune, static, one value per corner from `signoff/trim.toml` |
| `iref` | input | 100 uA reference current; the pin sits at the varactor bias (0.87 to 1.08 V) |

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, estimated wire loads in `spice/phase_shifter.spice`). None is from an extracted layout or from the model yet.

RESULTS_TABLE

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3.11 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of the specification in `signoff/phase_shifter.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Commands

Run the IP at the typical corner and print its figures:

    make typical

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

`make trim` searches the coarse-tune value and the plus and minus 120 degree control points at one corner (`CORNER=tt` by default) and writes them to `signoff/trim.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: `lc_core`, `coupling_ring`, `injection_stage`, `output_amplifier`, `output_stage`, `bias_mirror` |
| `spice/` | `oscillator_core` and `phase_shifter` above the leaves, and the `tank_inductor` model |
| `benches/` | the testbench deck that every bench runs |
| `shifter/` | measurement code, bench runner and trim search |
| `signoff/` | configuration, locked limits, trim table and pending list |
| `tests/` | measurement tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design notes |
