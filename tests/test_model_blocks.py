"""Model fits on block runs made by the model's own equations"""

import numpy as np
import pytest
from scipy.optimize import brentq

from model import fit
from model.fit import INTERSTAGE, FitError

FREQ = np.linspace(6e9, 16e9, 41)
SOURCE_OHMS = 50.0

# Parameters near the tt fit, with a stage 2 input inductor and a tank loss that the fit can see
TRUTH = {
    "c_pad_in": 210e-15, "l_in": 0.59e-9, "r_in": 18.0, "c_in": 0.53e-12, "gm1": 0.156, "g1": 0.029,
    "c1": 152e-15, "l1": 3.1e-9, "r1": 2.0, "r_f1": 507.0,
    "l_m": 0.63e-9, "r_m": 3.3,
    "l2": 50e-12, "r2": 7.8, "c2": 62e-15, "c_f2": 30e-15, "gm2": 0.081, "g3": 0.023, "c3": 305e-15,
    "l3": 0.38e-9, "r3": 3.4, "c_out": 2.9e-12,
    "vlim1": 0.105, "vlim2": 0.224,
}
NODES = ("rfin", "series1", "base1", "out1", "in2", "base2", "tank2", "rfout")


def model_matrix(p, freq):
    """Nodal admittance of the model's small-signal circuit, source and load of 50 ohm included."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    index = {name: number for number, name in enumerate(NODES)}
    matrix = np.zeros((len(s), len(NODES), len(NODES)), dtype=complex)

    def branch(a, b, y):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            matrix[:, index[node], index[node]] += y
            other = b if sign == 1 else a
            if other is not None:
                matrix[:, index[node], index[other]] -= y

    def transconductance(out, control, gm):
        # current gm v(control) leaves node out to ground
        matrix[:, index[out], index[control]] += gm

    branch("rfin", None, 1 / SOURCE_OHMS + s * p["c_pad_in"])
    branch("rfin", "series1", 1 / (s * p["l_in"]))
    branch("series1", "base1", 1 / p["r_in"])
    branch("base1", None, s * p["c_in"])
    branch("base1", "out1", 1 / p["r_f1"])
    transconductance("out1", "base1", p["gm1"])
    branch("out1", None, p["g1"] + s * p["c1"] + 1 / (p["r1"] + s * p["l1"]))
    branch("out1", "in2", 1 / (p["r_m"] + s * p["l_m"]))
    branch("in2", "base2", 1 / (p["r2"] + s * p["l2"]))
    branch("base2", None, s * p["c2"])
    branch("base2", "tank2", s * p["c_f2"])
    transconductance("tank2", "base2", p["gm2"])
    branch("tank2", None, p["g3"] + s * p["c3"] + 1 / (p["r3"] + s * p["l3"]))
    branch("tank2", "rfout", s * p["c_out"])
    branch("rfout", None, 1 / SOURCE_OHMS + 0 * s)
    return matrix


def model_runs(p, freq=FREQ):
    """The three AC runs of the block decks, as the model itself would give them."""
    matrix = model_matrix(p, freq)
    runs = []
    for node, amps in (("rfin", 1 / SOURCE_OHMS), ("out1", 1.0), ("rfout", 1.0)):
        drive = np.zeros((len(freq), len(NODES)), dtype=complex)
        drive[:, NODES.index(node)] = amps
        voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
        vectors = {f"v({name})": voltages[:, number] for number, name in enumerate(NODES)}
        vectors[INTERSTAGE] = (vectors["v(out1)"] - vectors["v(in2)"]) / (p["r_m"] + 2j * np.pi * freq * p["l_m"])
        runs.append(vectors)
    return runs


def write_wrdata(path, scale_name, scale, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def s21(p, freq=FREQ):
    runs = model_runs(p, freq)
    return 2 * runs[0]["v(rfout)"]


# Small signal

def test_the_interstage_load_of_a_plain_stage_2_is_its_series_network():
    print("stage 2 with no gain and no feedback: its input is l2, r2 and c2 in series")
    p = dict(TRUTH, gm2=0.0, c_f2=0.0)
    load, base2 = fit.interstage_load(p, FREQ)
    s = 2j * np.pi * FREQ
    series = p["r2"] + s * p["l2"] + 1 / (s * p["c2"])
    assert load == pytest.approx(1 / (p["r_m"] + s * p["l_m"] + series), rel=1e-9)
    assert base2 == pytest.approx(1 / (s * p["c2"]), rel=1e-9)


def test_the_interstage_load_agrees_with_the_whole_model():
    print("the load on stage 1's tank, against the model's nodal solution")
    load, base2 = fit.interstage_load(TRUTH, FREQ)

    # solve the model with stage 1 cut away and 1 A into the interstage
    p = dict(TRUTH, gm1=0.0, r_f1=1e30, g1=0.0, c1=1e-30, l1=1e30, r1=1e30)
    matrix = model_matrix(p, FREQ)
    out1 = NODES.index("out1")
    drive = np.zeros((len(FREQ), len(NODES), 1), dtype=complex)
    drive[:, out1, 0] = 1
    voltages = np.linalg.solve(matrix, drive)[..., 0]
    assert load == pytest.approx(1 / voltages[:, out1], rel=1e-6)
    current = (voltages[:, out1] - voltages[:, NODES.index("in2")]) / (p["r_m"] + 2j * np.pi * FREQ * p["l_m"])
    assert base2 == pytest.approx(voltages[:, NODES.index("base2")] / current, rel=1e-6)


def test_known_stages_come_back_from_the_block_runs():
    print("fitting the model to AC block runs that the model itself made")
    drive, tank, output = model_runs(TRUTH)
    fitted, rms1, rms2 = fit.fit_small_signal(FREQ, drive, tank, output)
    print(f"rms errors {rms1:.2e} and {rms2:.2e}")
    assert rms1 < 1e-4 and rms2 < 1e-4
    assert sorted(fitted) == sorted((*fit.STAGE1, *fit.STAGE2, "l_m", "r_m"))
    for name, value in fitted.items():
        assert value == pytest.approx(TRUTH[name], rel=1e-6), name
    assert np.abs(s21(dict(TRUTH, **fitted))) == pytest.approx(np.abs(s21(TRUTH)), rel=1e-4)


def test_a_capacitive_interstage_fails():
    drive, tank, output = model_runs(TRUTH)
    drive = dict(drive)
    drive[INTERSTAGE] = -drive[INTERSTAGE]
    with pytest.raises(FitError):
        fit.fit_small_signal(FREQ, drive, tank, output)


def test_block_runs_are_read_by_name(tmp_path):
    print("writing the three AC runs and reading them back")
    drive, tank, output = model_runs(TRUTH)
    write_wrdata(tmp_path / "input.txt", "frequency", FREQ,
                 {name: drive[name] for name in ("v(rfin)", "v(out1)", "v(in2)", "v(rfout)", INTERSTAGE)})
    write_wrdata(tmp_path / "out1.txt", "frequency", FREQ, {name: tank[name] for name in ("v(out1)", INTERSTAGE)})
    write_wrdata(tmp_path / "output.txt", "frequency", FREQ,
                 {name: output[name] for name in ("v(rfout)", "v(in2)", INTERSTAGE)})
    freq, read_drive, read_tank, read_output = fit.read_small_signal(tmp_path)
    assert freq == pytest.approx(FREQ)
    assert read_drive[INTERSTAGE] == pytest.approx(drive[INTERSTAGE], rel=1e-9)
    assert read_output["v(in2)"] == pytest.approx(output["v(in2)"], rel=1e-9)
    (tmp_path / "out1.txt").unlink()
    with pytest.raises(FitError):
        fit.read_small_signal(tmp_path)


# Large signal

def compressed_runs(folder, p, drive):
    """Power sweep of the blocks, each stage compressed as the model's tanh compresses a tone.

    Stage 1's drive is the source referred to base1, and stage 2's is out1
    referred to base2 through the interstage, both from the model's small
    signal at 10 GHz.
    """
    index = int(np.argmin(abs(FREQ - fit.TONE_HZ)))
    stage1 = [p[name] for name in fit.STAGE1]
    loads, bases = fit.interstage_load(p, np.array([fit.TONE_HZ]))
    base1 = fit.stage1_response(np.array([fit.TONE_HZ]), stage1, loads)[3][0]
    out1_per_source = drive["v(out1)"][index]
    rfout_per_out1 = drive["v(rfout)"][index] / drive["v(out1)"][index]
    period = 1 / fit.TONE_HZ
    time = np.arange(30 * 50 + 1) * period / 50
    carrier = np.exp(2j * np.pi * fit.TONE_HZ * time)
    chain = []
    for dbm in fit.BLOCK_DBM:
        source = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))
        out1 = source * out1_per_source * fit.tanh_compression(abs(source * base1) / p["vlim1"])
        rfout = out1 * rfout_per_out1 * fit.tanh_compression(abs(out1 * loads[0] * bases[0]) / p["vlim2"])
        chain.append(20 * np.log10(2 * abs(rfout) / source))
        vectors = {"v(source)": source * carrier, "v(out1)": out1 * carrier, "v(rfout)": rfout * carrier}
        write_wrdata(folder / f"blocks_{dbm}.txt", "time", time, {name: values.imag for name, values in vectors.items()})
    return chain


def chain_p1db(p, drive):
    """Input P1dB of the two tanh stages in cascade, solved finely."""
    index = int(np.argmin(abs(FREQ - fit.TONE_HZ)))
    stage1 = [p[name] for name in fit.STAGE1]
    loads, bases = fit.interstage_load(p, np.array([fit.TONE_HZ]))
    base1 = fit.stage1_response(np.array([fit.TONE_HZ]), stage1, loads)[3][0]
    out1_per_source = abs(drive["v(out1)"][index])

    def loss_db(dbm):
        source = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))
        first = fit.tanh_compression(abs(source * base1) / p["vlim1"])
        out1 = source * out1_per_source * first
        second = fit.tanh_compression(abs(out1 * loads[0] * bases[0]) / p["vlim2"])
        return -20 * np.log10(first * second) - 1

    return brentq(loss_db, -40, 0)


def test_known_limit_voltages_come_back(tmp_path):
    print("fitting the limits of a 105 mV and a 224 mV stage from their compressed tones")
    drive, _, _ = model_runs(TRUTH)
    chain = compressed_runs(tmp_path, TRUTH, drive)
    print("chain gain (dB) " + " ".join(f"{gain:.2f}" for gain in chain))
    vlim1, vlim2, circuit_p1db = fit.fit_limits(tmp_path, TRUTH, FREQ, drive)
    assert vlim1 == pytest.approx(TRUTH["vlim1"], rel=2e-3)
    assert vlim2 == pytest.approx(TRUTH["vlim2"], rel=2e-3)
    expected = chain_p1db(TRUTH, drive)
    print(f"P1dB {circuit_p1db:.2f} dBm against {expected:.2f} dBm")
    assert circuit_p1db == pytest.approx(expected, abs=0.3)


def test_limits_swap_with_the_stages(tmp_path):
    print("a stage 1 that limits later than stage 2 gives its limits back in that order")
    p = dict(TRUTH, vlim1=0.3, vlim2=0.18)
    drive, _, _ = model_runs(p)
    compressed_runs(tmp_path, p, drive)
    vlim1, vlim2, _ = fit.fit_limits(tmp_path, p, FREQ, drive)
    assert (vlim1, vlim2) == pytest.approx((0.3, 0.18), rel=2e-3)


def test_a_missing_or_garbled_power_step_fails(tmp_path):
    drive, _, _ = model_runs(TRUTH)
    compressed_runs(tmp_path, TRUTH, drive)
    path = tmp_path / f"blocks_{fit.BLOCK_DBM[3]}.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        fit.fit_limits(tmp_path, TRUTH, FREQ, drive)
    path.unlink()
    with pytest.raises(FitError):
        fit.fit_limits(tmp_path, TRUTH, FREQ, drive)


# Detectors

DETECTORS = {"in": (4.7, 2.44e-9, 13.9e-3), "out": (0.081, 1.8e-9, 141e-3)}
REST = 0.4234


def hold(k, tau, amplitude, time, start=fit.DETECTOR_START, frequency=fit.TONE_HZ):
    """The model's hold, tau dh/dt + h = k v^2, for a tone that starts at start."""
    after = np.clip(time - start, 0, None)
    rising = 1 - np.exp(-after / tau)
    pole = 1 / (1 + 2j * 2 * np.pi * frequency * tau)
    ripple = np.real(pole * np.exp(2j * 2 * np.pi * frequency * after)) - np.real(pole) * np.exp(-after / tau)
    return np.where(time >= start, k * amplitude ** 2 / 2 * (rising - ripple), 0.0)


