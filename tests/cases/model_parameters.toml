# Hand-written test input for tests/test_model.py with plausible tt values, not a bench result.
corner = "tt"
reference_hz = 8.0e9

[free_running]
vphase = [0.10, 0.25, 0.40, 0.55, 1.00]
frequency_hz = [7.9700e9, 7.9824e9, 8.0013e9, 8.0220e9, 8.0300e9]

[core]
amplitude_v = [0.30, 0.30, 0.30]

[injection]
lock_range_hz = 6.6e7
phase_deg = -20.0

[ring]
coupling_hz = 1.6e9

[output]
phase_deg = 35.0
ratio_8g_db = 10.0
ratio_16g_db = 12.0

[noise]
tank_q = 12.0
signal_power_w = 5e-5
noise_factor = 3.0
temperature_k = 300.15
flicker_corner_hz = 0.0

[reference_noise]
offset_hz = [1e4, 1e5, 1e6, 1e7]
dbc_hz = [-112.0, -124.0, -136.0, -148.0]

[control]
vphase_mid = 0.39
vphase_low = 0.27
vphase_high = 0.50
