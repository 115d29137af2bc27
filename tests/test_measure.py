"""Tests of the measurement code"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise, sparams, step, testmode, tone
from measure.sparams import MeasurementError

CASES = Path(__file__).parent / "cases"
GHZ = 1e9


def sweep(points=400):
    return np.linspace(0.5 * GHZ, 40 * GHZ, points)


def flat(frequency, gain_db, s11=0.1, s12=0.01, s22=0.1):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 1] = s11, s12, s22
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20)
    return s


# S-parameters
def test_pad_reads_its_loss_match_and_stability():
    found = sparams.network_figures(sparams.load(CASES / "pad_3db.s2p"))
    assert found["s21_min_db"] == pytest.approx(-3.0, abs=1e-3)
    assert found["ripple_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["s11_max_db"] == pytest.approx(-40.0, abs=1e-3)
    delta = 0.01 * 0.01 - 10 ** (-6 / 20)
    assert found["k_min"] == pytest.approx((1 - 2e-4 + delta ** 2) / (2 * 10 ** (-6 / 20)), rel=1e-6)
    assert found["delta_max"] == pytest.approx(abs(delta), rel=1e-6)
    assert found["zin_re_10g"] == pytest.approx(50 * 1.01 / 0.99, rel=1e-6)


def test_ramp_reads_its_ripple_and_minimum():
    found = sparams.network_figures(sparams.load(CASES / "ramp_gain.s2p"))
    assert found["ripple_db"] == pytest.approx(3.0, abs=0.01)
    assert found["s21_min_db"] == pytest.approx(15.0, abs=0.01)
    assert found["s21_10g_db"] == pytest.approx(15 + 3 * 3.5 / 9, abs=0.01)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)


@pytest.mark.parametrize("low_end_first", [True, False])
def test_worst_gain_and_match_are_found_at_either_end(low_end_first):
    frequency = sweep()
    gain = np.where(frequency < 11 * GHZ, 14.0, 18.0) if low_end_first else np.where(frequency < 11 * GHZ, 18.0, 14.0)
    s11 = np.where(frequency < 10 * GHZ, 0.5, 0.1) if low_end_first else np.where(frequency < 10 * GHZ, 0.1, 0.5)
    found = sparams.figures(frequency, flat(frequency, gain, s11=s11))
    assert found["s21_min_db"] == pytest.approx(14.0)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(0.5))


def rollett_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


def test_known_active_two_port_reads_its_k_and_delta():
    frequency = sweep()
    found = sparams.figures(frequency, flat(frequency, 20 * np.log10(4), s11=0.5, s12=0.1, s22=0.5))
    assert found["k_min"] == pytest.approx(0.653125, rel=1e-9)
    assert found["delta_max"] == pytest.approx(0.15, rel=1e-9)


@pytest.mark.parametrize("low_end_first", [True, False])
def test_least_k_and_largest_delta_are_found_at_either_end(low_end_first):
    frequency = sweep()
    low = frequency < 2 * GHZ
    first = low == low_end_first
    s11 = np.where(first, 0.5, 0.9)
    s12 = np.where(first, 0.2, 0.01)
    s22 = np.where(first, 0.5, -0.9)
    found = sparams.figures(frequency, flat(frequency, 12.0, s11=s11, s12=s12, s22=s22))
    gain = 10 ** (12 / 20)
    k_first, delta_first = rollett_by_hand(0.5, 0.2, gain, 0.5)
    k_second, delta_second = rollett_by_hand(0.9, 0.01, gain, -0.9)
    assert k_first < 1 < k_second and delta_first < delta_second < 1
    assert found["k_min"] == pytest.approx(k_first, rel=1e-9)
    assert found["delta_max"] == pytest.approx(delta_second, rel=1e-9)


def test_gain_sign_is_kept():
    frequency = sweep()
    assert sparams.figures(frequency, flat(frequency, -6.0))["s21_min_db"] == pytest.approx(-6.0)


def test_sweep_that_misses_the_band_fails():
    frequency = np.linspace(0.5 * GHZ, 12 * GHZ, 200)
    with pytest.raises(MeasurementError, match="does not cover"):
        sparams.figures(frequency, flat(frequency, 15.0))


def test_missing_and_garbled_touchstone_fail(tmp_path):
    with pytest.raises(MeasurementError):
        sparams.load(tmp_path / "absent.s2p")
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n1e9 0.1 0 0.5\n2e9 nonsense\n")
    with pytest.raises(MeasurementError):
        sparams.load(garbled)


# Noise figure
def test_matched_3db_pad_at_290_kelvin_reads_3db(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "pad_3db_noise.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "pad_3db_noise.sp"], cwd=tmp_path, check=True, capture_output=True)
    found = noise.figures(*noise.load(tmp_path / "pad_noise.txt"))
    assert found["nf_10g_db"] == pytest.approx(3.0, abs=0.05)
    assert found["nf_max_db"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_noise_figure_is_found_at_either_end(rising):
    frequency = np.linspace(6 * GHZ, 16 * GHZ, 41)
    unit = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS
    factor = np.where(frequency < 11 * GHZ, 1.0, 3.0) if rising else np.where(frequency < 11 * GHZ, 3.0, 1.0)
    found = noise.figures(frequency, factor * unit)
    assert found["nf_max_db"] == pytest.approx(10 * np.log10(4))
    assert found["nf_10g_db"] == pytest.approx(10 * np.log10(2 if rising else 4))


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("6e9 1e-18\n7e9 -1e-18\n8e9 1e-18\n")
    with pytest.raises(MeasurementError):
        noise.load(path)
    with pytest.raises(MeasurementError):
        noise.load(tmp_path / "absent.txt")


# Tone amplitude
def test_tone_amplitude_and_gain():
    frequency = 10 * GHZ
    time = np.linspace(0, 3e-9, 6001)
    source = 0.02 * np.sin(2 * np.pi * frequency * time)
    load = 0.08 * np.sin(2 * np.pi * frequency * time + 1.0) + 0.3
    a = tone.phasor(time, source, frequency, 1e-9, 10)
    b = tone.phasor(time, load, frequency, 1e-9, 10)
    assert abs(a) == pytest.approx(0.02, rel=1e-3)
    assert abs(b) == pytest.approx(0.08, rel=1e-3)
    assert tone.transducer_gain_db(a, b) == pytest.approx(20 * np.log10(8), abs=0.01)
    assert tone.transducer_gain_db(b, a) == pytest.approx(-20 * np.log10(2), abs=0.01)


def test_tone_amplitude_from_sparse_uneven_steps():
    frequency = 10 * GHZ
    steps = np.random.default_rng(7).uniform(8e-12, 16e-12, 400)
    time = np.concatenate(([0], np.cumsum(steps)))
    values = 0.05 * np.cos(2 * np.pi * frequency * time)
    assert abs(tone.phasor(time, values, frequency, 1e-9, 20)) == pytest.approx(0.05, rel=2e-3)


def test_tone_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        tone.phasor(time, np.zeros_like(time), 10 * GHZ, 0.5e-9, 10)


def test_waveform_table_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    rows = "\n".join(f"{t:e} {2 * t:e} {3 * t:e}" for t in np.linspace(0, 1e-9, 20))
    path.write_text("time v(a) v(b)\n" + rows + "\n")
    b, a = tone.load(path, ["v(b)", "v(a)"])
    assert b[-1] == pytest.approx(3e-9) and a[-1] == pytest.approx(2e-9)
    with pytest.raises(MeasurementError):
        tone.load(path, ["v(c)"])
    path.write_text("time v(a)\n1 2\n3\n")
    with pytest.raises(MeasurementError):
        tone.load(path, ["v(a)"])


# Test-mode estimate
def test_estimate_reads_the_ratio_of_rises():
    input_rise = testmode.rise(0.40, 0.401, 1.2, 1.2, "input")
    output_rise = testmode.rise(0.41, 0.41 + 0.05e-3, 1.2, 1.2, "output")
    assert testmode.gain_estimate_db(input_rise, output_rise, 30.0) == pytest.approx(30.0 + 10 * np.log10(0.05), abs=1e-9)
    assert testmode.gain_estimate_db(output_rise, input_rise, 30.0) == pytest.approx(30.0 - 10 * np.log10(0.05), abs=1e-9)


def test_supply_step_is_taken_out_of_both_rises():
    sag = -0.2e-3
    input_rise = testmode.rise(0.40, 0.40 + 1.0e-3 + sag, 1.2, 1.2 + sag, "input")
    output_rise = testmode.rise(0.41, 0.41 + 0.4e-3 + sag, 1.2, 1.2 + sag, "output")
    assert input_rise == pytest.approx(1.0e-3) and output_rise == pytest.approx(0.4e-3)
    assert testmode.gain_estimate_db(input_rise, output_rise, 0.0) == pytest.approx(10 * np.log10(0.4))


def test_calibration_makes_the_estimate_equal_s21():
    constant = testmode.calibration_db(1.2e-3, 1.1e-3, 17.0)
    assert testmode.gain_estimate_db(1.2e-3, 1.1e-3, constant) == pytest.approx(17.0)


@pytest.mark.parametrize("readings", [(0.40, 0.40), (0.40, 0.399), (0.40, float("nan"))])
def test_a_detector_that_does_not_rise_fails(readings):
    with pytest.raises(MeasurementError):
        testmode.rise(*readings, 1.2, 1.2, "input")


def test_testmode_post_reads_the_log_and_fails_on_a_missing_reading(tmp_path):
    from measure.__main__ import testmode_error
    lines = ["input_off = 0.40", "input_on = 0.4010", "output_off = 0.41", "output_on = 0.4110",
             "supply_off = 1.2", "supply_on = 1.2", "s21_10g_db = 18.0", "calibration_db = 18.5"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert testmode_error(tmp_path)["error_db"] == pytest.approx(0.5)
    (tmp_path / "run.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="input_off"):
        testmode_error(tmp_path)


# Bias loop step
def ringing_pulse(time, edge, damping, swing, natural_hz=30e6, final=0.2):
    """A second-order loop's response to a current step at a node it holds, settling at final times the swing."""
    omega = 2 * np.pi * natural_hz
    ringing = omega * np.sqrt(1 - damping ** 2)
    after = np.clip(time - edge, 0, None)
    pulse = np.exp(-damping * omega * after) * np.sin(ringing * after) / np.sqrt(1 - damping ** 2)
    return np.where(time > edge, swing * (pulse + final * (1 - np.exp(-after / 2e-9))), 0.0)


