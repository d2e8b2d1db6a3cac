import math
from pathlib import Path

import numpy as np

F_REF = 8e9
POINTS_PER_CYCLE = 64
CYCLES_PER_SUBWINDOW = 4
LOAD_OHM = 50.0
LOCK_DRIFT_DEG = 1.0
CORES = ("core1", "core2", "core3")


class MeasurementError(ValueError):
    pass


class Waveforms(dict):
    """Columns of one wrdata file by name, with the file it came from."""

    def __init__(self, columns, source="waveform"):
        super().__init__(columns)
        self.source = str(source)


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    wrapped = np.where(wrapped == -180.0, 180.0, wrapped)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def dbm(amplitude, load_ohm=LOAD_OHM):
    """Power of a sine of peak amplitude (V) into a resistive load."""
    if amplitude <= 0.0:
        return -math.inf
    return 10.0 * math.log10(amplitude**2 / (2.0 * load_ohm) / 1e-3)


def ratio_db(numerator, denominator):
    if denominator == 0.0:
        return math.inf
    if numerator == 0.0:
        return -math.inf
    return 20.0 * math.log10(numerator / denominator)


# reading

def read_waveforms(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read as text ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_line, header = lines[0]
    names = header.split()
    if "time" not in names:
        raise MeasurementError(f"{path}: header on line {header_line} has no 'time' column")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(
            f"{path}: repeated column {', '.join(duplicates)} (was wr_singlescale set?)")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}"
                " (truncated row?)")
        rows.append(fields)

    # ngspice ends every row with a newline, so a missing one means the file was cut
    if len(lines) > 1 and not text.endswith("\n"):
        raise MeasurementError(
            f"{path}: last row (line {lines[-1][0]}) is not terminated, the file is truncated")

    try:
        data = np.asarray(rows, dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for (number, _), fields in zip(lines[1:], rows):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(
                        f"{path}: line {number} holds the non-numeric value '{field}'") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}: line {lines[1 + row][0]} holds {data[row, column]} in column '{names[column]}'")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = columns["time"]
    steps = np.diff(time)
    if (steps < 0).any():
        index = int(np.argmax(steps < 0)) + 1
        raise MeasurementError(
            f"{path}: time goes backwards on line {lines[1 + index][0]} "
            f"({time[index - 1]:.6g} s to {time[index]:.6g} s)")

    # breakpoints repeat a time point, keep the first
    keep = np.concatenate(([True], steps > 0))[: len(time)]
    columns = {name: values[keep] for name, values in columns.items()}
    if len(columns["time"]) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    return Waveforms(columns, path)


def _source(wave):
    return getattr(wave, "source", "waveform")


def _column(wave, name):
    if name not in wave:
        raise MeasurementError(
            f"{_source(wave)}: no column '{name}' (columns: {' '.join(wave)})")
    return np.asarray(wave[name], dtype=float)


# whole-cycle dft

def _whole_cycles(wave, start, stop, frequency):
    time = _column(wave, "time")
    period = 1.0 / frequency
    slack = 1e-6 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"{_source(wave)}: window {start * 1e9:.4f} to {stop * 1e9:.4f} ns reaches past the data "
            f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns), the waveform is truncated")
    cycles = int(math.floor((stop - start) * frequency + 1e-6))
    if cycles < 1:
        raise MeasurementError(
            f"{_source(wave)}: window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds less than one "
            f"whole cycle at {frequency / 1e9:g} GHz")
    return cycles


def _resample(wave, name, start, cycles, frequency, points_per_cycle):
    time = _column(wave, "time")
    values = _column(wave, name)
    grid = start + np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle)
    return np.interp(grid, time, values)


def _block_dft(samples, blocks, harmonics, points_per_cycle):
    """Complex peak amplitudes of each block, phase referred to time zero."""
    per_block = samples.reshape(blocks, -1)
    index = np.arange(per_block.shape[1])
    kernels = np.exp(-2j * np.pi * np.outer(harmonics, index) / points_per_cycle)
    return 2.0 * per_block @ kernels.T / per_block.shape[1]


def cycle_dft(wave, start, stop, names, f_ref=F_REF, harmonics=(1, 2, 3),
              points_per_cycle=POINTS_PER_CYCLE):
    """Complex amplitudes at the given harmonics of f_ref over whole cycles from start.

    Each signal is resampled linearly onto a uniform grid first. The phase is that of
    a cosine referred to time zero, so phases of different signals compare directly.
    """
    if points_per_cycle < 64:
        raise MeasurementError(f"points_per_cycle is {points_per_cycle}, at least 64 are needed")
    cycles = _whole_cycles(wave, start, stop, f_ref)
    harmonics = np.asarray(harmonics)
    offset = np.exp(-2j * np.pi * harmonics * f_ref * start)
    result = {}
    for name in names:
        samples = _resample(wave, name, start, cycles, f_ref, points_per_cycle)
        result[name] = _block_dft(samples, 1, harmonics, points_per_cycle)[0] * offset
    return result


