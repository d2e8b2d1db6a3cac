import pytest

from shifter import bench, model, parameters


LOG = """Doing analysis at TEMP = 27.000000
tank_capacitance_ff = 3.9229e+02
ring_resistance_ohm = 125.78
broken = nan
text = none
"""


def test_printed_figures_are_read_by_name():
    figures = parameters.printed(LOG, ["tank_capacitance_ff", "ring_resistance_ohm"], "ring.log")
    assert figures == {"tank_capacitance_ff": pytest.approx(392.29), "ring_resistance_ohm": pytest.approx(125.78)}


@pytest.mark.parametrize("name, message", [("absent", "no 'absent = ...'"), ("broken", "broken is nan"),
                                           ("text", "is not a number")])
def test_a_missing_or_garbled_figure_is_refused(name, message):
    with pytest.raises(bench.BenchError, match=message):
        parameters.printed(LOG, [name], "ring.log")


def test_a_written_parameter_file_loads_into_the_model(tmp_path):
    sections = {"free_running": {"vphase": [0.1, 0.4, 1.0], "frequency_hz": [7.97e9, 8.0e9, 8.03e9]},
                "core": {"amplitude_v": [0.27, 0.27, 0.27]},
                "injection": {"lock_range_hz": 7.5e7, "phase_deg": 168.0},
                "ring": {"coupling_hz": 1.6e9},
                "output": {"phase_deg": -32.0, "ratio_8g_db": -4.7, "ratio_16g_db": -20.2},
                "noise": {"tank_q": 15.0, "signal_power_w": 4.8e-5, "noise_factor": 24.7, "temperature_k": 300.15,
                          "flicker_corner_hz": 0.0},
                "reference_noise": {"offset_hz": [1e4, 1e5, 1e6, 1e7], "dbc_hz": [-100.0, -110.0, -125.0, -145.0]},
                "control": {"vphase_mid": 0.4, "vphase_low": 0.27, "vphase_high": 0.5}}
    path = tmp_path / "model_parameters.toml"
    parameters.write_parameters(path, "tt", sections)
    loaded = model.load(path)
    assert loaded.lock_range_hz == pytest.approx(7.5e7)
    assert model.free_running_hz(loaded, 0.4) == pytest.approx(8.0e9)
    # at the free-running centre the injected core sits at the injection phase
    assert model.solve(loaded, 0.4).theta_deg[0] == pytest.approx(168.0, abs=1e-6)


def test_curve_levels_keep_the_published_points_and_the_grid_outside_them():
    entry = {"vphase_mid": 0.39, "vphase_low": 0.27, "vphase_high": 0.50}
    assert parameters.curve_levels(entry) == [0.39, 0.50, 0.27]
    assert parameters.curve_levels(entry, (0.10, 0.25, 0.40, 0.55, 1.00)) == [0.39, 0.50, 0.55, 1.00, 0.10, 0.25, 0.27]
