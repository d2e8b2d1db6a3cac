"""Block simulations that give the Adler model its parameters, and the model bench."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, model

SINGLE_CORE = bench.ROOT / "benches" / "single_core_tb.sp"
RING = bench.ROOT / "benches" / "ring_tb.sp"
HARMONICS = bench.ROOT / "benches" / "output_harmonics_tb.sp"
NOISE = bench.ROOT / "benches" / "core_noise_tb.sp"
SINGLE_STOP = 30e-9
SINGLE_WINDOW = 5e-9
HARMONICS_STOP = 20e-9
# 1 fF on each node of core 2 lowers its own frequency by about 10 MHz
STIFFNESS_PROBE_F = 1e-15

# the 8 GHz reference of the phase-noise estimate, an assumed synthesizer and not a bench result
# (the testbench's source is noiseless): a system replaces it with its own reference
REFERENCE_OFFSET_HZ = (1e4, 1e5, 1e6, 1e7)
REFERENCE_DBC_HZ = (-100.0, -110.0, -125.0, -145.0)

# free-running curve: the published points and a grid over the control range
CURVE = (0.10, 0.25, 0.55, 0.70, 0.85, 1.00)
FREE_FIRST = 35e-9
FREE_WINDOW = 4e-9
# a vphase step disturbs the varactor bias lines, whose loops settle in about 10 ns: after 3 ns
# the frequency still moved by 0.45 MHz between the halves of its window
FREE_SETTLE = 12e-9
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def printed(text, names, source):
    """Figures that a deck printed as 'name = value'."""
    found = {match[1]: match[2] for match in PRINTED.finditer(text)}
    figures = {}
    for name in names:
        if name not in found:
            raise bench.BenchError(f"{source}: no '{name} = ...' line in the log")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise bench.BenchError(f"{source}: '{name} = {found[name]}' is not a number") from None
        if not math.isfinite(figures[name]):
            raise bench.BenchError(f"{source}: {name} is {found[name]}")
    return figures


def single_core(settings, entry, vphase, name="single_core"):
    """Core 1 alone, free-running, and the injection current into held drains.

    The single-core Adler half range is I / (2 C A) with I the injected current per node,
    C the effective capacitance of a tank node at 8 GHz and A the fundamental per side.
    """
    folder = Path(settings["SIGNOFF_DIR"])
    title, body = bench.fill(SINGLE_CORE, {"@STOP@": f"{SINGLE_STOP:.6g}", "@STEP@": f"{bench.MAX_STEP:.6g}",
                                           "@DATA@": f"{name}.txt"})
    params = {"vcoarse": entry["vcoarse"], "vphase": vphase, "ref_emf": bench.reference_emf()}
    log = bench.simulate(name, folder, title, body, params, settings)
    capacitance = printed(log, ["tank_capacitance_ff"], folder / f"{name}.log")["tank_capacitance_ff"] * 1e-15
    if capacitance <= 0:
        raise bench.BenchError(f"{name}: tank capacitance of {capacitance * 1e15:.1f} fF")
    wave = bench.waveforms(folder, name, SINGLE_STOP)

    start, stop = SINGLE_STOP - SINGLE_WINDOW, SINGLE_STOP
    tone = measure.cycle_dft(wave, start, stop, ("injected", "ref"), harmonics=(1,))
    current, reference = tone["injected"][0], tone["ref"][0]
    frequency = measure.free_running_frequency(bench.between(wave, start, stop), tail_fraction=1.0)
    amplitude = abs(measure.cycle_dft(wave, start, stop - 10e-12, ("core1",), f_ref=frequency, harmonics=(1,))["core1"][0]) / 2
    lock = abs(current) / (2 * capacitance * amplitude) / (2 * math.pi)
    return {"injection_ua": abs(current) * 1e6,
            "injection_phase_deg": measure.wrap_deg(math.degrees(np.angle(current) - np.angle(reference))),
            "tank_capacitance_ff": capacitance * 1e15,
            "single_amplitude_v": amplitude,
            "single_frequency_ghz": frequency / 1e9,
            "single_lock_range_mhz": lock / 1e6,
            "lock_range_mhz": lock / 3 / 1e6}


def ring(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    title, body = bench.fill(RING, {})
    log = bench.simulate("ring", folder, title, body, {}, settings)
    return printed(log, ["ring_resistance_ohm", "ring_phase_deg"], folder / "ring.log")


def harmonics(settings, swing):
    """Amplitudes that one path carries to out at 8, 16 and 24 GHz, as ratios to the 24 GHz one in dB."""
    folder = Path(settings["SIGNOFF_DIR"])
    title, body = bench.fill(HARMONICS, {"@STOP@": f"{HARMONICS_STOP:.6g}", "@STEP@": f"{bench.MAX_STEP:.6g}",
                                         "@DATA@": "harmonics.txt"})
    bench.simulate("harmonics", folder, title, body, {"swing": swing}, settings)
    wave = bench.waveforms(folder, "harmonics", HARMONICS_STOP)
    out = measure.cycle_dft(wave, HARMONICS_STOP - SINGLE_WINDOW, HARMONICS_STOP, ("out",))["out"]
    return {"ratio_8g_db": measure.ratio_db(abs(out[0]), abs(out[2])),
            "ratio_16g_db": measure.ratio_db(abs(out[1]), abs(out[2]))}


def curve_levels(entry, grid=()):
    """The published points, and the grid above the upper end and below the lower end where given."""
    return ([entry["vphase_mid"], entry["vphase_high"]] + [level for level in grid if level > entry["vphase_high"]]
            + [level for level in grid if level < entry["vphase_low"]] + [entry["vphase_low"]])


def free_running_curve(settings, entry, levels, name="free_running", extra=""):
    """Free-running frequency of the three cores at each level, from one power-up, with each core's
    swing and the phase of the 24 GHz output against the cores' third harmonics. extra holds
    bench-only element lines, such as a probe load."""
    points, windows, stop = bench.staircase(levels, first_settle=FREE_FIRST, settle=FREE_SETTLE, window=FREE_WINDOW)
    wave = bench.run_deck(name, settings["SIGNOFF_DIR"], {"vcoarse": entry["vcoarse"], "ref_emf": 0.0},
                          points, stop, settings, powered=True, extra=extra)
    curve = {}
    for level, (start, end) in zip(levels, windows):
        middle = (start + end) / 2
        halves = [measure.free_running_frequency(bench.between(wave, *span), tail_fraction=1.0)
                  for span in ((start, middle), (middle, end))]
        frequency = measure.free_running_frequency(bench.between(wave, start, end), tail_fraction=1.0)
        spectra = measure.cycle_dft(wave, start, end - 10e-12, measure.CORES + ("out",), f_ref=frequency, harmonics=(1, 3))
        cores = [spectra[core][0] for core in measure.CORES]
        third = sum(np.exp(3j * np.angle(core)) for core in cores)
        spacing = measure.window_figures(wave, start, end - 10e-12, f_ref=frequency)["spacing_deg"]
        curve[level] = {"frequency_hz": frequency, "spacing_deg": spacing,
                        "drift_mhz": (halves[1] - halves[0]) / 1e6,
                        "amplitude_v": [abs(core) / 2 for core in cores],
                        "path_phase_deg": measure.wrap_deg(math.degrees(np.angle(spectra["out"][1]) - np.angle(third)))}
        print(f"# free-running at vphase {level:.4f} V: {frequency / 1e9:.6f} GHz, second half less first "
              f"{curve[level]['drift_mhz']:+.3f} MHz, swing {' '.join(f'{value:.4f}' for value in curve[level]['amplitude_v'])} V",
              flush=True)
    return curve


def ring_stiffness(settings, entry):
    """The ring's coupling as the cores feel it: core 2 is pulled off by a probe load, and the
    spacing moves by 2 delta / (3 K) either side of core 2 while the common frequency moves by delta / 3.

    Returns the free-running point at mid-range with the probe in place.
    """
    level = entry["vphase_mid"]
    probe = "\n".join(f"cprobe{side} xdut.{side}2 0 {STIFFNESS_PROBE_F:.6g}" for side in ("p", "n"))
    return free_running_curve(settings, entry, [level], "stiffness", extra=probe)[level]


def coupling_from_probe(free, probed):
    """K / 2 pi in Hz from the common frequency shift and the spacing change either side of core 2."""
    shift = abs(probed["frequency_hz"] - free["frequency_hz"])
    turns = [abs(math.radians(measure.wrap_deg(probed["spacing_deg"][key] - free["spacing_deg"][key])))
             for key in ("core2-core1", "core3-core2")]
    if min(turns) <= 0.0 or shift <= 0.0:
        raise bench.BenchError(f"the probe on core 2 moved the common frequency by {shift / 1e6:.3f} MHz and the "
                               f"spacings by {[math.degrees(turn) for turn in turns]} deg, which gives no coupling")
    return 2 * shift / (sum(turns) / 2)


def core_noise(settings, entry):
    folder = Path(settings["SIGNOFF_DIR"])
    title, body = bench.fill(NOISE, {})
    log = bench.simulate("core_noise", folder, title, body, {"vcoarse": entry["vcoarse"], "vphase_mid": entry["vphase_mid"]},
                         settings, method=None)
    return printed(log, ["noise_factor", "tank_q", "tank_rp_ohm"], folder / "core_noise.log")


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f"{value:.9g}"


def write_parameters(path, corner, sections, bench_name="model"):
    lines = [f"# Adler model parameters at {corner}, written by the {bench_name} bench from its block simulations",
             f"# (python3 -m shifter.parameters {bench_name}, run through signoff at this corner). Generated, not edited.",
             f'corner = "{corner}"', f"reference_hz = {bench.F_REF:.9g}"]
    for section, values in sections.items():
        lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def model_parameters(settings, entry, runs, workers=3):
    """Every block simulation of the model, run side by side; returns the sections of the parameter file.

    runs lists the free-running runs as lists of control levels, each run from its own power-up.
    """
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        curve_jobs = [pool.submit(free_running_curve, settings, entry, levels, f"free_running{index}")
                      for index, levels in enumerate(runs)]
        single_job = pool.submit(single_core, settings, entry, entry["vphase_mid"])
        stiffness_job = pool.submit(ring_stiffness, settings, entry)
        ring_job = pool.submit(ring, settings)
        noise_job = pool.submit(core_noise, settings, entry)
        curve = {level: point for job in curve_jobs for level, point in job.result().items()}
        single, probed, resistance, noise = single_job.result(), stiffness_job.result(), ring_job.result(), noise_job.result()
    mid = curve[entry["vphase_mid"]]
    # core 1's own tail line is set so that, locked at mid-range, it swings as far as the other two
    # (spacing_offset row); free-running it swings about 6 % less, without the injected current
    amplitudes = [(mid["amplitude_v"][1] + mid["amplitude_v"][2]) / 2, *mid["amplitude_v"][1:]]
    paths = harmonics(settings, amplitudes[0])

    # the injection current referred to core 1's swing in the ring, not to the single core's own
    capacitance = single["tank_capacitance_ff"] * 1e-15
    lock = single["injection_ua"] * 1e-6 / (2 * capacitance * amplitudes[0]) / (2 * math.pi)
    coupling_hz = coupling_from_probe(mid, probed)
    print(f"# ring coupling {coupling_hz / 1e9:.3f} GHz from the probe on core 2, against 1 / (2 R C) = "
          f"{1 / (2 * resistance['ring_resistance_ohm'] * capacitance) / (2 * math.pi) / 1e9:.3f} GHz "
          f"from the ring's {resistance['ring_resistance_ohm']:.1f} ohm", flush=True)
    levels = sorted(curve)
    return {"free_running": {"vphase": levels, "frequency_hz": [curve[level]["frequency_hz"] for level in levels]},
            "core": {"amplitude_v": amplitudes},
            "injection": {"lock_range_hz": lock, "phase_deg": single["injection_phase_deg"]},
            "ring": {"coupling_hz": coupling_hz, "resistance_ohm": resistance["ring_resistance_ohm"]},
            "output": {"phase_deg": mid["path_phase_deg"], **paths},
            "noise": {"tank_q": noise["tank_q"], "signal_power_w": amplitudes[0] ** 2 / (2 * noise["tank_rp_ohm"]),
                      "noise_factor": noise["noise_factor"], "temperature_k": 273.15 + bench.corner_number("SIGNOFF_TEMP"),
                      "flicker_corner_hz": 0.0},
            "reference_noise": {"offset_hz": list(REFERENCE_OFFSET_HZ), "dbc_hz": list(REFERENCE_DBC_HZ)},
            "control": {key: entry[key] for key in ("vphase_mid", "vphase_low", "vphase_high")}}


# benches

def lockrange(settings):
    entry = bench.trim(settings["SIGNOFF_CORNER"])
    bench.report(single_core(settings, entry, entry["vphase_mid"]))


def model_bench(settings):
    corner = settings["SIGNOFF_CORNER"]
    entry = bench.trim(corner)
    names = ("mid", "high", "low")
    levels = [entry[f"vphase_{name}"] for name in names]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        transistor_job = pool.submit(bench.published_points, settings, entry, "published")
        sections = model_parameters(settings, entry, [curve_levels(entry)])
        transistors = transistor_job.result()

    path = Path(settings["SIGNOFF_DIR"]) / "model_parameters.toml"
    write_parameters(path, corner, sections)
    parameters = model.load(path)
    predicted = [model.solve(parameters, level) for level in levels]

    differences = []
    for name, level, (locked, figures, phase_deg), result in zip(names, levels, transistors, predicted):
        if locked and result.locked:
            differences.append(abs(measure.wrap_deg(result.output_phase_deg - phase_deg)))
            print(f"# {name} (vphase {level:.4f} V): out phase transistors {measure.wrap_deg(phase_deg):.1f} deg, "
                  f"model {result.output_phase_deg:.1f} deg, spacing error {figures['spacing_error_deg']:.2f} and "
                  f"{result.spacing_error_deg:.2f} deg, 8 GHz rejection {figures['reject_8g_db']:.1f} and {result.reject_8g_db:.1f} dB")
        else:
            # an unlocked point on either side reads as the largest disagreement
            differences.append(180.0)
            print(f"# {name} (vphase {level:.4f} V): locked transistors {locked}, model {result.locked}")

    report = {"agreement_deg": max(differences), **parameter_report(sections, parameters),
              "free_mid_ghz": model.free_running_hz(parameters, levels[0]) / 1e9}
    bandwidth, rows = model.noise_estimates(parameters, levels[0])
    report["lock_bandwidth_mhz"] = bandwidth / 1e6
    for offset, free, reference, locked in rows:
        label = f"{offset / 1e3:g}k" if offset < 1e6 else f"{offset / 1e6:g}m"
        print(f"# phase noise estimate at {label}Hz: free-running core {free:.1f} dBc/Hz at 8 GHz (Leeson), "
              f"assumed reference {reference:.1f}, locked output {locked:.1f} dBc/Hz at 24 GHz")
        report[f"noise_estimate_{label}_dbc_hz"] = locked
    bench.report(report)


def parameter_report(sections, parameters):
    return {"lock_range_mhz": model.ring_lock_range_hz(parameters.amplitude_v, parameters.lock_range_hz) / 1e6,
            "single_lock_range_mhz": sections["injection"]["lock_range_hz"] / 1e6,
            "injection_phase_deg": sections["injection"]["phase_deg"],
            "ring_coupling_ghz": sections["ring"]["coupling_hz"] / 1e9,
            "output_phase_deg": sections["output"]["phase_deg"],
            "ratio_8g_db": sections["output"]["ratio_8g_db"],
            "ratio_16g_db": sections["output"]["ratio_16g_db"],
            "swing1_v": sections["core"]["amplitude_v"][0],
            "noise_factor": sections["noise"]["noise_factor"],
            "tank_q": sections["noise"]["tank_q"]}


def parameters_bench(settings):
    """The parameter file with the free-running curve over the whole control range, for the long model runs."""
    corner = settings["SIGNOFF_CORNER"]
    entry = bench.trim(corner)
    levels = curve_levels(entry, CURVE)
    upper = [level for level in levels if level >= entry["vphase_mid"]]
    lower = [level for level in levels if level < entry["vphase_mid"]]
    sections = model_parameters(settings, entry, [upper, lower[::-1]])
    path = Path(settings["SIGNOFF_DIR"]) / "model_parameters.toml"
    write_parameters(path, corner, sections, "parameters")
    print(f"# written to {path}")
    bench.report(parameter_report(sections, model.load(path)))


def locked_point(settings, entry, level, name):
    points, windows, stop = bench.staircase([level])
    wave = bench.run_deck(name, settings["SIGNOFF_DIR"], bench.settings_of(entry, bench.reference_emf()), points, stop,
                          settings, powered=True)
    figures = measure.window_figures(wave, *windows[0])
    return measure.is_locked(wave, *windows[0]), figures


def demo(settings):
    """The IP at one corner in a few minutes: each published point locked from its own power-up, and the
    model's prediction beside it. Every simulation runs side by side and prints as it ends."""
    corner = settings["SIGNOFF_CORNER"]
    entry = bench.trim(corner)
    names = ("mid", "high", "low")
    levels = [entry[f"vphase_{name}"] for name in names]
    print(f"# {corner}: vcoarse {entry['vcoarse']:.4f} V, published points {', '.join(f'{name} {level:.4f} V' for name, level in zip(names, levels))}; "
          "ten simulations start side by side", flush=True)
    transistors = {}
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        jobs = {pool.submit(locked_point, settings, entry, level, f"locked_{name}"): name for name, level in zip(names, levels)}
        parameter_job = pool.submit(model_parameters, settings, entry, [[level] for level in levels], 6)
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            locked, figures = transistors[name] = job.result()
            print(f"# transistors, {name}: locked {locked}, out phase {figures['out_phase_deg']:.1f} deg, {figures['pout_dbm']:.2f} dBm, "
                  f"8 GHz {figures['reject_8g_db']:.1f} dB, 16 GHz {figures['reject_16g_db']:.1f} dB below the output", flush=True)
        sections = parameter_job.result()

    path = Path(settings["SIGNOFF_DIR"]) / "model_parameters.toml"
    write_parameters(path, corner, sections, "demo")
    parameters = model.load(path)
    print(f"# model parameters in {path}: ring lock range "
          f"{model.ring_lock_range_hz(parameters.amplitude_v, parameters.lock_range_hz) / 1e6:.1f} MHz", flush=True)
    print("# point  vphase (V)  out phase, transistors / model (deg)  8 GHz rejection, transistors / model (dB)")
    differences = []
    for name, level in zip(names, levels):
        locked, figures = transistors[name]
        result = model.solve(parameters, level)
        agree = locked and result.locked
        differences.append(abs(measure.wrap_deg(result.output_phase_deg - figures["out_phase_deg"])) if agree else 180.0)
        print(f"# {name:5s}  {level:.4f}  {figures['out_phase_deg']:7.1f} / {result.output_phase_deg:7.1f}  "
              f"{figures['reject_8g_db']:5.1f} / {result.reject_8g_db:5.1f}" + ("" if agree else "  (not locked on both)"), flush=True)
    bench.report({"agreement_deg": max(differences), "locked_points": sum(transistors[name][0] for name in names)})


BENCHES = {"lockrange": lockrange, "model": model_bench, "demo": demo, "parameters": parameters_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shifter.parameters")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](bench.environment())
    except (bench.BenchError, measure.MeasurementError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