def write_detector_run(path, detectors=DETECTORS, sign=1):
    time = np.arange(9001) * 2e-12
    tone = np.where(time >= fit.DETECTOR_START, np.sin(2 * np.pi * fit.TONE_HZ * (time - fit.DETECTOR_START)), 0)
    vectors = {"v(rfin)": detectors["in"][2] * tone, "v(rfout)": detectors["out"][2] * tone}
    for side, (k, tau, amplitude) in detectors.items():
        vectors[f"v(det_{side})"] = REST + sign * hold(k, tau, amplitude, time)
    write_wrdata(path, "time", time, vectors)


def test_the_hold_solves_its_equation():
    print("checking the analytic hold against a fine numerical integration")
    time = np.arange(200001) * 0.05e-12
    k, tau, amplitude = DETECTORS["in"]
    tone = np.where(time >= fit.DETECTOR_START, amplitude * np.sin(2 * np.pi * fit.TONE_HZ * (time - fit.DETECTOR_START)), 0)
    decay = np.exp(-0.05e-12 / tau)
    numeric = np.zeros_like(time)
    for step in range(1, len(time)):
        source = k * (tone[step] ** 2 + tone[step - 1] ** 2) / 2
        numeric[step] = numeric[step - 1] * decay + source * (1 - decay)
    assert hold(k, tau, amplitude, time) == pytest.approx(numeric, abs=1e-3 * k * amplitude ** 2 / 2)


