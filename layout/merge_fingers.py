"""Merges the fingers of Magic's flat extraction back into multi-finger transistors.

Besides being slow, single fingers do not simulate as the drawn device: the kit divides
a transistor's outer fringe capacitance by its finger count, so each single finger
carries the fringe of a whole transistor.

Each transistor is kept as GROUPS interleaved groups of fingers. The kit draws one length
error (2 nm sigma) for every instance whatever its finger count, so a transistor merged into
one instance would carry a single finger's length error on all its fingers, while the
fingers of the drawn device vary on their own. Four groups halve that error, and each extra
group adds one outer fringe that the drawn device does not have.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", re.I)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
GROUPS = 4


class MergeError(RuntimeError):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or not MOS.fullmatch(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{words[0]}: {word!r} is no key=value")
        values[key.lower()] = value
    return {"name": words[0], "nets": words[1:5], "model": words[5], "values": values}


def merge(fingers, groups=1):
    """One line for each of groups interleaved groups of the fingers, with the transistor's
    diffusion shared out by width."""
    first = fingers[0]
    drain, gate, source, bulk = first["nets"]
    totals = dict.fromkeys(SUMMED, 0.0)
    kept = {key: value for key, value in first["values"].items() if key not in (*SUMMED, "l", "m")}
    for finger in fingers:
        name, values = finger["name"], finger["values"]
        if number(values.get("m", "1"), name) != 1:
            raise MergeError(f"{name} has m={values['m']}; only single fingers are merged")
        others = {key: value for key, value in values.items() if key not in (*SUMMED, "l", "m")}
        if others != kept:
            raise MergeError(f"{name} differs from {first['name']} in {sorted(set(others.items()) ^ set(kept.items()))}")
        if "w" not in values:
            raise MergeError(f"{name} has no w")
        totals["w"] += number(values["w"], name)
        totals["ng"] += number(values.get("ng", "1"), name)
        swapped = finger["nets"][0] != drain
        for side, other in (("ad", "as"), ("pd", "ps")):
            here, there = (other, side) if swapped else (side, other)
            totals[side] += number(values.get(here, "0"), name)
            totals[other] += number(values.get(there, "0"), name)

    # drain and source on one net (a varactor): split the diffusion evenly, because the kit model
    # takes a source area of zero as 'not given' and then puts its own estimate on both sides
    if drain == source:
        for side, other in (("ad", "as"), ("pd", "ps")):
            totals[side] = totals[other] = (totals[side] + totals[other]) / 2
    for key in ("ad", "as"):
        if totals[key] <= 0:
            raise MergeError(f"the fingers of {first['name']} ({drain} {gate} {source}) have no {key}")

    lines = []
    for index in range(min(groups, len(fingers))):
        part = fingers[index::groups]
        width = sum(number(finger["values"]["w"], finger["name"]) for finger in part)
        share = width / totals["w"]
        words = [part[0]["name"], drain, gate, source, bulk, first["model"],
                 f"w={width * 1e6:.6g}u", f"l={first['values']['l']}", f"ng={len(part)}",
                 f"ad={totals['ad'] * share * 1e12:.6g}p", f"as={totals['as'] * share * 1e12:.6g}p",
                 f"pd={totals['pd'] * share * 1e6:.6g}u", f"ps={totals['ps'] * share * 1e6:.6g}u",
                 *(f"{key}={value}" for key, value in kept.items())]
        lines.append(" ".join(words))
    return "\n".join(lines)


def merged_netlist(text, groups=GROUPS):
    lines, transistors = [], {}
    for line in joined_lines(text):
        device = parse_mos(line) if line[:1] in "xX" else None
        if device is None:
            lines.append(line)
            continue
        if "l" not in device["values"]:
            raise MergeError(f"{device['name']} has no l")
        drain, gate, source, bulk = device["nets"]
        key = (device["model"].lower(), device["values"]["l"], gate, bulk, frozenset((drain, source)))
        if key not in transistors:
            transistors[key] = []
            lines.append(key)
        transistors[key].append(device)
    if not transistors:
        raise MergeError("no transistor found")
    out = [merge(transistors[line], groups) if isinstance(line, tuple) else line for line in lines]
    count = sum(len(fingers) for fingers in transistors.values())
    instances = sum(min(groups, len(fingers)) for fingers in transistors.values())
    return "\n".join(out) + "\n", count, len(transistors), instances


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        if not re.search(r"(?im)^\.subckt\s", text):
            raise MergeError("no .subckt in it")
        merged, fingers, devices, instances = merged_netlist(text)
    except (OSError, MergeError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {fingers} fingers merged into {devices} transistors of up to {GROUPS} groups ({instances} instances) by layout/merge_fingers.py\n"
    target.write_text(merged.replace("\n", "\n" + header, 1) if merged.startswith("*") else header + merged)
    print(f"{target}: {fingers} fingers merged into {devices} transistors, {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
