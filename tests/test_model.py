import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shifter import model
from shifter.measure import wrap_deg
from shifter.model import Cores, ModelError, settle

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_parameters.toml"
LOCK_RANGE = 66e6
COUPLING = 1.6e9
PSI = -20.0


# single injected core

@pytest.mark.parametrize("fraction", [-0.95, -0.5, -0.1, 0.0, 0.3, 0.9])
def test_single_core_follows_adler(fraction):
    cores = Cores([fraction * LOCK_RANGE], [0.3], lock_range_hz=LOCK_RANGE, injection_phase_deg=PSI)
    state = settle(cores)

    assert state.locked
    expected = PSI + math.degrees(math.asin(fraction))
    assert wrap_deg(math.degrees(state.theta[0]) - expected) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("fraction, locked", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_single_core_lock_edge(fraction, locked):
    cores = Cores([fraction * LOCK_RANGE], [0.3], lock_range_hz=LOCK_RANGE, injection_phase_deg=PSI)
    state = settle(cores)

    assert state.locked is locked
    if not locked:
        assert state.reason and np.all(np.isnan(state.theta))


# free ring

@pytest.mark.parametrize("rotation", [1, -1])
def test_free_ring_sits_at_120_degrees(rotation):
    cores = Cores([4e6, 4e6, 4e6], [0.3, 0.3, 0.3], coupling_hz=COUPLING)
    rough = np.radians([10.0, -rotation * 105.0, -rotation * 230.0])

    for start in (None, rough):
        state = settle(cores, rotation=rotation, start=start)
        theta = np.degrees(state.theta)
        assert state.locked and cores.stable(state.theta)
        assert state.frequency_hz == pytest.approx(4e6)
        assert abs(model.spacing_error_deg(theta)) < 1e-6
        assert wrap_deg(theta[1] - theta[0]) == pytest.approx(-rotation * 120.0, abs=1e-6)


def test_in_phase_ring_is_unstable():
    cores = Cores([0.0, 0.0, 0.0], [0.3, 0.3, 0.3], coupling_hz=COUPLING)
    theta = np.zeros(3)

    assert cores.stationary(theta)
    assert not cores.stable(theta)
    assert np.max(cores.eigenvalues(theta).real) > 0.0


@pytest.mark.parametrize("ratio", [0.3, 0.05])
def test_offset_core_matches_closed_form(ratio):
    # delta / K is the same ratio in Hz as in rad/s
    delta = ratio * COUPLING
    cores = Cores([0.0, delta, 0.0], [0.3, 0.3, 0.3], coupling_hz=COUPLING)

    # the closed form has a and b near +120 degrees, so core 2 lags core 1 (rotation 1)
    state = settle(cores, rotation=1)
    assert state.locked
    assert state.frequency_hz == pytest.approx(delta / 3.0, rel=1e-12)

    c = -math.sqrt((1.0 + math.sqrt(1.0 - 16.0 * ratio**2 / 9.0)) / 8.0)
    s = 2.0 * math.acos(c)
    d = 2.0 * math.atan2(ratio / (3.0 * c), -2.0 * c)
    assert math.cos(d / 2.0) == pytest.approx(-2.0 * c)
    a, b = math.degrees((s + d) / 2.0), math.degrees((s - d) / 2.0)

    theta = np.degrees(state.theta)
    assert wrap_deg(theta[0] - theta[1] - a) == pytest.approx(0.0, abs=1e-6)
    assert wrap_deg(theta[1] - theta[2] - b) == pytest.approx(0.0, abs=1e-6)
    errors = [a - 120.0, b - 120.0, (360.0 - math.degrees(s)) - 120.0]
    assert model.spacing_error_deg(theta) == pytest.approx(max(errors, key=abs), abs=1e-6)

    # small-delta limit, good to second order in delta / K
    shift = math.degrees(2.0 * ratio / 3.0)
    assert a == pytest.approx(120.0 - shift, abs=2.0 * math.degrees(ratio**2))
    assert b == pytest.approx(120.0 + shift, abs=2.0 * math.degrees(ratio**2))


# injected ring

def test_ring_lock_range_formula():
    assert model.ring_lock_range_hz([0.3, 0.3, 0.3], LOCK_RANGE) == pytest.approx(LOCK_RANGE / 3.0)
    assert model.ring_lock_range_hz([0.36, 0.30, 0.27], LOCK_RANGE) == pytest.approx(
        0.36**2 * LOCK_RANGE / (0.36**2 + 0.30**2 + 0.27**2))
    assert model.ring_lock_range_hz([0.3], LOCK_RANGE) == pytest.approx(LOCK_RANGE)


@pytest.mark.parametrize("amplitudes", [(0.3, 0.3, 0.3), (0.36, 0.30, 0.27)])
@pytest.mark.parametrize("fraction, locked", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_ring_locks_within_its_range(amplitudes, fraction, locked):
    detuning = fraction * model.ring_lock_range_hz(amplitudes, LOCK_RANGE)
    cores = Cores([detuning] * 3, amplitudes, COUPLING, LOCK_RANGE, PSI)
    state = settle(cores)

    assert state.locked is locked
    if locked:
        assert cores.stationary(state.theta) and cores.stable(state.theta)
        expected = PSI + math.degrees(math.asin(fraction))
        assert wrap_deg(math.degrees(state.theta[0]) - expected) == pytest.approx(0.0, abs=1e-6)


# leakage at 8 and 16 GHz

def test_equal_spacing_rejects_completely():
    theta = [12.0, 12.0 - 120.0, 12.0 - 240.0]

    assert model.rejection_db(theta, 1, 10.0) == math.inf
    assert model.rejection_db(theta, 2, 12.0) == math.inf
    assert model.output_phase(theta, 5.0) == pytest.approx(wrap_deg(36.0 + 5.0))


def test_one_core_off_gives_closed_form_rejection():
    error = 3.0
    theta = [0.0, -120.0 + error, -240.0]
    radians = math.radians(error)

    wanted = math.sqrt(5.0 + 4.0 * math.cos(3.0 * radians))
    first = 2.0 * abs(math.sin(radians / 2.0))
    second = 2.0 * abs(math.sin(radians))
    assert model.rejection_db(theta, 1, 10.0) == pytest.approx(20.0 * math.log10(wanted / (10.0 ** 0.5 * first)))
    assert model.rejection_db(theta, 2, 12.0) == pytest.approx(20.0 * math.log10(wanted / (10.0 ** 0.6 * second)))
    assert abs(model.spacing_error_deg(theta)) == pytest.approx(error)


# phase noise

def test_leeson_corner_and_floor():
    frequency, q, power, factor, temperature = 8e9, 12.0, 5e-5, 3.0, 300.15
    floor = 10.0 * math.log10(2.0 * factor * 1.380649e-23 * temperature / power)

    corner = model.leeson_dbc_hz(frequency / (2.0 * q), frequency, q, power, factor, temperature)
    far = model.leeson_dbc_hz(1e6 * frequency, frequency, q, power, factor, temperature)
    assert corner - floor == pytest.approx(10.0 * math.log10(2.0), abs=1e-9)
    assert far == pytest.approx(floor, abs=1e-6)


def test_locked_noise_limits():
    bandwidth, reference, free = 20e6, -130.0, -90.0
    tripled = 20.0 * math.log10(3.0)

    assert model.locked_dbc_hz(bandwidth * 1e-4, reference, free, bandwidth) == pytest.approx(reference + tripled, abs=1e-3)
    assert model.locked_dbc_hz(bandwidth * 1e4, reference, free, bandwidth) == pytest.approx(free + tripled, abs=1e-3)
    assert tripled == pytest.approx(9.54, abs=0.005)


# parameter file

def test_case_file_loads():
    parameters = model.load(CASE)

    assert parameters.corner == "tt"
    assert len(parameters.amplitude_v) == 3
    assert model.free_running_hz(parameters, 0.325) == pytest.approx((7.9824e9 + 8.0013e9) / 2.0)
    assert model.control_points(parameters) == (0.39, 0.50, 0.27)


BROKEN = {
    "missing key": ("coupling_hz = 1.6e9\n", "", "ring.coupling_hz"),
    "missing section": ("[ring]\ncoupling_hz = 1.6e9\n", "", "[ring]"),
    "string": ("lock_range_hz = 6.6e7", 'lock_range_hz = "66 MHz"', "injection.lock_range_hz"),
    "boolean": ("tank_q = 12.0", "tank_q = true", "noise.tank_q"),
    "negative": ("lock_range_hz = 6.6e7", "lock_range_hz = -6.6e7", "injection.lock_range_hz"),
    "falling vphase": ("0.25, 0.40, 0.55", "0.40, 0.25, 0.55", "free_running.vphase"),
    "unequal lengths": ("7.9700e9, 7.9824e9,", "7.9700e9,", "free_running.frequency_hz"),
    "unparsable": ("[output]", "[output", "model_parameters.toml"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file_names_the_key(tmp_path, case):
    old, new, named = BROKEN[case]
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "model_parameters.toml"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(ModelError) as caught:
        model.load(path)
    assert named in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="absent.toml"):
        model.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("vphase", [0.05, 1.2])
def test_vphase_outside_table(vphase):
    parameters = model.load(CASE)

    with pytest.raises(ModelError, match="free_running.vphase"):
        model.free_running_hz(parameters, vphase)
    with pytest.raises(ModelError):
        model.solve(parameters, vphase)


# sweeps and samples

def test_sweep_unwraps_and_agrees_with_span():
    parameters = model.load(CASE)
    _, high, low = model.control_points(parameters)
    results = model.sweep(parameters, np.linspace(low, high, 24))

    assert all(result.locked for result in results)
    phases = [result.output_phase_deg for result in results]
    assert max(abs(step) for step in np.diff(phases)) < 30.0
    assert abs(phases[-1] - phases[0]) == pytest.approx(model.span_deg(results[0], results[-1]), abs=1e-9)
    assert abs(phases[-1] - phases[0]) > 180.0


def test_population_without_spread_repeats_the_nominal_part():
    parameters = model.load(CASE)
    mid, high, low = model.control_points(parameters)
    samples = model.population(parameters, 3, 7, 0.0, 0.0)
    nominal = [model.solve(parameters, vphase) for vphase in (mid, high, low)]

    assert samples.locked.all()
    assert samples.spacing_error_deg == pytest.approx([nominal[0].spacing_error_deg] * 3)
    assert samples.reject_8g_db == pytest.approx([min(result.reject_8g_db for result in nominal)] * 3)
    assert samples.span_deg == pytest.approx([model.span_deg(nominal[2], nominal[1])] * 3)


def test_population_marks_unlocked_samples():
    parameters = model.load(CASE)
    again = model.population(parameters, 20, 3, 30e6, 1e6)
    samples = model.population(parameters, 20, 3, 30e6, 1e6)

    assert np.array_equal(samples.common_hz, again.common_hz)
    unlocked = ~samples.locked
    assert unlocked.any() and samples.locked.any()
    assert np.all((samples.reject_8g_db[unlocked] == 0.0) & (samples.reject_16g_db[unlocked] == 0.0))


def test_swing_spread_moves_the_spacing_and_keeps_the_frequency_draws():
    parameters = model.load(CASE)
    plain = model.population(parameters, 8, 5, 2e6, 1e6)
    spread = model.population(parameters, 8, 5, 2e6, 1e6, amplitude_sigma=0.02)

    assert np.array_equal(plain.common_hz, spread.common_hz) and np.array_equal(plain.core_hz, spread.core_hz)
    assert np.std(spread.spacing_error_deg) > 2 * np.std(plain.spacing_error_deg)


def test_a_swing_step_pulls_like_a_frequency_offset():
    # core 3 swinging more by e pulls its two neighbours by K sin(60 deg) e in opposite senses, and the
    # ring's differential modes answer at 3K/2, so the spacing between them turns by (2 / sqrt 3) e
    parameters = model.load(CASE)
    step = 0.01
    swings = np.array(parameters.amplitude_v) * np.array([1.0, 1.0, 1.0 + step])
    stepped = model.solve(parameters, parameters.control["vphase_mid"], amplitude_v=swings)
    nominal = model.solve(parameters, parameters.control["vphase_mid"])
    turned = abs(stepped.spacing_error_deg - nominal.spacing_error_deg)
    coupling = 2 * np.pi * parameters.coupling_hz
    offset = coupling * np.sin(np.radians(60.0)) * step
    assert math.radians(turned) == pytest.approx(2 * offset / (1.5 * coupling), rel=0.05)


# command line

def test_sweep_command_writes_csv(tmp_path, capsys):
    out = tmp_path / "sweep.csv"

    assert model.main(["sweep", str(CASE), "--step", "0.05", "--out", str(out)]) == 0
    rows = list(csv.reader(out.open()))
    assert rows[0][:2] == ["vphase_v", "locked"]
    assert len(rows) == 1 + 19
    assert "locked = " in capsys.readouterr().out


def test_garbled_file_exits_1(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(CASE.read_text()[:200])

    run = subprocess.run([sys.executable, "-m", "shifter.model", "noise", str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("error: ")


def test_common_margin_ends_at_the_lock_edge():
    parameters = model.load(CASE)
    mid, high, _ = model.control_points(parameters)
    for vphase in (mid, high):
        for direction in (1, -1):
            margin = model.common_margin_hz(parameters, vphase, direction, 4 * parameters.lock_range_hz)
            assert margin > 0
            assert model.solve(parameters, vphase, np.full(3, direction * margin)).locked
            assert not model.solve(parameters, vphase, np.full(3, direction * (margin + 0.2e6))).locked


def test_common_margin_refuses_a_bad_search():
    parameters = model.load(CASE)
    with pytest.raises(ModelError, match="direction"):
        model.common_margin_hz(parameters, model.control_points(parameters)[0], 0, 1e8)
    with pytest.raises(ModelError, match="still locked"):
        model.common_margin_hz(parameters, model.control_points(parameters)[0], 1, 1e6)


@pytest.mark.parametrize("drift", ["0", "nan", "x"])
def test_margin_command_refuses_a_bad_drift(drift):
    done = subprocess.run([sys.executable, "-m", "shifter.model", "margin", str(CASE), "--drift-mhz-per-k", drift],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "drift" in done.stderr
