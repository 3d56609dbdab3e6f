import math
import shutil
import subprocess

import numpy as np
import pytest

from abocfia import measure


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def single_pole(gain, pole_hz):
    freq = np.logspace(0, 8, 321)
    return freq, gain / (1 + 1j * freq / pole_hz)


# gain and bandwidth

def test_gain_error_reads_one_percent_low():
    freq, response = single_pole(99.0, 150e3)
    assert measure.gain_error_pct(freq, response, 100.0) == pytest.approx(1.0, abs=0.01)


def test_gain_error_catches_factor_two():
    freq, response = single_pole(50.0, 150e3)
    assert measure.gain_error_pct(freq, response, 100.0) == pytest.approx(50.0, abs=0.1)


def test_gain_error_high_reads_positive():
    freq, response = single_pole(101.0, 150e3)
    assert measure.gain_error_pct(freq, response, 100.0) == pytest.approx(1.0, abs=0.01)


def test_endpoint_gain_error_known_answer():
    # 10 V/V nominal, 9.9 V/V measured: 1 % low, in either polarity and either order
    points = [(0.35 + 0.1485, 0.015), (0.35 - 0.1485, -0.015)]
    assert measure.endpoint_gain_error_pct(points, 10.0) == pytest.approx(1.0, abs=1e-6)
    assert measure.endpoint_gain_error_pct(points[::-1], 10.0) == pytest.approx(1.0, abs=1e-6)
    inverted = [(0.35 - 0.1485, 0.015), (0.35 + 0.1485, -0.015)]
    assert measure.endpoint_gain_error_pct(inverted, 10.0) == pytest.approx(1.0, abs=1e-6)


def test_endpoint_gain_error_catches_factor_two():
    points = [(0.35 + 0.075, 0.015), (0.35 - 0.075, -0.015)]
    assert measure.endpoint_gain_error_pct(points, 10.0) == pytest.approx(50.0, abs=1e-6)


def test_endpoint_gain_same_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_gain_error_pct([(0.4, 0.01), (0.3, 0.01)], 10.0)


def test_bandwidth_of_single_pole():
    freq, response = single_pole(100.0, 150e3)
    assert measure.bandwidth_hz(freq, response) == pytest.approx(150e3, rel=0.01)


