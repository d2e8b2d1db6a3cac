"""Command benches: write the run deck from a bench deck, run ngspice, print the figures."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "signoff" / "trim.toml"
START = ROOT / "signoff" / "tank_start.toml"
DECK = ROOT / "benches" / "phase_shifter_tb.sp"

LOW, HIGH = 0.10, 1.00
F_REF = 8e9
STEP = 0.05
REACH = 0.30
FIRST_SETTLE = 30e-9
SETTLE = 15e-9
JUMP_SETTLE = 20e-9
PUSH_SETTLE = 40e-9
FREE_FIRST_SETTLE = 10e-9
FREE_JUMP_SETTLE = 10e-9
PUSH_STEP_V = 0.010
WINDOW = 5e-9
EDGE = 100e-12
# control and supply edges start this far off the tank noise sources' 50 ps grid: an edge that
# lands on a grid point a rounding error away stops ngspice with 'timestep too small'
GRID_OFFSET = 3e-12
NOISE_GRID = 50e-12

# tank start: each core's differential voltage is held at zero, then on its settled waveform
# from its first voltage peak, and let go once every core has passed a peak
START_SIEMENS = 1.0
START_EDGE = 0.1e-12
START_HOLD = 10e-12
START_GRID_MARGIN = 1e-12
START_SWING_V = (0.05, 1.0)
START_SPACING_DEG = 20.0

# trapezoidal integration at 2 ps gives the free-running frequency of gear at 1 ps within
# 0.15 MHz, at two thirds of the CPU, and the trim table was searched with gear at 1 ps
METHOD = "trap"
MAX_STEP = 2e-12
NGSPICE_ERRORS = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*singular matrix.*|.*simulation interrupted.*|.*aborted.*)$")
# ngspice's note when gmin or source stepping has found the operating point after the plain
# Newton start failed; a singular matrix printed before it was the start's, not the circuit's
OP_STEPPING_DONE = re.compile(r"(?im)^note: .*stepping completed.*$")


TRIM_KEYS = ("vcoarse", "vphase_mid", "vphase_low", "vphase_high")


class BenchError(RuntimeError):
    pass


def environment():
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {name: os.environ[name] for name in wanted}


def corner_entry(path, corner, what):
    """The table of a TOML file at path for one corner; what names the file in errors."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if corner not in table:
        raise BenchError(f"{path}: no entry for corner {corner!r} (it has {', '.join(table) or 'none'})")
    return table[corner]


def trim(corner, path=TRIM):
    entry = corner_entry(path, corner, "trim table")
    for key in TRIM_KEYS:
        if not isinstance(entry.get(key), (int, float)):
            raise BenchError(f"{path}: corner {corner} lacks a number for {key}")
    return entry


def tank_start(corner, path=START):
    """Settled swing per side (V) and phase against the reference source (deg) of the three cores."""
    entry = corner_entry(path, corner, "tank start table")

    values = {}
    for key in ("swing_v", "phase_deg"):
        row = entry.get(key)
        if (not isinstance(row, list) or len(row) != 3
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row)):
            raise BenchError(f"{path}: corner {corner} needs {key} as three numbers, one for each core")
        values[key] = [float(value) for value in row]
    swings, phases = values["swing_v"], values["phase_deg"]

    low, high = START_SWING_V
    if not all(low <= swing <= high for swing in swings):
        raise BenchError(f"{path}: corner {corner} swing_v {swings} lies outside {low} to {high} V")
    spacings = [measure.wrap_deg(phases[(index + 1) % 3] - phases[index]) for index in range(3)]
    if not any(all(abs(measure.wrap_deg(rotation * spacing - 120.0)) <= START_SPACING_DEG for spacing in spacings)
               for rotation in (1, -1)):
        raise BenchError(f"{path}: corner {corner} phase_deg {phases} does not space the cores 120 degrees apart")
    return swings, phases


