"""Plots of the phase bench from a signoff run: output phase and 8 GHz rejection against vphase."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

POINT = re.compile(r"^# vphase (\S+) V: locked (True|False), out phase (\S+) deg, (\S+) dBm, 8 GHz (\S+) dB, 16 GHz (\S+) dB$")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def sweep(log):
    """The points of both half-sweeps, mid-range first, as (vphase, locked, phase, dbm, reject_8g)."""
    if not log.is_file():
        raise SystemExit(f"error: {log}: no phase bench log")
    points = [POINT.match(line) for line in log.read_text().splitlines() if line.startswith("# vphase")]
    if not points or not all(points):
        raise SystemExit(f"error: {log}: no phase bench points, or a line that does not parse")
    rows = [(float(m[1]), m[2] == "True", float(m[3]), float(m[4]), float(m[5])) for m in points]
    half = len(rows) // 2
    down, up = rows[:half], rows[half:]
    ordered = down[::-1] + up[1:]
    phase = np.degrees(np.unwrap(np.radians([row[2] for row in ordered])))
    phase -= phase[len(down) - 1]
    return [(*row[:2], value, *row[3:]) for row, value in zip(ordered, phase)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shifter.plot")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/phase_shifter")
    parser.add_argument("output", help="the PNG to write")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        rows = sweep(Path(args.run) / "spec" / "phase" / corner / "command.log")
        vphase = [row[0] for row in rows]
        upper.plot(vphase, [row[2] for row in rows], marker="o", label=corner)
        lower.plot(vphase, [row[4] for row in rows], marker="o", label=corner)
    upper.set_ylabel("output phase from mid-range (deg)")
    lower.set_ylabel("8 GHz rejection (dB)")
    lower.axhline(20, color="grey", linestyle="--")
    lower.set_xlabel("vphase (V)")
    upper.legend()
    for axes in (upper, lower):
        axes.grid(True)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