def test_bandwidth_missing_fails():
    freq, response = single_pole(100.0, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(freq, response)


# cmrr

def test_cmrr_known_answer_both_orders():
    common_mode = np.linspace(0.2, 0.5, 13)
    offset = 1e-3 + 30e-6 * (common_mode - 0.2) / 0.3
    assert measure.cmrr_db(common_mode, offset) == pytest.approx(80.0, abs=0.01)
    assert measure.cmrr_db(common_mode[::-1], offset[::-1]) == pytest.approx(80.0, abs=0.01)
    assert measure.cmrr_db(common_mode, -offset) == pytest.approx(80.0, abs=0.01)


def test_cmrr_uses_the_whole_spread():
    common_mode = np.linspace(0.2, 0.5, 13)
    offset = np.zeros(13)
    offset[6] = 60e-6
    assert measure.cmrr_db(common_mode, offset) == pytest.approx(20 * math.log10(0.1 / 60e-6), abs=0.01)


def test_cmrr_window_catches_a_slope_the_span_hides():
    # offset rises 30 uV to mid range and falls back: the span sees 30 uV over 0.3 V (80 dB),
    # each 0.1 V window 20 uV over 0.1 V (74 dB)
    common_mode = np.linspace(0.2, 0.5, 13)
    offset = 200e-6 * (0.15 - np.abs(common_mode - 0.35))
    expected = 20 * math.log10(0.1 / 20e-6)
    assert measure.cmrr_db(common_mode, offset) == pytest.approx(expected, abs=0.01)
    assert measure.cmrr_db(common_mode[::-1], -offset[::-1]) == pytest.approx(expected, abs=0.01)


def test_cmrr_window_at_the_bottom_of_the_range():
    # all the movement between 0.2 and 0.3 V: 50 uV over the window (66 dB)
    common_mode = np.linspace(0.2, 0.5, 13)
    offset = np.where(common_mode < 0.3, 50e-6 * (0.3 - common_mode) / 0.1, 0.0)
    assert measure.cmrr_db(common_mode, offset) == pytest.approx(20 * math.log10(0.1 / 50e-6), abs=0.01)


def test_cmrr_flat_offset_is_undecided():
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db([0.2, 0.35, 0.5], [1e-3, 1e-3, 1e-3])


def test_cmrr_sweep_narrower_than_a_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db([0.2, 0.25], [0.0, 1e-6])


# overshoot

def test_overshoot_of_rlc_zeta_half(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy("tests/cases/rlc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rlc_step.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, signal = measure.vector(measure.read_table(tmp_path / "rlc_step.dat"), "v(b)")
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert expected == pytest.approx(16.3, abs=0.05)
    assert measure.overshoot_pct(time, signal, 100e-9, 3e-6) == pytest.approx(expected, abs=0.5)
    assert measure.overshoot_pct(time, -signal, 100e-9, 3e-6) == pytest.approx(expected, abs=0.5)


def test_overshoot_of_first_order_is_zero():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time < 1e-7, 0.0, 1 - np.exp(-(time - 1e-7) / 2e-8))
    assert measure.overshoot_pct(time, signal, 1e-7, 1e-6) == pytest.approx(0.0, abs=0.01)


def test_overshoot_flat_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.ones(1001), 1e-7, 1e-6)


# loop gain

def probe_runs(freq, forward, z_out, z_in):
    """Probe readings at a break between a driver (-forward, z_out) and a load z_in."""
    v_load = 1.0 / (1.0 + forward + z_out / z_in)
    v_drive = v_load - 1.0
    i_load = (1.0 + forward) * z_in / z_out
    i_load = 1.0 / (1.0 + i_load)
    return v_drive, v_load, i_load


def test_tian_recovers_loaded_loop_gain():
    freq = np.logspace(2, 9, 701)
    s = 2j * np.pi * freq
    forward = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))
    z_out, z_in = 1e3 * np.ones_like(s), 1e3 + 1 / (s * 1e-12)
    v_drive, v_load, i_load = probe_runs(freq, forward, z_out, z_in)
    expected = forward * z_in / (z_in + z_out)
    assert np.allclose(measure.tian_loop_gain(v_drive, v_load, i_load), expected, rtol=1e-9)


def test_phase_margin_of_integrator_and_pole():
    freq = np.logspace(3, 9, 1201)
    s = 2j * np.pi * freq
    crossing = 1e6
    gain = (2 * np.pi * crossing / s) / (1 + s / (2 * np.pi * crossing))
    margin, ugf = measure.phase_margin(freq, gain)
    # |T| = 1 where w/w0 * sqrt(1 + (w/w0)^2) = 1
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(crossing * x, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.5)


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(3, 6, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 10 * np.ones(101, dtype=complex))


# settling, means and fourier

def test_settle_time_of_decay():
    time = np.linspace(0, 100e-6, 10001)
    signal = 0.35 + 0.3 * np.exp(-time / 10e-6)
    expected = 10e-6 * math.log(0.3 / 1.5e-3)
    assert measure.settle_time(time, signal, 1.5e-3, 0.35) == pytest.approx(expected, rel=0.01)


def test_settle_time_never_settled_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(time * 1e5), 1e-3, 0.0)


def test_fourier_amplitude_and_thd():
    time = np.linspace(0, 3e-3, 30001)
    signal = 0.35 + 0.15 * np.sin(2 * np.pi * 1e3 * time) + 0.0015 * np.sin(2 * np.pi * 3e3 * time)
    fundamental, harmonics = measure.fourier(time, signal, 1e3)
    assert fundamental == pytest.approx(0.15, rel=1e-3)
    assert measure.thd_db(fundamental, harmonics) == pytest.approx(-40.0, abs=0.1)


# reading results

def test_read_table_complex_and_real(tmp_path):
    path = write_table(tmp_path / "a.dat", ["frequency", "v(out)", "v(out)", "v(x)"],
                       [[1, 2, 3, 4], [10, 5, 6, 7]])
    scale, freq, vectors = measure.read_table(path)
    assert scale == "frequency"
    assert vectors["v(out)"][1] == 5 + 6j
    assert vectors["v(x)"][0] == 4


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat")


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(out)\n0 1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time v(out)\n0 1\n1e-9 x1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_vector_fails(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1], [1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.vector(measure.read_table(path), "v(out)")
