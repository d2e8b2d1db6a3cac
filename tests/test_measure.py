import functools
import math

import numpy as np
import pytest

from shifter import bench, measure
from shifter.measure import (
    MeasurementError,
    cycle_dft,
    dbm,
    drift_deg,
    frequency_error_mhz,
    is_locked,
    locked_range_deg,
    read_waveforms,
    settle_time_ns,
    window_figures,
    wrap_deg,
)

F_REF = 8e9
OMEGA = 2.0 * math.pi * F_REF


def uneven_time(start, stop, step=0.5e-12, seed=1):
    rng = np.random.default_rng(seed)
    count = int((stop - start) / step * 1.2) + 10
    time = start + np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, count))))
    return np.append(time[time < stop], stop)


def three_phase(time, core_phases, core_amplitudes=(0.3, 0.3, 0.3), ref_phase=0.0,
                out_amplitudes=(0.0, 0.0, 0.08), out_phases=(0.0, 0.0, 0.0)):
    """Tones at 8 GHz with phases in degrees against ref, each phase a number or an array over time.

    out holds 8, 16 and 24 GHz parts whose phases are taken against 1, 2 and 3 times the
    ref phase. A DC offset, core harmonics and a 32 GHz part are added, which a
    whole-cycle DFT must ignore.
    """
    ref_angle = OMEGA * time + math.radians(ref_phase)
    wave = {"time": time, "ref": 0.2 * np.cos(ref_angle)}
    for index, (phase, amplitude) in enumerate(zip(core_phases, core_amplitudes), 1):
        angle = ref_angle + np.radians(phase)
        wave[f"core{index}"] = amplitude * (np.cos(angle) - 0.1 * np.cos(3.0 * angle)) + 0.01
    out = 0.3 + 0.01 * np.cos(4.0 * ref_angle + 0.4)
    for harmonic, (amplitude, phase) in enumerate(zip(out_amplitudes, out_phases), 1):
        out = out + amplitude * np.cos(harmonic * ref_angle + np.radians(phase))
    wave["out"] = out
    return wave


