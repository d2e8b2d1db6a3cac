"""Frequency spread of the three cores under mismatch, one block at a time.

Run through `signoff sim signoff/phase_shifter.toml spread --corner tt --samples N`: each
sample's header carries the kit's mismatch models, and every other block's devices are
given mm_ok=0 so that only the named block mismatches. Capacitors keep their nominal
models in the per-block runs, because cap_cmim takes mm_ok as a local parameter only.
"""

import os
import re
import sys
from pathlib import Path

from . import bench, measure

BLOCKS = ("lc_core", "coupling_ring", "injection_stage", "output_amplifier", "output_stage", "bias_mirror")
DEVICES = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|rhigh|npn13G2)\s", re.I)
RING = re.compile(r"\srsil\s", re.I)
SETTLE = 25e-9
SPAN = 10e-9


def block_of(subcircuit, line):
    """The block that a device line belongs to. The extracted oscillator_core is flat, so its
    ring resistors are counted to coupling_ring and every other device to lc_core."""
    if subcircuit.lower() == "oscillator_core":
        return "coupling_ring" if RING.search(line + " ") else "lc_core"
    return subcircuit


def netlist_with(text, mismatched):
    """The netlist with mm_ok=0 on every kit device outside the blocks in mismatched."""
    lines, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        if inside and line[:1] in "xX" and DEVICES.search(line + " ") and block_of(inside, line) not in mismatched:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def free_running(settings, name, entry):
    stop = SETTLE + SPAN
    mid = entry["vphase_mid"]
    wave = bench.run_deck(name, settings["SIGNOFF_DIR"], {"vcoarse": entry["vcoarse"], "ref_emf": 0.0},
                          [(0.0, mid), (stop, mid)], stop, settings)
    frequency = measure.free_running_frequency(wave, tail_fraction=SPAN / stop)
    # whole cycles at the free-running frequency, ending short of the last time point
    spacing = measure.window_figures(wave, SETTLE, stop - 10e-12, f_ref=frequency)["spacing_error_deg"]
    return frequency, spacing


def main():
    try:
        settings = bench.environment()
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
        if "_mismatch" not in header:
            raise bench.BenchError("the header has no mismatch models: run with --samples N")
        netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
        folder = Path(settings["SIGNOFF_DIR"])
        nominal_header = folder / "header_blocks.spice"
        nominal_header.write_text(re.sub(r"(cap_\w+?)_mismatch", r"\1", header))
        entry = bench.trim(settings["SIGNOFF_CORNER"])

        chosen = [name for name in os.environ.get("SPREAD_BLOCKS", ",".join(BLOCKS)).split(",") if name]
        unknown = sorted(set(chosen) - set(BLOCKS))
        if unknown or not chosen:
            raise bench.BenchError(f"SPREAD_BLOCKS names {', '.join(unknown) or 'nothing'}; it takes some of {', '.join(BLOCKS)}")
        cases = {"none": ((), nominal_header)}
        if len(chosen) == len(BLOCKS):
            cases["all"] = (BLOCKS, Path(settings["SIGNOFF_HEADER"]))
        cases |= {block: ((block,), nominal_header) for block in chosen}
        results = {}
        for case, (mismatched, case_header) in cases.items():
            path = folder / f"netlist_{case}.spice"
            path.write_text(netlist_with(netlist, mismatched))
            results[case] = free_running(settings | {"SIGNOFF_NETLIST": str(path), "SIGNOFF_HEADER": str(case_header)},
                                         f"free_{case}", entry)
    except (bench.BenchError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    base, _ = results["none"]
    print(f"free_nominal_ghz = {base / 1e9:.6f}")
    for case, (frequency, spacing) in results.items():
        if case != "none":
            print(f"shift_{case}_mhz = {(frequency - base) / 1e6:.4f}")
            print(f"spacing_{case}_deg = {spacing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