def off_grid(time, period=1 / F_REF, earliest=3e-12):
    """time, moved on by whole periods until it is clear of time zero and of the noise grid."""
    while True:
        near = time % NOISE_GRID
        if time >= earliest and START_GRID_MARGIN < near < NOISE_GRID - START_GRID_MARGIN:
            return time
        time += period


def start_lines(swings, phases, frequency=F_REF):
    """Deck lines that start the tanks on their settled waveforms after the operating point.

    A node .ic cannot do it, because in the operating point each half winding is a short from
    its tank node to vdd, so a held swing drives some 80 mA through the winding loss, and the
    voltages alone cannot tell cores 2 and 3 apart. Each core is clamped instead from its first
    voltage peak on, where its winding carries only the DC current of the operating point.
    """
    period = 1 / frequency
    lines, peaks = [], []
    for core, (swing, phase) in enumerate(zip(swings, phases), 1):
        # phase against the reference, a sine, so a cosine phase of phase - 90 at time zero
        angle = phase - 90.0
        peak = off_grid((-angle / 360.0) % 1.0 * period)
        peaks.append(peak)
        p, n = f"xdut.p{core}", f"xdut.n{core}"
        lines += [f"vstartwave{core} startwave{core} 0 sin(0 {2 * swing:.6g} {frequency:.9g} 0 0 {angle + 90.0:.6g})",
                  f"vstartgate{core} startgate{core} 0 pwl(0 0 {peak:.9g} 0 {peak + START_EDGE:.9g} 1)",
                  f"bstart{core} {n} {p} i = {START_SIEMENS:g} * v(starthold) * "
                  f"(v(startgate{core}) * v(startwave{core}) - v({p}) + v({n}))"]
    release = off_grid(max(peaks) + START_HOLD)
    lines.append(f"vstarthold starthold 0 pwl(0 1 {release:.9g} 1 {release + START_EDGE:.9g} 0)")
    return "\n".join(lines)


def staircase(levels, first_settle=FIRST_SETTLE, settle=SETTLE, window=WINDOW, edge=EDGE):
    """PWL points for vphase and the measurement window of each level."""
    points, windows, time = [(0.0, levels[0])], [], 0.0
    for index, level in enumerate(levels):
        if index:
            points += [(time + GRID_OFFSET, levels[index - 1]), (time + GRID_OFFSET + edge, level)]
        time += first_settle if index == 0 else settle
        windows.append((time, time + window))
        time += window
    points.append((time, levels[-1]))
    return points, windows, time


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def supply_pwl(step_at=None, step_v=PUSH_STEP_V, ramp=1e-9, edge=1e-9):
    """vdd ramped up in ramp (on from the start where ramp is None), and stepped by step_v in edge at step_at where given."""
    points = ["0 {vdd}"] if ramp is None else ["0 0", f"{ramp:.6g} {{vdd}}"]
    if step_at is not None:
        start = step_at + GRID_OFFSET
        points += [f"{start:.6g} {{vdd}}", f"{start + edge:.6g} {{vdd+{step_v:.6g}}}"]
    return "pwl(" + " ".join(points) + ")"


def fill(deck, substitutions):
    """The deck's title line and body with $ROOT and each @KEY@ replaced; a missing key is an error."""
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    for key, value in substitutions.items():
        if key not in body:
            raise BenchError(f"{deck} has no {key}")
        body = body.replace(key, value)
    return title, body


def ngspice_errors(text):
    """Error lines of an ngspice log.

    A singular matrix at the operating point's first Newton step (a node held only by gates
    of devices that the all-zero start leaves off) is not an error when ngspice then completed
    the operating point by stepping; any singular matrix after that note still is.
    """
    stepped = OP_STEPPING_DONE.search(text)
    return [match.group(0) for match in NGSPICE_ERRORS.finditer(text)
            if not (stepped and match.start() < stepped.start() and "singular matrix" in match.group(0).lower())]