def write_wrdata(path, names, rows):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in rows:
        lines.append("".join(f" {value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_wave(path, wave):
    return write_wrdata(path, list(wave), np.column_stack(list(wave.values())))


# window figures

@pytest.mark.parametrize("rotation", [1, -1])
def test_window_figures_known_tones(rotation):
    time = uneven_time(0.0, 15e-9)
    spacings = (118.5, 121.0, 120.5)
    core1 = 23.0
    phases = (core1, core1 + rotation * spacings[0], core1 + rotation * (spacings[0] + spacings[1]))
    amplitudes = (0.31, 0.29, 0.27)
    wave = three_phase(time, phases, amplitudes, ref_phase=37.0,
                       out_amplitudes=(0.004, 0.0025, 0.08), out_phases=(50.0, -20.0, -75.0))

    figures = window_figures(wave, 3.3e-9, 13.3e-9)

    for index, core in enumerate(("core1", "core2", "core3")):
        assert figures["phase_deg"][core] == pytest.approx(wrap_deg(phases[index]), abs=0.1)
        assert figures["amplitude"][core] == pytest.approx(amplitudes[index], rel=2e-3)
    assert figures["amplitude"]["ref"] == pytest.approx(0.2, rel=2e-3)
    assert figures["spacing_deg"]["core2-core1"] == pytest.approx(rotation * 118.5, abs=0.1)
    assert figures["spacing_deg"]["core3-core2"] == pytest.approx(rotation * 121.0, abs=0.1)
    assert figures["spacing_deg"]["core1-core3"] == pytest.approx(rotation * 120.5, abs=0.1)
    assert figures["rotation"] == rotation
    assert figures["spacing_error_deg"] == pytest.approx(-1.5, abs=0.1)

    assert figures["amplitude"]["out_8g"] == pytest.approx(0.004, rel=5e-3)
    assert figures["amplitude"]["out_16g"] == pytest.approx(0.0025, rel=5e-3)
    assert figures["amplitude"]["out_24g"] == pytest.approx(0.08, rel=2e-3)
    assert figures["pout_dbm"] == pytest.approx(-11.938, abs=0.05)
    assert figures["reject_8g_db"] == pytest.approx(26.021, abs=0.05)
    assert figures["reject_16g_db"] == pytest.approx(30.103, abs=0.05)
    assert figures["out_phase_deg"] == pytest.approx(-75.0, abs=0.1)


def test_dft_phase_is_referred_to_time_zero():
    time = uneven_time(0.0, 3e-9, seed=4)
    wave = {"time": time, "ref": 0.5 * np.cos(OMEGA * time + math.radians(-140.0))}

    spectrum = cycle_dft(wave, 0.77e-9, 2.9e-9, ["ref"])["ref"]

    assert abs(spectrum[0]) == pytest.approx(0.5, rel=2e-3)
    assert math.degrees(np.angle(spectrum[0])) == pytest.approx(-140.0, abs=0.1)
    assert abs(spectrum[1]) < 1e-4 and abs(spectrum[2]) < 1e-4


WORST_CASES = [
    (7.0, -3.0, -4.0),
    (-3.0, 7.0, -4.0),
    (-4.0, -3.0, 7.0),
    (-7.0, 3.0, 4.0),
    (3.0, -7.0, 4.0),
    (4.0, 3.0, -7.0),
]


@pytest.mark.parametrize("rotation", [1, -1])
@pytest.mark.parametrize("errors", WORST_CASES)
def test_worst_spacing_and_its_sign(errors, rotation):
    time = uneven_time(0.0, 3e-9, seed=2)
    spacing_21 = 120.0 + errors[0]
    spacing_32 = 120.0 + errors[1]
    phases = (-65.0, -65.0 + rotation * spacing_21, -65.0 + rotation * (spacing_21 + spacing_32))
    wave = three_phase(time, phases)

    figures = window_figures(wave, 0.5e-9, 2.5e-9)

    worst = max(errors, key=abs)
    assert figures["rotation"] == rotation
    assert figures["spacing_error_deg"] == pytest.approx(worst, abs=0.1)
    for key, error in zip(("core2-core1", "core3-core2", "core1-core3"), errors):
        assert figures["spacing_deg"][key] == pytest.approx(wrap_deg(rotation * (120.0 + error)), abs=0.1)


@pytest.mark.parametrize("rotation", [1, -1])
@pytest.mark.parametrize("shift", [-2.0, 0.0, 1.5])
def test_core1_offset_reads_core1_moved_alone(shift, rotation):
    # core 1 moved by shift against cores 2 and 3 at 120 degrees: the spacing after it shrinks by
    # shift and the one before grows by it, and the pattern of core 1's own amplitude, which
    # widens core 2 to core 3 and narrows both spacings beside core 1 alike, reads zero
    time = uneven_time(0.0, 3e-9, seed=3)
    for spread in (0.0, 0.8):
        phases = (-65.0 + rotation * (shift + spread), -65.0 + rotation * 120.0, -65.0 + rotation * (240.0 + 2 * spread))
        figures = window_figures(three_phase(time, phases), 0.5e-9, 2.5e-9)
        assert figures["core1_offset_deg"] == pytest.approx(shift, abs=0.1)


# truncated, missing and garbled input

def test_window_past_the_data():
    time = uneven_time(0.0, 10e-9)
    wave = three_phase(time, (0.0, 120.0, -120.0))

    with pytest.raises(MeasurementError, match="reaches past the data"):
        window_figures(wave, 5e-9, 12e-9)
    with pytest.raises(MeasurementError, match="reaches past the data"):
        frequency_error_mhz(wave, 5e-9, 10.2e-9)
    with pytest.raises(MeasurementError, match="reaches past the data"):
        window_figures(wave, -1e-9, 4e-9)


def test_window_shorter_than_one_cycle():
    time = uneven_time(0.0, 10e-9)
    wave = three_phase(time, (0.0, 120.0, -120.0))

    with pytest.raises(MeasurementError, match="less than one whole cycle"):
        window_figures(wave, 5e-9, 5.1e-9)


def test_truncated_file_fails_for_a_late_window(tmp_path):
    time = uneven_time(0.0, 6e-9, step=2e-12)
    wave = three_phase(time, (0.0, 120.0, -120.0))
    path = write_wave(tmp_path / "lock.txt", wave)

    read = read_waveforms(path)
    with pytest.raises(MeasurementError, match="lock.txt.*reaches past the data"):
        window_figures(read, 2e-9, 10e-9)


def test_last_row_cut(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    path = write_wrdata(tmp_path / "cut.txt", ["time", "ref", "core1"],
                        np.column_stack((time, np.sin(time * 1e9), np.cos(time * 1e9))))
    path.write_text(path.read_text() + " 1.10000000e-09  8.91207360e-01")

    with pytest.raises(MeasurementError, match=r"cut\.txt: line 13 has 2 fields, the header has 3"):
        read_waveforms(path)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"

    with pytest.raises(MeasurementError, match=r"absent\.txt: no such file"):
        read_waveforms(path)


@pytest.mark.parametrize("content, message", [
    (b" time ref\n 0.0 1.0\n 1e-12 x7\n", r"line 3 holds the non-numeric value 'x7'"),
    (b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe", r"cannot be read as text"),
    (b" time ref\n 0.0 1.0\n 1e-12 2.0 3.0\n", r"line 3 has 3 fields, the header has 2"),
    (b" time ref\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n 2.0e-12 3.0e-0", r"last row \(line 4\) is not terminated"),
    (b"\n\n", r"empty file"),
    (b" time ref out\n 0.0 0.1 0.2\n 1e-12 0.1 nan\n 2e-12 0.1 0.2\n", r"line 3 holds nan in column 'out'"),
    (b" v(ref) core1\n 0.0 0.1\n 1e-12 0.2\n", r"header on line 1 has no 'time' column"),
    (b" 0.0 0.1\n 1e-12 0.2\n", r".*no 'time' column"),
    (b" time ref time core1\n 0.0 0.1 0.0 0.2\n 1e-12 0.2 1e-12 0.3\n", r".*repeated column time"),
    (b" time ref\n 0.0 0.1\n 2e-12 0.2\n 1e-12 0.3\n 3e-12 0.4\n", r"time goes backwards on line 4"),
])
def test_garbled_file(tmp_path, content, message):
    path = tmp_path / "garbled.txt"
    path.write_bytes(content)

    with pytest.raises(MeasurementError, match=r"garbled\.txt: " + message):
        read_waveforms(path)


@pytest.mark.parametrize("rows", [
    " 0.0 0.1\n",
    " 1e-12 0.1\n 1e-12 0.2\n",
    "",
])
def test_fewer_than_two_points(tmp_path, rows):
    path = tmp_path / "short.txt"
    path.write_text(" time ref\n" + rows)

    with pytest.raises(MeasurementError, match=r"short\.txt: fewer than two time points"):
        read_waveforms(path)


def test_read_drops_a_repeated_breakpoint(tmp_path):
    rows = np.array([[0.0, 0.1, 1.0], [1e-12, 0.2, 2.0], [1e-12, 0.25, 2.5], [3e-12, 0.4, 4.0]])
    path = write_wrdata(tmp_path / "ok.txt", ["time", "ref", "out"], rows)

    wave = read_waveforms(path)

    assert list(wave) == ["time", "ref", "out"]
    np.testing.assert_allclose(wave["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_allclose(wave["ref"], [0.1, 0.2, 0.4])
    np.testing.assert_allclose(wave["out"], [1.0, 2.0, 4.0])
    assert wave.source.endswith("ok.txt")


def test_missing_column_names_it(tmp_path):
    time = uneven_time(0.0, 6e-9, step=2e-12)
    wave = three_phase(time, (0.0, 120.0, -120.0))
    del wave["out"]
    path = write_wave(tmp_path / "subset.txt", wave)
    read = read_waveforms(path)

    with pytest.raises(MeasurementError, match=r"subset\.txt: no column 'out'"):
        window_figures(read, 1e-9, 5e-9)
    with pytest.raises(MeasurementError, match="no column 'out'"):
        frequency_error_mhz(read, 1e-9, 5e-9)
    del wave["core1"]
    with pytest.raises(MeasurementError, match="no column 'core1'"):
        drift_deg(wave, 1e-9, 5e-9)


# lock

def drifting_set(core1_phase):
    time = uneven_time(39.9e-9, 45.1e-9, seed=3)
    theta = core1_phase(time)
    return three_phase(time, (theta, theta + 120.0, theta - 120.0), ref_phase=-70.0)


def test_slipping_set_reads_unlocked():
    wave = drifting_set(lambda time: 360.0 * 3e6 * time + 10.0)

    assert drift_deg(wave, 40e-9, 45e-9) == pytest.approx(5.4, abs=0.05)
    assert not is_locked(wave, 40e-9, 45e-9)


def test_small_drift_reads_locked():
    wave = drifting_set(lambda time: 30.0 + 0.2 * (time - 40e-9) / 5e-9)

    assert drift_deg(wave, 40e-9, 45e-9) == pytest.approx(0.2, abs=0.01)
    assert is_locked(wave, 40e-9, 45e-9)


@pytest.mark.parametrize("drift, locked", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_lock_threshold(drift, locked):
    wave = drifting_set(lambda time: -50.0 + drift * (time - 40e-9) / 5e-9)

    assert drift_deg(wave, 40e-9, 45e-9) == pytest.approx(abs(drift), abs=0.01)
    assert is_locked(wave, 40e-9, 45e-9) is locked


def offset_output(offset_hz, extra_phase=lambda time: 0.0):
    time = uneven_time(39.9e-9, 50.1e-9, seed=5)
    wave = three_phase(time, (20.0, 140.0, -100.0), ref_phase=33.0, out_amplitudes=(0.01, 0.005, 0.0))
    angle = 3.0 * (OMEGA * time + math.radians(33.0)) + 2.0 * math.pi * offset_hz * time
    wave["out"] = wave["out"] + 0.08 * np.cos(angle + np.radians(extra_phase(time)) + 1.0)
    return wave


@pytest.mark.parametrize("offset_hz", [-30e6, 30e6])
def test_frequency_error_of_an_offset_tone(offset_hz):
    wave = offset_output(offset_hz)

    assert frequency_error_mhz(wave, 40e-9, 50e-9) == pytest.approx(30.0, abs=0.1)


def test_frequency_error_of_a_locked_tone():
    wave = offset_output(0.0)

    assert frequency_error_mhz(wave, 40e-9, 50e-9) < 0.01


def test_frequency_error_of_a_small_negative_drift():
    wave = offset_output(0.0, lambda time: -0.5 * (time - 40e-9) / 10e-9)

    error = frequency_error_mhz(wave, 40e-9, 50e-9)

    assert error > 0.0
    assert error == pytest.approx(0.5 / 360.0 / 10e-9 / 1e6, abs=0.003)


# phase range

def points(phases, locked, direction):
    return [{"vphase": round(0.55 + direction * 0.075 * index, 3), "out_phase_deg": wrap_deg(phase),
             "locked": flag} for index, (phase, flag) in enumerate(zip(phases, locked))]


def vphases(used):
    return [point["vphase"] for point in used]


def test_range_unwraps_past_180_on_both_sides():
    down = points([10.0, -40.0, -95.0, -150.0, -200.0, -300.0, -260.0],
                  [True, True, True, True, True, False, True], -1)
    up = points([10.5, 60.0, 115.0, 170.0, 225.0, 330.0, 20.0],
                [True, True, True, True, True, False, False], 1)

    span, used = locked_range_deg(down, up)

    assert span == pytest.approx(424.5, abs=1e-9)
    assert vphases(used) == [0.25, 0.325, 0.4, 0.475, 0.55, 0.625, 0.7, 0.775, 0.85]
    assert used[4] is down[0]
    assert locked_range_deg(up, down)[0] == pytest.approx(424.5, abs=1e-9)


def test_range_stops_at_the_first_unlocked_point():
    down = points([0.0, -50.0, -100.0, -150.0], [True, False, True, True], -1)
    up = points([0.0, 40.0, 80.0, 120.0], [True, True, True, False], 1)

    span, used = locked_range_deg(down, up)

    assert span == pytest.approx(80.0)
    assert vphases(used) == [0.55, 0.625, 0.7]


@pytest.mark.parametrize("unlocked_side", ["down", "up"])
def test_range_is_zero_when_mid_range_is_unlocked(unlocked_side):
    sweeps = {"down": points([0.0, -50.0, -100.0], [True, True, True], -1),
              "up": points([0.0, 50.0, 100.0], [True, True, True], 1)}
    sweeps[unlocked_side][0]["locked"] = False

    assert locked_range_deg(sweeps["down"], sweeps["up"]) == (0.0, [])


def test_range_needs_points():
    with pytest.raises(MeasurementError, match="down half-sweep holds no points"):
        locked_range_deg([], points([0.0], [True], 1))


# phase track

@pytest.mark.parametrize("turn", [250.0, -250.0])
def test_phase_track_follows_a_turn_past_180(turn):
    # the output turns by turn degrees between 10 and 30 ns, as a control jump does
    time = uneven_time(0.0, 40e-9, seed=11)
    phase = 40.0 + turn * np.clip((time - 10e-9) / 20e-9, 0.0, 1.0)
    wave = three_phase(time, (0.0, -120.0, 120.0), out_phases=(0.0, 0.0, phase))
    track = measure.phase_track(wave, 0.0, 40e-9)
    before = measure.track_mean_deg(track, 2e-9, 8e-9)
    after = measure.track_mean_deg(track, 32e-9, 38e-9)
    assert after - before == pytest.approx(turn, abs=0.2)


def test_phase_track_mean_needs_a_sub_window():
    time = uneven_time(0.0, 10e-9, seed=12)
    wave = three_phase(time, (0.0, -120.0, 120.0))
    track = measure.phase_track(wave, 0.0, 10e-9)
    with pytest.raises(MeasurementError, match="no sub-window"):
        measure.track_mean_deg(track, 20e-9, 25e-9)


# the phase bench's own schedule, with a lock time constant of 9 ns at mid-range
# (the plan's 4.5 ns, doubled with the injection tail halved)
LOCK_TAU = 9e-9
REACH = 1.22
MID_V = 0.40
STEP_V = bench.STEP
STEPS = 6
SETTLE = bench.SETTLE
WINDOW = bench.WINDOW


def adler_half_sweep(direction, seed):
    """Core1 phase from Adler's equation through one half-sweep of the phase bench.

    Detuning x is in lock ranges, linear in vphase, so the injected core sits at
    arcsin(x) once settled. Each step settles for SETTLE and is measured over WINDOW.
    """
    lock_rate = 1.0 / LOCK_TAU
    step = 2e-12
    settle_count = int(round(SETTLE / step))
    window_count = int(round(WINDOW / step))
    theta = 0.0
    sweep = []
    detunings = []
    window_means = []
    for index in range(STEPS + 1):
        vphase = round(MID_V + direction * STEP_V * index, 4)
        detuning = REACH * (vphase - MID_V) / (STEP_V * STEPS)

        trace = np.empty(settle_count + window_count + 1)
        trace[0] = theta
        for k in range(settle_count + window_count):
            k1 = lock_rate * (detuning - math.sin(theta))
            k2 = lock_rate * (detuning - math.sin(theta + 0.5 * step * k1))
            k3 = lock_rate * (detuning - math.sin(theta + 0.5 * step * k2))
            k4 = lock_rate * (detuning - math.sin(theta + step * k3))
            theta += step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0
            trace[k + 1] = theta

        trace_time = np.arange(len(trace)) * step
        time = uneven_time(SETTLE, SETTLE + WINDOW, seed=seed + index)
        core1 = np.degrees(np.interp(time, trace_time, trace))
        wave = three_phase(time, (core1, core1 - 120.0, core1 + 120.0), ref_phase=25.0,
                           out_amplitudes=(0.004, 0.003, 0.08),
                           out_phases=(0.0, 0.0, 3.0 * core1 + 15.0))

        figures = window_figures(wave, SETTLE, SETTLE + WINDOW)
        sweep.append({"vphase": vphase, "locked": is_locked(wave, SETTLE, SETTLE + WINDOW),
                      "out_phase_deg": figures["out_phase_deg"]})
        detunings.append(detuning)
        window_means.append(math.degrees(np.mean(trace[settle_count:])))
    return sweep, detunings, window_means


@functools.lru_cache(maxsize=None)
def adler_sweep():
    return adler_half_sweep(-1, 100), adler_half_sweep(1, 200)


@pytest.mark.xfail(strict=True, reason="listed miss: with a 9 ns lock time constant, 15 ns of settling leaves most "
                   "steps short of their Adler phase, so 3 of 9 points read as locked and the span 59.9 against 326.5 degrees")
def test_adler_sweep_locked_range():
    (down, down_x, _), (up, up_x, _) = adler_sweep()

    span, used = locked_range_deg(down, up)

    locked_down = [index for index, detuning in enumerate(down_x) if abs(detuning) < 1.0]
    locked_up = [index for index, detuning in enumerate(up_x) if abs(detuning) < 1.0]
    expected = [down[index] for index in locked_down[::-1]] + [up[index] for index in locked_up[1:]]
    assert vphases(used) == vphases(expected)
    outer_up = math.degrees(math.asin(up_x[locked_up[-1]]))
    outer_down = math.degrees(math.asin(down_x[locked_down[-1]]))
    known = 3.0 * (outer_up - outer_down)

    # the step at x = 0.81 has not reached arcsin(x) by the end of its settling on either
    # side, and the output triples the shortfall
    assert span == pytest.approx(known, abs=1.0)


def test_adler_sweep_range_follows_the_window_phase():
    (down, _, down_means), (up, _, up_means) = adler_sweep()

    span, used = locked_range_deg(down, up)

    outer_down = down.index(used[0])
    outer_up = up.index(used[-1])
    reached = 3.0 * (up_means[outer_up] - down_means[outer_down])
    assert span == pytest.approx(reached, abs=0.05)


# start-up

RUN = 40e-9
F_FREE = 7.96e9


def start_up(rotation, spacing_tau, amplitude_taus, seed=7):
    """Free-running cores whose envelopes grow from 1 mV to 0.3 V and whose spacing relaxes.

    core2 relaxes from 60 to 120 degrees after core1 while core3 sits at 240, so the
    spacings 2-1 and 3-2 both err by 60 exp(-t / spacing_tau) and settle at
    spacing_tau ln 6. An envelope is within 10 % of its end value at
    (tau / 2) ln(K / (1 / 0.81 - 1)), with K = (0.3 / 1e-3)^2 - 1.
    """
    time = uneven_time(0.0, RUN, step=0.6e-12, seed=seed)
    angle = 2.0 * math.pi * F_FREE * time + 0.3
    spacing = 120.0 - 60.0 * np.exp(-time / spacing_tau)
    phases = (np.zeros_like(time), rotation * spacing, np.full_like(time, -rotation * 120.0))
    wave = {"time": time}
    growth = (0.3 / 1e-3) ** 2 - 1.0
    for index, (phase, tau) in enumerate(zip(phases, amplitude_taus), 1):
        envelope = 0.3 / np.sqrt(1.0 + growth * np.exp(-2.0 * time / tau))
        core_angle = angle + np.radians(phase)
        wave[f"core{index}"] = envelope * (np.cos(core_angle) + 0.08 * np.cos(3.0 * core_angle))
    spacing_settle = spacing_tau * math.log(6.0)
    amplitude_settle = max(tau / 2.0 * math.log(growth / (1.0 / 0.81 - 1.0)) for tau in amplitude_taus)
    return wave, max(spacing_settle, amplitude_settle)


@pytest.mark.parametrize("rotation", [1, -1])
@pytest.mark.parametrize("spacing_tau, amplitude_taus", [
    (12e-9, (2.0e-9, 2.2e-9, 2.5e-9)),
    (5e-9, (2.0e-9, 2.2e-9, 2.5e-9)),
    (5e-9, (2.5e-9, 2.0e-9, 1.8e-9)),
])
def test_start_up_settles_at_the_known_time(rotation, spacing_tau, amplitude_taus):
    wave, known = start_up(rotation, spacing_tau, amplitude_taus)

    result = settle_time_ns(wave)

    assert not result["never"]
    assert result["settle_ns"] == pytest.approx(known * 1e9, abs=0.5)
    assert result["frequency_hz"] == pytest.approx(F_FREE, rel=1e-4)


def test_start_up_that_never_settles():
    wave, _ = start_up(1, 1e-3, (2.0e-9, 2.0e-9, 2.0e-9))

    result = settle_time_ns(wave)

    assert result["never"]
    assert result["settle_ns"] == pytest.approx(RUN * 1e9)


def test_start_up_settling_in_the_last_periods_is_not_settled():
    wave, known = start_up(1, 22e-9, (2.0e-9, 2.0e-9, 2.0e-9))
    assert RUN - 1e-9 < known < RUN

    result = settle_time_ns(wave)

    assert result["never"]
    assert result["settle_ns"] == pytest.approx(RUN * 1e9)


# helpers

@pytest.mark.parametrize("angle, wrapped", [
    (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (190.0, -170.0), (-190.0, 170.0), (0.0, 0.0),
])
def test_wrap(angle, wrapped):
    assert wrap_deg(angle) == pytest.approx(wrapped)


def test_dbm_into_50_ohm():
    assert dbm(0.2) == pytest.approx(-3.979, abs=0.001)
    assert dbm(0.0) == -math.inf
