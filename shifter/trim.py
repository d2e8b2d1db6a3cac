"""Trim search: the coarse tune that centres the fine range on 8 GHz, mid-range, and the published ends."""

import concurrent.futures
import fcntl
import os
import sys
import tomllib

import numpy as np

from . import bench, measure

SECANT_STEPS = 5
TOLERANCE_HZ = 2e6
END_DEG = 130.0
POINT_STEP = 0.04
POINT_REACH = 0.30
MID_LEVELS = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)


def search_coarse(settings, start):
    """Secant search on the mean of the two free-running frequencies; it rises with vcoarse."""
    tried = []

    def centre_error(vcoarse):
        low, high = bench.free_running(settings, vcoarse, f"free{len(tried)}")
        tried.append((vcoarse, low, high))
        print(f"# vcoarse {vcoarse:.4f} V: {low / 1e9:.4f} GHz at {bench.LOW} V, {high / 1e9:.4f} GHz at {bench.HIGH} V")
        return (low + high) / 2 - bench.F_REF

    # the bank moves the cores about 4 GHz/V, so 20 mV brackets a good start
    guesses = [start, start + 0.02]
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


def free_running_curve(settings, vcoarse, levels, first=bench.FREE_FIRST_SETTLE, settle=6e-9, span=4e-9):
    """Free-running frequency at each vphase level of one staircase run, with the reference at zero amplitude."""
    points, windows, stop = bench.staircase(levels, first_settle=first, settle=settle, window=span)
    wave = bench.run_deck("curve", settings["SIGNOFF_DIR"], {"vcoarse": vcoarse, "ref_emf": 0.0}, points, stop, settings,
                          powered=True)
    return [measure.free_running_frequency(bench.between(wave, start, finish), tail_fraction=1.0) for start, finish in windows]


def search_mid(settings, vcoarse):
    """The vphase at which the cores run free at exactly 8 GHz, by interpolation over MID_LEVELS."""
    frequencies = free_running_curve(settings, vcoarse, MID_LEVELS)
    print("# free-running: " + ", ".join(f"{level:.2f} V {frequency / 1e9:.4f} GHz" for level, frequency in zip(MID_LEVELS, frequencies)))
    error = np.asarray(frequencies) - bench.F_REF
    # the frequency rises with vphase, because the varactor gates then see less inversion
    if not (np.diff(error) > 0).all() or not error[0] < 0 < error[-1]:
        raise bench.BenchError(f"the free-running frequency does not rise through 8 GHz between {MID_LEVELS[0]} and {MID_LEVELS[-1]} V")
    return float(np.interp(0.0, error, MID_LEVELS))


def control_points(settings, entry):
    """vphase values that turn the output by END_DEG either side of mid-range, from two half-sweeps."""
    found = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sweeps = dict(zip(("down", "up"), pool.map(lambda way: bench.half_sweep(settings, entry, way, step=POINT_STEP, reach=POINT_REACH), ("down", "up"))))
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
        if abs(relative[-1]) < END_DEG:
            raise bench.BenchError(f"the {direction} sweep reaches only {relative[-1]:.0f} deg while locked")
        found["high" if sign > 0 else "low"] = float(np.interp(END_DEG, sign * relative, levels))
    if set(found) != {"high", "low"}:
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
    lines = ["# Coarse tune, mid-range control and the ends of the published control range for each corner.",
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
            mid = search_mid(settings, vcoarse)
            entry = {"vcoarse": vcoarse, "vphase_mid": mid, "vphase_low": mid, "vphase_high": mid,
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
    for key in ("vphase_mid", "vphase_low", "vphase_high"):
        print(f"{key} = {entry[key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
