"""Behavioural model fits on cases with known answers"""

import math

import numpy as np
import pytest
from scipy.optimize import OptimizeResult

from model import fit
from model.fit import FitError

FREQ = np.linspace(6e9, 16e9, 41)


def write_complex(path, freq, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    rows = [" ".join([f"{f:.9e}"] + [f"{v.real:.9e} {v.imag:.9e}" for v in values])
            for f, *values in zip(freq, *vectors.values())]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


# Run files

def test_wrdata_gives_back_complex_vectors(tmp_path):
    print("reading a written wrdata file")
    values = (1 + 2j) * FREQ / 1e10
    write_complex(tmp_path / "run.txt", FREQ, {"v(out1)": values, "i(Vinterstage)": -values})
    freq, vectors = fit.read_wrdata(tmp_path / "run.txt", ["v(out1)", "i(Vinterstage)"])
    assert freq == pytest.approx(FREQ)
    assert vectors["v(out1)"] == pytest.approx(values, rel=1e-8)
    assert vectors["i(Vinterstage)"] == pytest.approx(-values, rel=1e-8)
    _, vectors = fit.read_wrdata(tmp_path / "run.txt", ["i(vinterstage)"])
    assert vectors["i(vinterstage)"] == pytest.approx(-values, rel=1e-8)


def test_a_missing_garbled_or_short_run_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_wrdata(tmp_path / "absent.txt", ["v(out1)"])
    write_complex(tmp_path / "run.txt", FREQ, {"v(out1)": FREQ * 0j + 1})
    with pytest.raises(FitError):
        fit.read_wrdata(tmp_path / "run.txt", ["v(rfout)"])
    text = (tmp_path / "run.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(FitError):
        fit.read_wrdata(tmp_path / "garbled.txt", ["v(out1)"])
    (tmp_path / "short.txt").write_text(text[0] + "\n" + text[1] + "\n")
    with pytest.raises(FitError):
        fit.read_wrdata(tmp_path / "short.txt", ["v(out1)"])


# Networks

def test_a_known_series_network_gives_back_its_values():
    r, l, c = fit.fit_series(FREQ, fit.series_rlc(FREQ, 18.0, 0.6e-9, 0.45e-12))
    assert (r, l, c) == pytest.approx((18.0, 0.6e-9, 0.45e-12), rel=1e-6)


def test_a_known_tank_gives_back_its_values():
    print("fitting a tank of 3 nH at Q 12 with 150 fF and 35 ohm across it")
    truth = (1 / 35, 150e-15, 3e-9, 2 * math.pi * 10e9 * 3e-9 / 12)
    fitted = fit.fit_tank(FREQ, fit.tank_admittance(FREQ, *truth))
    assert fitted == pytest.approx(truth, rel=1e-4)


def test_a_known_output_network_gives_back_its_values():
    truth = (3e-12, 1 / 80, 300e-15, 0.5e-9, 2.6)
    fitted = fit.fit_output(FREQ, fit.output_admittance(FREQ, *truth))
    assert fitted == pytest.approx(truth, rel=1e-3)


def test_a_network_with_no_resonance_fails():
    with pytest.raises(FitError):
        fit.fit_series(FREQ, 1 / (2j * np.pi * FREQ * 1e-12) - 50)
    with pytest.raises(FitError):
        fit.fit_tank(FREQ, np.full(FREQ.shape, np.nan, dtype=complex))


# Stages

STAGE1 = (100e-15, 0.55e-9, 18.0, 0.55e-12, 0.16, 1 / 35, 150e-15, 3e-9, 5.0, 600.0)
STAGE2 = (10e-12, 8.0, 60e-15, 30e-15, 0.08, 1 / 45, 300e-15, 0.4e-9, 3.0, 3e-12)


def test_stage1_is_inverting_and_gives_back_its_gain():
    print("fitting stage 1 to its own response")
    load = 1 / (3 + 2j * np.pi * FREQ * 0.6e-9 + 1 / (2j * np.pi * FREQ * 130e-15))
    v_rfin, v_tank, z_tank, v_base = fit.stage1_response(FREQ, STAGE1, load)
    index = 16
    phase = np.angle(v_tank[index] / v_base[index], deg=True)
    assert abs(phase) > 90, "stage 1 must invert at its peak"
    fitted, rms = fit.fit_stage1(FREQ, v_rfin, v_tank, z_tank, load)
    assert rms < 1e-3
    again = fit.stage1_response(FREQ, fitted, load)
    assert again[1] == pytest.approx(v_tank, rel=1e-3)
    assert fitted[4] == pytest.approx(STAGE1[4], rel=0.05)


def test_stage1_starts_its_tank_from_the_measured_load_too():
    print("a model load with 200 fF too much leaves no tank to start from, unless the measured load is given")
    load = 1 / (3 + 2j * np.pi * FREQ * 0.6e-9 + 1 / (2j * np.pi * FREQ * 130e-15))
    v_rfin, v_tank, z_tank, _ = fit.stage1_response(FREQ, STAGE1, load)
    heavy = load + 2j * np.pi * FREQ * 200e-15
    with pytest.raises(FitError):
        fit.fit_stage1(FREQ, v_rfin, v_tank, z_tank, heavy)
    fitted, rms = fit.fit_stage1(FREQ, v_rfin, v_tank, z_tank, heavy, load)
    assert len(fitted) == len(fit.STAGE1) and np.isfinite(rms)
    fitted, rms = fit.fit_stage1(FREQ, v_rfin, v_tank, z_tank, load, heavy)
    assert rms < 1e-3


def test_stage2_gives_back_its_gain():
    print("fitting stage 2 to its own response")
    termination = 1 / (5 + 2j * np.pi * FREQ * 0.6e-9)
    v_input, v_output, z_output, _ = fit.stage2_response(FREQ, STAGE2, termination)
    fitted, rms = fit.fit_stage2(FREQ, v_input, v_output, z_output, termination)
    assert rms < 1e-3
    again = fit.stage2_response(FREQ, fitted, termination)
    assert again[1] == pytest.approx(v_output, rel=1e-3)
    assert fitted[4] == pytest.approx(STAGE2[4], rel=0.05)


def test_a_stage_fit_with_a_garbled_run_fails():
    load = np.ones(FREQ.shape, dtype=complex) / 50
    v_rfin, v_tank, z_tank, _ = fit.stage1_response(FREQ, STAGE1, load)
    v_tank[3] = np.nan
    with pytest.raises(FitError):
        fit.fit_stage1(FREQ, v_rfin, v_tank, z_tank, load)
    with pytest.raises(FitError):
        fit.fit_stage1(FREQ[:3], v_rfin[:3], v_tank[:3], z_tank[:3], load[:3])


# Large signal

def test_tanh_compression_against_a_sampled_waveform():
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    for drive in (0.3, 1.0, 2.5):
        sampled = 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive
        assert fit.tanh_compression(drive) == pytest.approx(sampled, rel=1e-6)
    assert fit.tanh_compression(0.0) == 1.0


def test_a_known_limit_voltage_is_found():
    print("fitting the limit voltage of a 120 mV tanh stage")
    amplitudes = 0.12 * np.array([0.1, 0.4, 0.7, 1.0, 1.3, 2.0])
    compression = [fit.tanh_compression(a / 0.12) for a in amplitudes]
    assert fit.fit_limit(amplitudes, compression, 0.12 * 2.0) == pytest.approx(0.12, rel=1e-4)
    assert fit.fit_limit(amplitudes, compression, 0.12 * 0.7) == pytest.approx(0.12, rel=1e-4)
    assert fit.fit_limit(amplitudes, compression, 0.0) == pytest.approx(0.12, rel=1e-4)


def test_a_limit_is_fitted_up_to_the_given_drive():
    print("fitting a stage that follows a 150 mV tanh to 1.3 dB and then holds, in shuffled order")
    amplitudes = 0.15 * np.array([2.0, 0.2, 0.6, 1.0, 1.3, 3.0, 5.0])
    compression = [fit.tanh_compression(a / 0.15) for a in amplitudes]
    compression[-2:] = [compression[4]] * 2
    compression[0] = compression[4]
    assert fit.fit_limit(amplitudes, compression, 0.15 * 1.3) == pytest.approx(0.15, rel=1e-4)
    assert fit.fit_limit(amplitudes, compression, 0.15 * 5.0) > 0.2


def test_a_limit_with_no_compression_or_too_few_points_fails():
    with pytest.raises(FitError):
        fit.fit_limit([0.01, 0.02, 0.03], [1.0, 1.0, 0.9999], 0.03)
    with pytest.raises(FitError):
        fit.fit_limit([0.1], [0.9], 0.1)
    with pytest.raises(FitError):
        fit.fit_limit([0.1, 0.2, 0.3], [0.99, -0.9, 0.8], 0.3)


def unconverged(*arguments, **options):
    return OptimizeResult(x=np.atleast_1d(arguments[1]), success=False, status=0,
                          message="The maximum number of function evaluations is exceeded.")


def test_a_limit_fit_that_does_not_converge_fails(monkeypatch):
    print("a least-squares run that stops early must not give a limit")
    amplitudes = 0.12 * np.array([0.1, 0.4, 0.7, 1.0, 1.3, 2.0])
    compression = [fit.tanh_compression(a / 0.12) for a in amplitudes]
    monkeypatch.setattr(fit, "least_squares", unconverged)
    with pytest.raises(FitError, match="did not converge"):
        fit.fit_limit(amplitudes, compression, 0.12 * 2.0)


def test_a_step_fit_that_does_not_converge_fails(monkeypatch):
    time = np.linspace(0, 30e-9, 301)
    values = 0.42 + np.where(time >= 4e-9, 1e-3 * (1 - np.exp(-(time - 4e-9) / 2e-9)), 0)
    monkeypatch.setattr(fit, "least_squares", unconverged)
    with pytest.raises(FitError, match="did not converge"):
        fit.fit_first_order(time, values, 4e-9)


def test_fundamental_of_a_known_tone():
    time = np.linspace(0, 3e-9, 3001)
    for sign in (1, -1):
        values = 0.2 + sign * 0.3 * np.sin(2 * np.pi * 10e9 * time)
        tone = fit.fundamental(time, values, 10e9, 10)
        assert abs(tone) == pytest.approx(0.3, rel=1e-3)
        assert np.angle(tone, deg=True) == pytest.approx(-90 * sign, abs=0.5)
    with pytest.raises(FitError):
        fit.fundamental(time[:100], values[:100], 10e9, 10)


def test_a_known_first_order_step_is_found():
    time = np.linspace(0, 30e-9, 301)
    for step in (1e-3, -0.5e-3):
        values = 0.42 + np.where(time >= 4e-9, step * (1 - np.exp(-(time - 4e-9) / 2e-9)), 0)
        v0, fitted_step, tau = fit.fit_first_order(time, values, 4e-9)
        assert (v0, fitted_step, tau) == pytest.approx((0.42, step, 2e-9), rel=1e-4)
    with pytest.raises(FitError):
        fit.fit_first_order(time, values, 0.0)


def test_p1db_of_a_known_curve_in_either_order():
    pin = np.arange(-40.0, 1.0)
    gain = 18 - 10 * np.log10(1 + 10 ** ((pin + 18) / 10) * (10 ** 0.1 - 1))
    assert fit.p1db(pin, gain) == pytest.approx(-18, abs=0.05)
    assert fit.p1db(pin[::-1], gain[::-1]) == pytest.approx(-18, abs=0.05)
    with pytest.raises(FitError):
        fit.p1db(pin, np.full(pin.shape, 18.0))
