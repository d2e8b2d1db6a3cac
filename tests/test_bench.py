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