def simulate(name, folder, title, body, params, settings, method=METHOD):
    """Run one deck in FOLDER after the signoff header and netlist; return its log text.

    method None keeps the configuration's gear.
    """
    folder = Path(folder)
    lines = [title,
             f'.include "{settings["SIGNOFF_HEADER"]}"',
             f'.include "{settings["SIGNOFF_NETLIST"]}"',
             *([f".options method={method}"] if method else []),
             *(f".param {key}={value:.6g}" for key, value in params.items()),
             body]
    (folder / f"{name}.sp").write_text("\n".join(lines))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = ngspice_errors(text)
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    return text


def waveforms(folder, name, stop):
    wave = measure.read_waveforms(Path(folder) / f"{name}.txt")
    if wave["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: the run stopped at {wave['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return wave


def run_deck(name, folder, params, vphase, stop, settings, step=MAX_STEP, supply_step=None, powered=False, method=METHOD,
             extra=""):
    """Write the testbench with this run's parameters and run ngspice in FOLDER; return the waveforms.

    A powered run starts from the operating point with vdd and iref on, where the bias has
    settled, and its tanks start on the corner's settled waveforms, so a locked run needs no
    power-up. supply_step steps vdd by PUSH_STEP_V at that time. extra holds bench-only
    element lines. method None keeps the configuration's gear.
    """
    start = start_lines(*tank_start(settings["SIGNOFF_CORNER"])) if powered else ""
    title, body = fill(DECK, {"@EXTRA@": extra, "@START@": start, "@DATA@": f"{name}.txt", "@VPHASE@": pwl(vphase),
                              "@STOP@": f"{stop:.6g}",
                              "@STEP@": f"{step:.6g}",
                              "@SUPPLY@": supply_pwl(step_at=supply_step, ramp=None if powered else 1e-9),
                              "@IREF@": "dc {iref}" if powered else "pwl(0 0 1n {iref})"})
    simulate(name, folder, title, body, params, settings, method)
    return waveforms(folder, name, stop)


def mean_in(wave, column, start, stop):
    time, values = wave["time"], wave[column]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no {column} samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def settings_of(entry, emf):
    return {"vcoarse": entry["vcoarse"], "ref_emf": emf}


def reference_emf(dbm=-5.0, ohm=50.0):
    """Open-circuit amplitude of a source of ohm that offers dbm to a matched load."""
    return 2 * math.sqrt(2 * ohm * 10 ** (dbm / 10) * 1e-3)


def corner_number(name):
    """A number that signoff sets for the corner, such as SIGNOFF_VDD or SIGNOFF_TEMP."""
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise BenchError(f"{name} is not set to a number") from None


def corner_vdd():
    return corner_number("SIGNOFF_VDD")


def between(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    return measure.Waveforms({name: values[inside] for name, values in wave.items()}, wave.source)


def free_running(settings, vcoarse, name, settle_low=FREE_FIRST_SETTLE, settle_high=FREE_JUMP_SETTLE, span=WINDOW):
    """Free-running core frequency at vphase = LOW and then HIGH, with the reference at zero amplitude."""
    switch = settle_low + span
    stop = switch + settle_high + span
    points = [(0.0, LOW), (switch + GRID_OFFSET, LOW), (switch + GRID_OFFSET + EDGE, HIGH), (stop, HIGH)]
    wave = run_deck(name, settings["SIGNOFF_DIR"], {"vcoarse": vcoarse, "ref_emf": 0.0}, points, stop, settings, powered=True)
    return (measure.free_running_frequency(between(wave, settle_low, switch), tail_fraction=1.0),
            measure.free_running_frequency(between(wave, stop - span, stop), tail_fraction=1.0))


# benches

def centre(settings):
    low, high = free_running(settings, trim(settings["SIGNOFF_CORNER"])["vcoarse"], "centre")
    below, above = F_REF - low, high - F_REF
    report({"centre_error_mhz": abs((low + high) / 2 - F_REF) / 1e6,
            "reach_low_mhz": below / 1e6,
            "reach_high_mhz": above / 1e6,
            "reach_balance": min(below, above) / max(below, above) if min(below, above) > 0 else 0.0})


def lock(settings):
    entry, vdd = trim(settings["SIGNOFF_CORNER"]), corner_vdd()
    points, windows, stop = staircase([entry["vphase_mid"]], window=2 * WINDOW)
    start, end = windows[0]
    wave = run_deck("lock", settings["SIGNOFF_DIR"], settings_of(entry, reference_emf()), points, stop, settings, powered=True)
    figures = measure.window_figures(wave, start, end)
    swing = {f"swing{core}_v": figures["amplitude"][f"core{core}"] / 2 for core in (1, 2, 3)}
    # against the reference source, a sine, which is the form of tank_start
    spectra = measure.cycle_dft(wave, start, end, measure.CORES)
    phase = {f"phase{core}_deg": measure.wrap_deg(math.degrees(np.angle(spectra[f"core{core}"][0])) + 90.0) for core in (1, 2, 3)}
    report({"frequency_error_mhz": measure.frequency_error_mhz(wave, start, end),
            "supply_mw": 1e3 * vdd * mean_in(wave, "isupply", start, end),
            "iref_headroom_v": mean_in(wave, "supply", start, end) - mean_in(wave, "irefpin", start, end),
            "drift_deg": measure.drift_deg(wave, start, end),
            "pout_dbm": figures["pout_dbm"],
            "spacing_error_deg": figures["spacing_error_deg"],
            "spacing_offset_deg": abs(figures["spacing_error_deg"]),
            "core1_offset_deg": figures["core1_offset_deg"],
            **swing, **phase})


def half_sweep(settings, entry, direction, step=STEP, reach=REACH):
    """One staircase outward from mid-range, to the end of the control range or reach volts from mid."""
    mid = entry["vphase_mid"]
    end = max(LOW, mid - reach) if direction == "down" else min(HIGH, mid + reach)
    count = math.ceil(round(abs(end - mid) / step, 6))
    levels = [mid + (end - mid) * index / count for index in range(count + 1)]
    points, windows, stop = staircase(levels)
    folder = Path(settings["SIGNOFF_DIR"]) / direction
    folder.mkdir(exist_ok=True)
    wave = run_deck(f"phase_{direction}", folder, settings_of(entry, reference_emf()), points, stop, settings, powered=True)
    swept = []
    for level, (start, finish) in zip(levels, windows):
        figures = measure.window_figures(wave, start, finish)
        swept.append(figures | {"vphase": level, "locked": measure.is_locked(wave, start, finish)})
    return swept


def phase(settings):
    entry = trim(settings["SIGNOFF_CORNER"])
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        down, up = pool.map(lambda direction: half_sweep(settings, entry, direction), ("down", "up"))
    span, used = measure.locked_range_deg(down, up)
    for point in down + up:
        print(f"# vphase {point['vphase']:.3f} V: locked {point['locked']}, out phase {point['out_phase_deg']:.1f} deg, "
              f"{point['pout_dbm']:.2f} dBm, 8 GHz {point['reject_8g_db']:.1f} dB, 16 GHz {point['reject_16g_db']:.1f} dB")
    # with no locked point the mid-range point stands for every figure, so that each fails plainly
    judged = used or [down[0]]
    powers = [point["pout_dbm"] for point in judged]
    report({"range_deg": span,
            "pout_min_dbm": min(powers),
            "pout_ripple_db": max(powers) - min(powers),
            "reject_8g_db": min(point["reject_8g_db"] for point in judged) if used else 0.0,
            "reject_16g_db": min(point["reject_16g_db"] for point in judged) if used else 0.0,
            "locked_points": len(used)})


def published_points(settings, entry, name):
    """Mid-range, then the upper end, then across the whole range to the lower end, from one power-up.

    Returns (locked, figures, phase) for each point, the phase being the unwrapped output phase
    against three times the reference, so that differences between points carry no wrap.
    """
    levels = [entry["vphase_mid"], entry["vphase_high"], entry["vphase_low"]]
    points, windows, stop = staircase(levels, settle=JUMP_SETTLE)
    wave = run_deck(name, settings["SIGNOFF_DIR"], settings_of(entry, reference_emf()), points, stop, settings, powered=True)
    track = measure.phase_track(wave, windows[0][0], windows[-1][1])
    return [(measure.is_locked(wave, *window), measure.window_figures(wave, *window), measure.track_mean_deg(track, *window))
            for window in windows]


def mismatch(settings):
    entry = trim(settings["SIGNOFF_CORNER"])
    names = ("mid", "high", "low")
    results = published_points(settings, entry, "mismatch")
    phases = [phase_deg for _, _, phase_deg in results]
    for (locked, figures, phase_deg), name in zip(results, names):
        print(f"# {name}: locked {locked}, out phase {phase_deg - phases[0]:.1f} deg from mid, spacing error "
              f"{figures['spacing_error_deg']:.2f} deg, 8 GHz {figures['reject_8g_db']:.1f} dB, 16 GHz {figures['reject_16g_db']:.1f} dB")
    every = all(locked for locked, _, _ in results)
    # an unlocked point prints a failing value, never a flattering one
    report({"spacing_error_deg": results[0][1]["spacing_error_deg"] if results[0][0] else 180.0,
            "reject_8g_db": min(figures["reject_8g_db"] if locked else 0.0 for locked, figures, _ in results),
            "reject_16g_db": min(figures["reject_16g_db"] if locked else 0.0 for locked, figures, _ in results),
            "locked_points": sum(locked for locked, _, _ in results),
            "span_deg": abs(phases[1] - phases[2]) if every else 0.0,
            "high_deg": phases[1] - phases[0],
            "low_deg": phases[2] - phases[0]})


def pushing(settings):
    entry = trim(settings["SIGNOFF_CORNER"])
    mid = entry["vphase_mid"]
    before = (FIRST_SETTLE, FIRST_SETTLE + WINDOW)
    after = (before[1] + PUSH_SETTLE, before[1] + PUSH_SETTLE + WINDOW)
    wave = run_deck("pushing", settings["SIGNOFF_DIR"], settings_of(entry, reference_emf()), [(0.0, mid), (after[1], mid)],
                    after[1], settings, supply_step=before[1], powered=True)
    locked = [measure.is_locked(wave, *window) for window in (before, after)]
    track = measure.phase_track(wave, before[0], after[1])
    change = measure.track_mean_deg(track, *after) - measure.track_mean_deg(track, *before)
    print(f"# vdd up {PUSH_STEP_V * 1e3:.0f} mV at {before[1] * 1e9:.0f} ns: locked before {locked[0]}, after {locked[1]}, "
          f"output turned {change:.2f} deg")
    report({"phase_change_deg": abs(change) if all(locked) else 180.0,
            "locked_after": float(locked[1])})


def startup(settings):
    entry, stop = trim(settings["SIGNOFF_CORNER"]), 40e-9
    mid = entry["vphase_mid"]
    # gear at 0.5 ps, because a start-up that ends in the wrong mode drives the amplifier bases 0.9 V
    # past vdd, where ngspice stops with 'timestep too small' at 1 ps
    wave = run_deck("startup", settings["SIGNOFF_DIR"], settings_of(entry, 0.0), [(0.0, mid), (stop, mid)], stop, settings,
                    step=0.5e-12, method=None)
    settled = measure.settle_time_ns(wave)
    if settled["never"]:
        print(f"# the cores never settled into the 120 degree mode in {stop * 1e9:.0f} ns; settle_ns is the run length, a lower bound")
    report({"settle_ns": settled["settle_ns"]})


BENCHES = {"centre": centre, "lock": lock, "phase": phase, "mismatch": mismatch, "pushing": pushing, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shifter.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](environment())
    except (BenchError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
