"""Writes the coarse-tune values of the trim table as an ngspice function for the block benches."""

import sys
import tomllib
from pathlib import Path

from . import bench

LIMITS = bench.ROOT / "signoff" / "phase_shifter.limits.toml"


def corner_conditions(path=LIMITS):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    conditions = {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in corners}
    if len(set(conditions.values())) != len(conditions):
        raise bench.BenchError(f"{path}: two corners share vdd and temp, so a deck cannot tell them apart")
    return conditions


def function_text(table, conditions):
    # a deck sees only vdd and the temperature, so each corner is found by those two
    choices = []
    for name, (vdd, temp) in conditions.items():
        if name in table:
            vcoarse = table[name].get("vcoarse")
            if not isinstance(vcoarse, (int, float)):
                raise bench.BenchError(f"{bench.TRIM}: corner {name} lacks a number for vcoarse")
            choices.append(f"abs(supply - {vdd:g}) < 1m && abs(temperature - ({temp:g})) < 0.01 ? {vcoarse:g}")
    # -1 marks a corner with no entry, which the benches refuse
    body = " : ".join([*choices, "-1"])
    return "\n".join(["* coarse tune of each corner, written from signoff/trim.toml by make",
                      f".func vcoarse_trim(supply, temperature) {{{body}}}", ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m shifter.trim_spice OUTPUT", file=sys.stderr)
        return 2
    try:
        table = tomllib.loads(bench.TRIM.read_text())
        Path(argv[0]).write_text(function_text(table, corner_conditions()))
    except (OSError, tomllib.TOMLDecodeError, KeyError, bench.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
