"""Trim search: the coarse-tune value that centres the fine range on 8 GHz, and the +-120 degree control points."""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import bench, measure

F_TARGET = 8e9
LOW, HIGH = 0.10, 1.00
SECANT_STEPS = 5
TOLERANCE_HZ = 2e6
SETTLE_LOW, SETTLE_HIGH, WINDOW = 25e-9, 12e-9, 5e-9
TARGET_DEG = 120.0


def window(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    return measure.Waveforms({name: values[inside] for name, values in wave.items()}, wave.source)


def free_running(settings, vcoarse, name):
    """Free-running core frequency at vphase = LOW and HIGH for one coarse-tune value."""
    switch = SETTLE_LOW + WINDOW
    stop = switch + SETTLE_HIGH + WINDOW
    points = [(0.0, LOW), (switch, LOW), (switch + bench.EDGE, HIGH), (stop, HIGH)]
    wave = bench.run_deck(name, settings["SIGNOFF_DIR"], {"vcoarse": vcoarse, "ref_emf": 0.0}, points, stop, settings)
    return (measure.free_running_frequency(window(wave, SETTLE_LOW, switch), tail_fraction=1.0),
            measure.free_running_frequency(window(wave, stop - WINDOW, stop), tail_fraction=1.0))


def search_coarse(settings, start):
    """Secant search on the mean of the two free-running frequencies; it rises as vcoarse falls."""
    tried = []

    def centre_error(vcoarse):
        low, high = free_running(settings, vcoarse, f"free{len(tried)}")
        tried.append((vcoarse, low, high))
        print(f"# vcoarse {vcoarse:.4f} V: {low / 1e9:.4f} GHz at {LOW} V, {high / 1e9:.4f} GHz at {HIGH} V")
        return (low + high) / 2 - F_TARGET

    guesses = [start, start + 0.1]
    errors = [centre_error(guess) for guess in guesses]
    for _ in range(SECANT_STEPS):
        if abs(errors[-1]) < TOLERANCE_HZ:
            break
        slope = (errors[-1] - errors[-2]) / (guesses[-1] - guesses[-2])
        if slope == 0:
            raise bench.BenchError("the free-running frequency does not move with vcoarse")
        guesses.append(float(np.clip(guesses[-1] - errors[-1] / slope, 0.0, 1.32)))
        errors.append(centre_error(guesses[-1]))
    if abs(errors[-1]) >= TOLERANCE_HZ:
        raise bench.BenchError(f"no vcoarse centres the fine range within {TOLERANCE_HZ / 1e6:.0f} MHz "
                               f"after {len(tried)} runs (last error {errors[-1] / 1e6:.1f} MHz)")
    return tried[-1]


def control_points(settings, entry):
    """vphase values whose output phase lies 120 degrees either side of mid-range, from the two half-sweeps."""
    found = {}
    for direction in ("down", "up"):
        swept = bench.half_sweep(settings, entry, direction)
        if not swept[0]["locked"]:
            raise bench.BenchError(f"mid-range is not locked in the {direction} sweep")
        locked = [swept[0]]
        for point in swept[1:]:
            if not point["locked"]:
                break
            locked.append(point)
        relative = np.unwrap(np.radians([point["out_phase_deg"] for point in locked]))
        relative = np.degrees(relative - relative[0])
        levels = [point["vphase"] for point in locked]
        sign = 1 if relative[-1] > 0 else -1
        if abs(relative[-1]) < TARGET_DEG:
            raise bench.BenchError(f"the {direction} sweep reaches only {relative[-1]:.0f} deg while locked")
        found["plus" if sign > 0 else "minus"] = float(np.interp(TARGET_DEG, sign * relative, levels))
        print(f"# {direction}: {', '.join(f'{level:.3f} V {phase:.0f} deg' for level, phase in zip(levels, relative))}")
    if set(found) != {"plus", "minus"}:
        raise bench.BenchError("both half-sweeps turn the output phase the same way")
    return found


def write(corner, entry):
    table = tomllib.loads(bench.TRIM.read_text()) if bench.TRIM.exists() else {}
    table[corner] = entry
    lines = ["# Coarse tune and the +-120 degree control points for each corner.",
             "# Written by `make trim` (python3 -m shifter.trim through signoff sim); entries marked",
             "# estimate = true were not searched at their corner.", ""]
    for name, values in table.items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {str(value).lower() if isinstance(value, bool) else round(value, 4)}" for key, value in values.items()]
        lines.append("")
    bench.TRIM.write_text("\n".join(lines))


def main():
    try:
        settings = bench.environment()
        corner = settings["SIGNOFF_CORNER"]
        try:
            start = float(os.environ.get("TRIM_START", "0.6"))
        except ValueError:
            raise bench.BenchError(f"TRIM_START is {os.environ['TRIM_START']!r}, not a voltage") from None
        only = os.environ.get("TRIM_ONLY", "")
        if only not in ("", "coarse"):
            raise bench.BenchError(f"TRIM_ONLY is {only!r}; it takes coarse or nothing")
        vcoarse, low, high = search_coarse(settings, start)
        entry = {"vcoarse": vcoarse, "vphase_plus": 0.55, "vphase_minus": 0.55}
        if only != "coarse":
            entry |= {f"vphase_{key}": value for key, value in control_points(settings, entry).items()}
        entry |= {"free_low_ghz": low / 1e9, "free_high_ghz": high / 1e9, "estimate": only == "coarse"}
        write(corner, entry)
    except (bench.BenchError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vcoarse = {entry['vcoarse']:.4f}")
    print(f"vphase_plus = {entry['vphase_plus']:.4f}")
    print(f"vphase_minus = {entry['vphase_minus']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
