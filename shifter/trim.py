"""Trim search: the coarse-tune value that centres the fine range on 8 GHz, and the +-120 degree control points."""

import concurrent.futures
import fcntl
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import bench, measure

SECANT_STEPS = 5
TOLERANCE_HZ = 2e6
TARGET_DEG = 120.0


def search_coarse(settings, start):
    """Secant search on the mean of the two free-running frequencies; it rises as vcoarse falls."""
    tried = []

    def centre_error(vcoarse):
        low, high = bench.free_running(settings, vcoarse, f"free{len(tried)}")
        tried.append((vcoarse, low, high))
        print(f"# vcoarse {vcoarse:.4f} V: {low / 1e9:.4f} GHz at {bench.LOW} V, {high / 1e9:.4f} GHz at {bench.HIGH} V")
        return (low + high) / 2 - bench.F_REF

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
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweeps = dict(zip(("down", "up"), pool.map(lambda way: bench.half_sweep(settings, entry, way), ("down", "up"))))
    for direction, swept in sweeps.items():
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
        print(f"# {direction}: {', '.join(f'{level:.3f} V {phase:.0f} deg' for level, phase in zip(levels, relative))}")
        sign = 1 if relative[-1] > 0 else -1
        if abs(relative[-1]) < TARGET_DEG:
            raise bench.BenchError(f"the {direction} sweep reaches only {relative[-1]:.0f} deg while locked")
        found["plus" if sign > 0 else "minus"] = float(np.interp(TARGET_DEG, sign * relative, levels))
    if set(found) != {"plus", "minus"}:
        raise bench.BenchError("both half-sweeps turn the output phase the same way")
    return found


def write(corner, entry):
    # corners searched side by side update the one table in turn
    with open(bench.TRIM.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        table = tomllib.loads(bench.TRIM.read_text()) if bench.TRIM.exists() else {}
        table[corner] = entry
        bench.TRIM.write_text(table_text(table))


def table_text(table):
    lines = ["# Coarse tune and the +-120 degree control points for each corner.",
             "# Written by `make trim` (python3 -m shifter.trim through signoff sim); entries marked",
             "# estimate = true were not searched at their corner.", ""]
    for name, values in table.items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {str(value).lower() if isinstance(value, bool) else round(value, 4)}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def main():
    try:
        settings = bench.environment()
        corner = settings["SIGNOFF_CORNER"]
        try:
            start = float(os.environ.get("TRIM_START", "0.6"))
        except ValueError:
            raise bench.BenchError(f"TRIM_START is {os.environ['TRIM_START']!r}, not a voltage") from None
        only = os.environ.get("TRIM_ONLY", "")
        if only not in ("", "coarse", "points"):
            raise bench.BenchError(f"TRIM_ONLY is {only!r}; it takes coarse, points or nothing")
        if only == "points":
            entry = dict(bench.trim(corner))
        else:
            vcoarse, low, high = search_coarse(settings, start)
            entry = {"vcoarse": vcoarse, "vphase_plus": 0.55, "vphase_minus": 0.55,
                     "free_low_ghz": low / 1e9, "free_high_ghz": high / 1e9, "estimate": True}
            # the coarse value stands even when the control points are not found
            write(corner, entry)
        if only != "coarse":
            entry |= {f"vphase_{key}": value for key, value in control_points(settings, entry).items()}
        entry["estimate"] = only == "coarse"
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
