import math

import pytest

from shifter import bench


def test_staircase_windows_follow_the_schedule():
    points, windows, stop = bench.staircase([0.55, 0.475, 0.40], first_settle=40e-9, settle=25e-9, window=5e-9)
    assert windows[0] == pytest.approx((40e-9, 45e-9))
    assert windows[1] == pytest.approx((70e-9, 75e-9))
    assert windows[2] == pytest.approx((100e-9, 105e-9))
    assert stop == pytest.approx(105e-9)
    # each step starts 3 ps after the end of the previous window, off the noise grid, with a 100 ps edge
    assert points[1:3] == [(pytest.approx(45.003e-9), 0.55), (pytest.approx(45.103e-9), 0.475)]
    assert [level for _, level in points][-1] == 0.40


def test_reference_emf_offers_minus_5_dbm():
    emf = bench.reference_emf()
    delivered = (emf / 2) ** 2 / (2 * 50)
    assert 10 * __import__("math").log10(delivered / 1e-3) == pytest.approx(-5.0, abs=1e-9)


def test_unknown_corner_is_refused(tmp_path):
    table = tmp_path / "trim.toml"
    table.write_text("[tt]\nvcoarse = 0.6\nvphase_mid = 0.4\nvphase_low = 0.3\nvphase_high = 0.5\n")
    assert bench.trim("tt", table)["vcoarse"] == 0.6
    with pytest.raises(bench.BenchError, match="nokit_corner"):
        bench.trim("nokit_corner", table)


def test_missing_and_garbled_trim_tables_are_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="no trim table"):
        bench.trim("tt", tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[tt\nvcoarse = ")
    with pytest.raises(bench.BenchError):
        bench.trim("tt", garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text("[tt]\nvcoarse = 0.6\nvphase_mid = 0.4\n")
    with pytest.raises(bench.BenchError, match="vphase_low"):
        bench.trim("tt", partial)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["lock"]) == 1
    assert "run this bench through signoff" in capsys.readouterr().err


def test_supply_ramp_and_step():
    assert bench.supply_pwl() == "pwl(0 0 1e-09 {vdd})"
    stepped = bench.supply_pwl(step_at=65e-9, step_v=0.01)
    assert stepped == "pwl(0 0 1e-09 {vdd} 6.5003e-08 {vdd} 6.6003e-08 {vdd+0.01})"
    assert bench.supply_pwl(step_at=60e-9, ramp=None) == "pwl(0 {vdd} 6.0003e-08 {vdd} 6.1003e-08 {vdd+0.01})"


START_TABLE = "[tt]\nswing_v = [0.27, 0.265, 0.266]\nphase_deg = [40.0, -80.0, 160.0]\n"


def test_tank_start_reads_a_corner(tmp_path):
    table = tmp_path / "tank_start.toml"
    table.write_text(START_TABLE)
    swings, phases = bench.tank_start("tt", table)
    assert swings == [0.27, 0.265, 0.266]
    assert phases == [40.0, -80.0, 160.0]


@pytest.mark.parametrize("text, message", [
    (None, "no tank start table"),
    ("[tt\nswing_v = ", "tank_start.toml"),
    ("[slow_hot]\nswing_v = [0.27, 0.27, 0.27]\nphase_deg = [0.0, 120.0, 240.0]\n", "no entry for corner 'tt'"),
    ("[tt]\nphase_deg = [0.0, 120.0, 240.0]\n", "swing_v as three numbers"),
    ("[tt]\nswing_v = [0.27, 0.27]\nphase_deg = [0.0, 120.0, 240.0]\n", "swing_v as three numbers"),
    ("[tt]\nswing_v = [0.27, 0.27, 0.27]\nphase_deg = [0.0, 120.0, nan]\n", "phase_deg as three numbers"),
    ("[tt]\nswing_v = [0.27, 0.0, 0.27]\nphase_deg = [0.0, 120.0, 240.0]\n", "outside"),
    ("[tt]\nswing_v = [0.27, 0.27, 0.27]\nphase_deg = [0.0, 90.0, 240.0]\n", "120 degrees apart"),
])
def test_bad_tank_start_is_refused(tmp_path, text, message):
    table = tmp_path / "tank_start.toml"
    if text is not None:
        table.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.tank_start("tt", table)


def test_tank_start_clamps_each_core_from_its_voltage_peak():
    lines = bench.start_lines([0.27, 0.265, 0.266], [40.0, -80.0, 160.0]).splitlines()
    period = 1 / bench.F_REF
    gates = [line for line in lines if line.startswith("vstartgate")]
    peaks = [float(line.split("pwl(")[1].split()[2]) for line in gates]
    for peak, phase in zip(peaks, [40.0, -80.0, 160.0]):
        # the cosine phase at time zero is the phase against the sine reference less 90 degrees
        assert math.cos(2 * math.pi * bench.F_REF * peak + math.radians(phase - 90.0)) == pytest.approx(1.0, abs=1e-9)
        assert 3e-12 <= peak < 2 * period
        assert bench.START_GRID_MARGIN < peak % bench.NOISE_GRID < bench.NOISE_GRID - bench.START_GRID_MARGIN
    hold = [line for line in lines if line.startswith("vstarthold")][0]
    assert float(hold.split("pwl(")[1].split()[2]) >= max(peaks) + bench.START_HOLD
    assert "vstartwave1 startwave1 0 sin(0 0.54 8e+09 0 0 40)" in lines


def test_off_grid_moves_by_whole_periods():
    period = 1 / bench.F_REF
    assert bench.off_grid(20e-12) == pytest.approx(20e-12)
    assert bench.off_grid(0.0) == pytest.approx(period)
    assert bench.off_grid(50e-12) == pytest.approx(50e-12 + period)


OP_START = """Warning: singular matrix:  check node xdut.vvar

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_singular_start_recovered_by_stepping_is_not_an_error():
    assert bench.ngspice_errors(OP_START + "No. of Data Rows : 47665\n") == []


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node xdut.vvar\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\nError: Transient op failed\nrun simulation(s) aborted\n",
    OP_START + "Warning: singular matrix:  check node xdut.p1\n",
    "Warning: singular matrix:  check node xdut.vvar\n",
    OP_START + "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node xdut.p1\n",
])
def test_unrecovered_singular_matrix_and_failed_steps_are_errors(text):
    assert bench.ngspice_errors(text)