def second_order_overshoot_pct(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("damping", [0.3, 0.456, 0.7])
@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_second_order_loop(damping, sign):
    time = np.linspace(0, 1e-6, 20001)
    values = 0.9 + ringing_pulse(time, 100e-9, damping, sign * 1e-3, final=0.0)
    found = step.overshoot_pct(time, values, 100e-9, 1e-6, 100e-9)
    assert found == pytest.approx(second_order_overshoot_pct(damping), rel=0.02, abs=0.05)


def test_a_pulse_that_settles_without_ringing_reads_zero():
    time = np.linspace(0, 1e-6, 20001)
    after = np.clip(time - 100e-9, 0, None)
    values = 0.9 + np.where(time > 100e-9, 1e-3 * (np.exp(-after / 50e-9) - np.exp(-after / 5e-9)) + 1e-4, 0.0)
    assert step.overshoot_pct(time, values, 100e-9, 1e-6, 100e-9) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ringing_first", [True, False])
def test_the_worse_edge_is_found_in_either_order(ringing_first):
    time = np.linspace(0, 2e-6, 40001)
    first, second = (0.3, 0.8) if ringing_first else (0.8, 0.3)
    values = 0.9 + ringing_pulse(time, 100e-9, first, 1e-3, final=0.0)
    values = values + ringing_pulse(time, 1100e-9, second, -1e-3, final=0.0)
    found = step.worst_overshoot_pct(time, values, [100e-9, 1100e-9], 2e-6, 100e-9)
    assert found == pytest.approx(second_order_overshoot_pct(0.3), rel=0.02)


def test_a_node_that_does_not_move_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="does not move"):
        step.overshoot_pct(time, np.full_like(time, 0.9), 100e-9, 1e-6, 100e-9)
    with pytest.raises(MeasurementError, match="too few points"):
        step.overshoot_pct(time, np.full_like(time, 0.9), 2e-6, 3e-6, 100e-9)


def test_bias_step_post_fails_without_its_edge_times(tmp_path):
    from measure.__main__ import bias_step
    time = np.linspace(0, 2.1e-6, 4201)
    values = 0.9 + ringing_pulse(time, 100e-9, 0.5, 1e-4) + ringing_pulse(time, 1100e-9, 0.5, -1e-4)
    rows = "\n".join(f"{t:e} {v:.12e}" for t, v in zip(time, values))
    (tmp_path / "step.txt").write_text("time v(b1)\n" + rows + "\n")
    (tmp_path / "run.log").write_text("step_up = 100e-9\nstep_down = 1100e-9\nstep_end = 2100e-9\n")
    assert bias_step(tmp_path)["overshoot_pct"] == pytest.approx(second_order_overshoot_pct(0.5), rel=0.05)
    (tmp_path / "run.log").write_text("step_up = 100e-9\nstep_end = 2100e-9\n")
    with pytest.raises(MeasurementError, match="step_down"):
        bias_step(tmp_path)
