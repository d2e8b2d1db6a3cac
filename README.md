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

Figures from `signoff run signoff/phase_shifter.toml` on 2026-12-19 (run A), except the three mismatch rows, which are from `signoff sim signoff/phase_shifter.toml mismatch --corner tt` on the same day (run B) after the control-point jumps were given 60 ns to settle. Both runs are on the schematic.

| row | limit | tt | slow_cold | slow_hot | fast_hot | state |
|---|---|---|---|---|---|---|
| lock frequency error (MHz) | at most 1 | 0.25 | 0.31 | 0.38 | 0.17 | met (run A) |
| output phase range (deg) | at least 240 (stretch 300) | 304 | 289 | 363 | 311 | met; stretch missed at slow_cold (run A) |
| lowest 24 GHz output (dBm) | at least -20 | -14.0 | -15.6 | -15.9 | -13.5 | met (run A) |
| output ripple over the range (dB) | at most 3 | 0.02 | 0.04 | 0.03 | 0.02 | met (run A) |
| 8 GHz rejection, worst locked point (dB) | at least 20 (stretch 30) | 23.9 | 23.5 | 20.7 | 24.3 | met; stretch missed (run A) |
| 16 GHz rejection, worst locked point (dB) | at least 20 (stretch 30) | 28.8 | 26.3 | 25.0 | 29.9 | met; stretch missed (run A) |
| start-up into the 120 degree mode (ns) | at most 30 | 13.0 | 16.7 | 17.0 | 9.5 | met (run A) |
| supply power (mW) | at most 50 at tt | 38.3 | 28.4 | 30.1 | 50.5 | met (run A) |
| trim centre error (MHz), project row | at most 5 | 0.72 | 0.97 | 0.23 | 0.55 | met (run A) |
| fine reach balance, project row | at least 0.7 | 0.93 | 0.91 | 0.98 | 0.94 | met (run A) |
| spacing error sigma, 10 samples (deg) | at most 2 | 2.34 | | | | missed, pending (run B) |
| 8 GHz rejection, 10 samples (dB) | at least 20 | 0 (3 samples unlocked at a control point; locked points 21.2) | | | | missed, pending (run B) |
| 16 GHz rejection, 10 samples (dB) | at least 20 | 0 (same samples; locked points 22.6) | | | | missed, pending (run B) |
| model agreement (deg) | at most 10 | | | | | model not built, pending |

The start-up bench catches the planted fault that wires the ring straight (run A). Supply power is bounded at tt only; the other corners are shown for reference.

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