def test_known_detectors_come_back(tmp_path):
    print("fitting two detectors of unequal gain and time constant")
    write_detector_run(tmp_path / "detector.txt")
    fitted = fit.fit_detectors(tmp_path)
    for side, (k, tau, _) in DETECTORS.items():
        assert fitted[f"k_{side}"] == pytest.approx(k, rel=1e-3), side
        assert fitted[f"tau_{side}"] == pytest.approx(tau, rel=5e-3), side
        assert fitted[f"v0_{side}"] == pytest.approx(REST, abs=1e-9), side


def test_detectors_swap_with_their_taps(tmp_path):
    swapped = {"in": DETECTORS["out"], "out": DETECTORS["in"]}
    write_detector_run(tmp_path / "detector.txt", swapped)
    fitted = fit.fit_detectors(tmp_path)
    assert fitted["k_in"] == pytest.approx(swapped["in"][0], rel=1e-3)
    assert fitted["tau_out"] == pytest.approx(swapped["out"][1], rel=5e-3)


def test_a_falling_or_missing_detector_fails(tmp_path):
    write_detector_run(tmp_path / "detector.txt", sign=-1)
    with pytest.raises(FitError):
        fit.fit_detectors(tmp_path)
    (tmp_path / "detector.txt").unlink()
    with pytest.raises(FitError):
        fit.fit_detectors(tmp_path)