def _subwindow_phase(wave, start, stop, name, harmonic, f_ref, cycles_per_window):
    """Unwrapped phase of name at harmonic minus harmonic times the ref phase, per sub-window."""
    cycles = _whole_cycles(wave, start, stop, f_ref)
    blocks = cycles // cycles_per_window
    if blocks < 2:
        raise MeasurementError(
            f"{_source(wave)}: window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds fewer than two "
            f"sub-windows of {cycles_per_window} cycles")
    used = blocks * cycles_per_window
    signal = _resample(wave, name, start, used, f_ref, POINTS_PER_CYCLE)
    reference = _resample(wave, "ref", start, used, f_ref, POINTS_PER_CYCLE)
    tone = _block_dft(signal, blocks, [harmonic], POINTS_PER_CYCLE)[:, 0]
    ref = _block_dft(reference, blocks, [1], POINTS_PER_CYCLE)[:, 0]
    phase = np.unwrap(np.angle(tone) - harmonic * np.angle(ref))
    length = cycles_per_window / f_ref
    centres = start + length * (np.arange(blocks) + 0.5)
    return centres, phase, used / f_ref


# window figures

def window_figures(wave, start, stop, f_ref=F_REF):
    """Core phases and spacings, output harmonics and power over one window.

    Phases are in degrees against the ref (core1 to core3) and against three times the
    ref phase (out_phase_deg). Amplitudes are peak volts.
    """
    spectra = cycle_dft(wave, start, stop, ("ref",) + CORES + ("out",), f_ref)
    ref = spectra["ref"][0]
    ref_phase = np.degrees(np.angle(ref))
    out = spectra["out"]
    phases = {core: wrap_deg(np.degrees(np.angle(spectra[core][0])) - ref_phase) for core in CORES}
    amplitudes = {name: abs(spectra[name][0]) for name in ("ref",) + CORES}
    amplitudes.update(out_8g=abs(out[0]), out_16g=abs(out[1]), out_24g=abs(out[2]))

    spacings = {"core2-core1": wrap_deg(phases["core2"] - phases["core1"]),
                "core3-core2": wrap_deg(phases["core3"] - phases["core2"]),
                "core1-core3": wrap_deg(phases["core1"] - phases["core3"])}

    # errors are taken in the sense of the rotation because both rotations give the same third harmonic
    rotation = 1 if sum(math.sin(math.radians(value)) for value in spacings.values()) >= 0.0 else -1
    errors = [wrap_deg(rotation * value - 120.0) for value in spacings.values()]

    return {
        "phase_deg": phases,
        "amplitude": amplitudes,
        "spacing_deg": spacings,
        "rotation": rotation,
        "spacing_error_deg": max(errors, key=abs),
        # half the difference of the two spacings beside core 1: zero when the injected core sits
        # midway between the other two, as it does when the ring carries no detuning to them
        "core1_offset_deg": (errors[2] - errors[0]) / 2,
        "pout_dbm": dbm(amplitudes["out_24g"]),
        "reject_8g_db": ratio_db(amplitudes["out_24g"], amplitudes["out_8g"]),
        "reject_16g_db": ratio_db(amplitudes["out_24g"], amplitudes["out_16g"]),
        "out_phase_deg": wrap_deg(np.degrees(np.angle(out[2])) - 3.0 * ref_phase),
    }


# lock

def frequency_error_mhz(wave, start, stop, f_ref=F_REF, cycles_per_window=CYCLES_PER_SUBWINDOW):
    """Magnitude of the slope of the 24 GHz output phase against three times the ref phase.

    The phase is sampled once per sub-window, so the reading aliases beyond
    f_ref / (2 x cycles_per_window), which is 1000 MHz for 4 cycles at 8 GHz.
    """
    centres, phase, _ = _subwindow_phase(wave, start, stop, "out", 3, f_ref, cycles_per_window)
    slope = np.polyfit(centres - centres[0], phase, 1)[0]
    return abs(slope) / (2.0 * math.pi) / 1e6


def drift_deg(wave, start, stop, f_ref=F_REF, cycles_per_window=CYCLES_PER_SUBWINDOW):
    """Magnitude of the change of the core1 phase against ref over the window, from a line fit."""
    centres, phase, length = _subwindow_phase(wave, start, stop, "core1", 1, f_ref, cycles_per_window)
    slope = np.polyfit(centres - centres[0], phase, 1)[0]
    return abs(math.degrees(slope * length))


def phase_track(wave, start, stop, f_ref=F_REF, cycles_per_window=CYCLES_PER_SUBWINDOW):
    """Unwrapped 24 GHz output phase against three times the ref phase, per sub-window, in degrees.

    Unwrapping holds while the phase moves less than 180 degrees between sub-windows,
    which a locked output turned by its control does by far.
    """
    centres, phase, _ = _subwindow_phase(wave, start, stop, "out", 3, f_ref, cycles_per_window)
    return centres, np.degrees(phase)


