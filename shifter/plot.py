"""Plots for the datasheet: the phase bench of a signoff run, with the model's dense sweep beside it."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import model

POINT = re.compile(r"^# vphase (\S+) V: locked (True|False), out phase (\S+) deg, (\S+) dBm, 8 GHz (\S+) dB, 16 GHz (\S+) dB$")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:green")))
MODEL_STEP = 0.001


def sweep(log):
    """The points of both half-sweeps, down end first, as (vphase, locked, phase from mid, dbm, 8 GHz, 16 GHz)."""
    if not log.is_file():
        raise SystemExit(f"error: {log}: no phase bench log")
    points = [POINT.match(line) for line in log.read_text().splitlines() if line.startswith("# vphase")]
    if not points or not all(points):
        raise SystemExit(f"error: {log}: no phase bench points, or a line that does not parse")
    rows = [(float(m[1]), m[2] == "True", float(m[3]), float(m[4]), float(m[5]), float(m[6])) for m in points]
    half = len(rows) // 2
    down, up = rows[:half], rows[half:]
    ordered = down[::-1] + up[1:]
    phase = np.degrees(np.unwrap(np.radians([row[2] for row in ordered])))
    phase -= phase[len(down) - 1]
    return [(*row[:2], value, *row[3:]) for row, value in zip(ordered, phase)]


def model_sweep(path, mid):
    """The model's locked points at 1 mV steps, output phase taken from its value at mid-range."""
    parameters = model.load(path)
    low, high = parameters.vphase_v[0], parameters.vphase_v[-1]
    count = int(round((high - low) / MODEL_STEP)) + 1
    grid = np.minimum(low + MODEL_STEP * np.arange(count), high)
    results = [result for result in model.sweep(parameters, grid) if result.locked]
    if not results:
        raise SystemExit(f"error: {path}: the model locks nowhere")
    vphase = np.array([result.vphase_v for result in results])
    phase = np.degrees(np.unwrap(np.radians([result.output_phase_deg for result in results])))
    phase -= np.interp(mid, vphase, phase)
    return vphase, phase


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shifter.plot")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/phase_shifter")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--model", help="a folder of model parameter files, one CORNER.toml for each corner")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, middle, lower) = pyplot.subplots(3, 1, figsize=(6, 8.5), sharex=True)
    for corner in CORNERS:
        rows = sweep(Path(args.run) / "spec" / "phase" / corner / "command.log")
        colour = COLOURS[corner]
        vphase = [row[0] for row in rows]
        # steps the bench reads as unlocked are drawn hollow
        for locked, face in ((True, colour), (False, "none")):
            chosen = [row for row in rows if row[1] == locked]
            label = corner if locked else None
            upper.plot([row[0] for row in chosen], [row[2] for row in chosen], marker="o", linestyle="none", color=colour,
                       markerfacecolor=face, label=label)
            middle.plot([row[0] for row in chosen], [row[4] for row in chosen], marker="o", linestyle="none", color=colour,
                        markerfacecolor=face)
            middle.plot([row[0] for row in chosen], [row[5] for row in chosen], marker="x", linestyle="none", color=colour)
        lower.plot(vphase, [row[3] for row in rows], marker="o", color=colour)
        if args.model:
            mid = vphase[[row[2] for row in rows].index(0.0)]
            model_vphase, model_phase = model_sweep(Path(args.model) / f"{corner}.toml", mid)
            upper.plot(model_vphase, model_phase, color=colour, linewidth=1)
    upper.set_ylabel("output phase from mid-range (deg)")
    middle.set_ylabel("rejection, 8 GHz (o) and 16 GHz (x) (dB)")
    middle.axhline(20, color="grey", linestyle="--")
    lower.set_ylabel("output power (dBm)")
    lower.set_xlabel("vphase (V)")
    upper.legend(title="points: transistors" + (", lines: model" if args.model else ""), loc="upper left", fontsize="small")
    for axes in (upper, middle, lower):
        axes.grid(True)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