def track_mean_deg(track, start, stop):
    """Mean of a phase track over the sub-windows whose centres fall between start and stop."""
    centres, phase = track
    inside = (centres >= start) & (centres <= stop)
    if not inside.any():
        raise MeasurementError(f"no sub-window of the phase track lies between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(phase[inside]))


def is_locked(wave, start, stop, f_ref=F_REF, limit_deg=LOCK_DRIFT_DEG):
    return drift_deg(wave, start, stop, f_ref) < limit_deg


def locked_range_deg(down, up):
    """Output phase span over the contiguous locked points either side of mid-range.

    Both half-sweeps start at mid-range, and each side is unwrapped outward from its
    own mid point. Returns the span and the points used, from the down end to the up
    end with the mid point once. An unlocked mid point in either half gives (0.0, []).
    """
    for label, sweep in (("down", down), ("up", up)):
        if not sweep:
            raise MeasurementError(f"{label} half-sweep holds no points")

    if not (down[0]["locked"] and up[0]["locked"]):
        return 0.0, []

    sides = []
    for sweep in (down, up):
        offsets = [0.0]
        for index in range(1, len(sweep)):
            if not sweep[index]["locked"]:
                break
            step = wrap_deg(sweep[index]["out_phase_deg"] - sweep[index - 1]["out_phase_deg"])
            offsets.append(offsets[-1] + step)
        sides.append(offsets)

    offsets = sides[0] + sides[1][1:]
    used = list(down[: len(sides[0])])[::-1] + list(up[1 : len(sides[1])])
    return max(offsets) - min(offsets), used


# start-up

def _rising_crossings(time, values):
    """Interpolated rising zero crossings, armed only after the signal falls below -10 % of its peak."""
    level = 0.1 * np.max(np.abs(values))
    crossings = []
    armed = False
    for index in range(1, len(values)):
        if values[index] < -level:
            armed = True
        elif armed and values[index - 1] < 0.0 <= values[index]:
            fraction = -values[index - 1] / (values[index] - values[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.asarray(crossings)


def free_running_frequency(wave, tail_fraction=0.25):
    """Frequency of core1 from its rising zero crossings in the last part of the run."""
    time = _column(wave, "time")
    values = _column(wave, "core1")
    tail = time >= time[-1] - tail_fraction * (time[-1] - time[0])
    segment = values[tail] - np.mean(values[tail])
    crossings = _rising_crossings(time[tail], segment)
    if len(crossings) < 3:
        raise MeasurementError(
            f"{_source(wave)}: core1 has {len(crossings)} rising zero crossings in the last "
            f"{tail_fraction:.0%} of the run, too few to estimate its frequency")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def settle_time_ns(wave, tolerance_deg=10.0, tolerance_amp=0.10, periods_per_window=2,
                   hold_periods=8):
    """Time after which the free-running cores stay in the 120-degree mode at full amplitude.

    Sliding DFTs of whole periods at the free-running frequency, one period apart, are
    time-stamped at their centres. A run that is not settled for at least hold_periods
    before its end reads as not settled, and its settle_ns is the run length.
    """
    time = _column(wave, "time")
    for core in CORES:
        _column(wave, core)
    frequency = free_running_frequency(wave)
    period = 1.0 / frequency

    periods = int(math.floor((time[-1] - time[0]) * frequency + 1e-6))
    if periods < periods_per_window + hold_periods:
        raise MeasurementError(
            f"{_source(wave)}: run of {(time[-1] - time[0]) * 1e9:.3f} ns is too short "
            "for a settling check")

    # per-period sums first, then windows as running sums of whole periods
    sums = []
    for core in CORES:
        samples = _resample(wave, core, time[0], periods, frequency, POINTS_PER_CYCLE)
        sums.append(_block_dft(samples, periods, [1], POINTS_PER_CYCLE)[:, 0])
    sums = np.asarray(sums)
    kernel = np.ones(periods_per_window) / periods_per_window
    windows = np.asarray([np.convolve(row, kernel, mode="valid") for row in sums])
    centres = time[0] + period * (np.arange(windows.shape[1]) + periods_per_window / 2.0)

    amplitudes = np.abs(windows)
    finals = amplitudes[:, -hold_periods:].mean(axis=1)
    phases = np.degrees(np.angle(windows))
    spacings = wrap_deg(np.stack([phases[1] - phases[0], phases[2] - phases[1], phases[0] - phases[2]]))
    in_mode = (np.all(np.abs(wrap_deg(spacings - 120.0)) <= tolerance_deg, axis=0)
               | np.all(np.abs(wrap_deg(spacings + 120.0)) <= tolerance_deg, axis=0))
    full_swing = np.all(np.abs(amplitudes - finals[:, None]) <= tolerance_amp * finals[:, None], axis=0)
    good = in_mode & full_swing

    run_ns = time[-1] * 1e9
    failing = np.flatnonzero(~good)
    first = 0 if failing.size == 0 else failing[-1] + 1
    if windows.shape[1] - first < hold_periods:
        return {"settle_ns": run_ns, "never": True, "frequency_hz": frequency}
    return {"settle_ns": centres[first] * 1e9, "never": False, "frequency_hz": frequency}
