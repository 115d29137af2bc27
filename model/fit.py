"""Behavioural model fits"""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, least_squares

from measure import tone
from measure.sparams import MeasurementError
from measure.tone import transducer_gain_db


class FitError(ValueError):
    """A run that can't be read, or a fit that can't stand."""


# Run files

def read_wrdata(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into its scale and named vectors.

    Complex vectors take two columns, real and imaginary, under the same name.
    """
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise FitError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError(f"{path}: rows do not match the header {header}")
    vectors = {}
    for name in names:
        columns = [index for index, column in enumerate(header) if column.lower() == name.lower()]
        if len(columns) == 1:
            vectors[name] = data[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise FitError(f"{path}: no vector {name}")
    return data[:, 0], vectors


# Small-signal networks

def series_rlc(freq, r, l, c):
    omega = 2 * np.pi * freq
    return r + 1j * omega * l + 1 / (1j * omega * c)


def tank_admittance(freq, g, c, l, r):
    """Parallel G and C beside an inductor L with its series loss r."""
    omega = 2 * np.pi * freq
    return g + 1j * omega * c + 1 / (r + 1j * omega * l)


def input_admittance(freq, c_pad, r, l, c):
    return 1j * 2 * np.pi * freq * c_pad + 1 / series_rlc(freq, r, l, c)


def output_admittance(freq, c_out, g, c, l, r):
    """Series output cap into the stage 2 tank.

    The output pad is left to the tank's cap. With a cap on both sides of
    c_out the network could scale the tank's voltage, and the stage's
    transconductance would not be unique.
    """
    omega = 2 * np.pi * freq
    tank = 1 / tank_admittance(freq, g, c, l, r)
    return 1 / (1 / (1j * omega * c_out) + tank)


def _check(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.shape != values.shape or freq.size < 4:
        raise FitError(f"{what}: too few points to fit")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: values are not finite")
    return freq, values


def _refine(model, start, freq, target, what):
    """Least squares on the relative complex error, with every parameter positive."""
    scale = np.abs(target)

    def residual(logs):
        error = (model(freq, *np.exp(logs)) - target) / scale
        return np.concatenate([error.real, error.imag])

    # trial steps may overflow, and the optimiser steps back from them
    with np.errstate(all="ignore"):
        result = least_squares(residual, np.log(start), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return tuple(np.exp(result.x))


def _reactive_fit(freq, reactive):
    """Least squares of a reactive part as a omega - b / omega: (a, b).

    The columns are scaled to the band's middle, so that omega and 1 / omega
    do not differ by twenty decades in one matrix.
    """
    centre = 2 * np.pi * np.median(freq)
    ratio = freq / np.median(freq)
    rising, falling = np.linalg.lstsq(np.column_stack([ratio, -1 / ratio]), reactive, rcond=None)[0]
    return float(rising / centre), float(falling * centre)


def fit_series(freq, impedance, what="series network"):
    """Series R, L and C from an impedance, by linear least squares: (r, l, c)."""
    freq, impedance = _check(freq, impedance, what)
    r = float(np.mean(impedance.real))
    l, elastance = _reactive_fit(freq, impedance.imag)
    if elastance <= 0 or r <= 0:
        raise FitError(f"{what}: no series resonance (r {r:.3g}, 1/C {elastance:.3g})")
    return r, max(float(l), 0.0), float(1 / elastance)


def _series_start(freq, impedance):
    """A starting series R, L and C that is positive even where feedback makes the real part negative."""
    l, elastance = _reactive_fit(freq, impedance.imag)
    r = max(float(np.mean(impedance.real)), 1.0)
    return r, max(l, 1e-12), 1 / elastance if elastance > 0 else 100e-15


def fit_input(freq, admittance, what="input"):
    """Pad C beside a series R, L and C: (c_pad, r, l, c)."""
    freq, admittance = _check(freq, admittance, what)
    r, l, c = fit_series(freq, 1 / admittance, what)
    start = (10e-15, r, max(l, 1e-12), c)
    return _refine(input_admittance, start, freq, admittance, what)


def fit_tank(freq, admittance, what="tank"):
    """Parallel G, C and L with the inductor's series loss: (g, c, l, r)."""
    freq, admittance = _check(freq, admittance, what)
    g = float(np.mean(admittance.real))
    c, reciprocal_l = _reactive_fit(freq, admittance.imag)
    if c <= 0 or reciprocal_l <= 0 or g <= 0:
        raise FitError(f"{what}: no parallel resonance (G {g:.3g}, C {c:.3g}, 1/L {reciprocal_l:.3g})")
    l = 1 / reciprocal_l
    # start the inductor at a Q of 10 in the middle of the band
    start = (g, c, l, float(2 * np.pi * np.median(freq) * l / 10))
    return _refine(tank_admittance, start, freq, admittance, what)


def fit_output(freq, admittance, what="output"):
    """Series output C and the stage 2 tank: (c_out, g, c, l, r)."""
    freq, admittance = _check(freq, admittance, what)
    omega = 2 * np.pi * freq
    # start from a large output cap in front of the tank seen directly
    c_out = 3e-12
    tank = 1 / (1 / admittance - 1 / (1j * omega * c_out))
    g, c, l, r = fit_tank(freq, tank, what)
    return _refine(output_admittance, (c_out, g, c, l, r), freq, admittance, what)


def fit_gain(values, what="transconductance"):
    """A real gain from its complex values over the band, as the mean magnitude."""
    values = np.asarray(values, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what}: no finite values")
    return float(np.mean(np.abs(values)))


# Large signal

def tanh_compression(drive):
    """Fundamental of tanh(x sin t) over x, for a peak drive x in units of the limit voltage."""
    drive = float(drive)
    if drive < 1e-6:
        return 1.0
    integral, _ = quad(lambda angle: math.tanh(drive * math.sin(angle)) * math.sin(angle), 0, math.pi)
    return 2 * integral / (math.pi * drive)


def fit_limit(amplitudes, compression, last, what="limit voltage"):
    """Limit voltage of a tanh stage from its gain compression against its peak drive, up to the drive last.

    The transistors' compression grows more slowly with drive than a tanh's,
    so no one limit follows them across the whole sweep. The bench passes the
    stage's drive where the whole chain has fallen 1 dB as last, so that
    the fit holds where the model's P1dB is decided.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    compression = np.asarray(compression, dtype=float)
    if amplitudes.shape != compression.shape or not np.all(np.isfinite(compression)):
        raise FitError(f"{what}: amplitudes and compression do not match")
    if not np.all(compression > 0) or not np.all(amplitudes > 0):
        raise FitError(f"{what}: amplitudes and compression must be positive")
    order = np.argsort(amplitudes)
    amplitudes, compression = amplitudes[order], compression[order]
    reached = np.nonzero(-20 * np.log10(compression) >= 0.05)[0]
    if amplitudes.size < 2 or reached.size == 0:
        raise FitError(f"{what}: the sweep never compresses by 0.05 dB")

    # reach at least the first point past 0.05 dB, which a stage that
    # compresses late needs to show its limit at all
    used = slice(0, max(int(np.count_nonzero(amplitudes <= last * (1 + 1e-9))), reached[0] + 1, 2))

    def residual(log_limit):
        limit = math.exp(log_limit[0])
        return [20 * math.log10(tanh_compression(a / limit)) - 20 * math.log10(k)
                for a, k in zip(amplitudes[used], compression[used])]

    start = math.log(float(np.median(amplitudes[used])))
    result = least_squares(residual, [start])
    if not result.success:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return float(math.exp(result.x[0]))


def fundamental(time, values, frequency, periods):
    """Complex amplitude of a tone over the last whole periods of a waveform."""
    time = np.asarray(time, dtype=float)
    try:
        return tone.phasor(time, np.asarray(values, dtype=float), frequency, time[-1] - periods / frequency, periods)
    except MeasurementError as error:
        raise FitError(str(error)) from None


def fit_first_order(time, values, start):
    """Step response v0 + step (1 - exp(-(t - start) / tau)): (v0, step, tau)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[time < start]
    after = time >= start
    if before.size < 2 or after.sum() < 8:
        raise FitError("detector run too short around its step")
    v0 = float(np.mean(before))

    def residual(parameters):
        step, log_tau = parameters
        return v0 + step * (1 - np.exp(-(time[after] - start) / math.exp(log_tau))) - values[after]

    guess_step = float(np.mean(values[after][-max(2, after.sum() // 10):]) - v0)
    duration = time[-1] - start
    result = least_squares(residual, [guess_step, math.log(duration / 5)])
    if not result.success:
        raise FitError(f"detector step: the fit did not converge ({result.message})")
    step, log_tau = result.x
    return v0, float(step), float(math.exp(log_tau))


def p1db(input_dbm, gain_db):
    """Input power where the gain has fallen 1 dB below its value at the lowest power."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    order = np.argsort(input_dbm)
    input_dbm, gain_db = input_dbm[order], gain_db[order]
    drop = gain_db[0] - gain_db - 1
    crossing = np.nonzero(drop >= 0)[0]
    if input_dbm.size < 2 or crossing.size == 0:
        raise FitError("the gain never falls by 1 dB in the sweep")
    index = crossing[0]
    if index == 0:
        raise FitError("the sweep starts already compressed")
    return float(brentq(lambda p: np.interp(p, input_dbm, drop), input_dbm[index - 1], input_dbm[index]))


# Block fits

STAGE1 = ("c_pad_in", "l_in", "r_in", "c_in", "gm1", "g1", "c1", "l1", "r1", "r_f1")
STAGE2 = ("l2", "r2", "c2", "c_f2", "gm2", "g3", "c3", "l3", "r3", "c_out")
SOURCE_OHMS = 50.0


def stage1_response(freq, parameters, load):
    """Stage 1 as the model has it, with its measured load at the tank node.

    Returns v(rfin) and v(tank1) for a 1 V source behind 50 ohm, the tank
    node's impedance with the source at rest, and v(base1) for the source.
    """
    c_pad, l_in, r_in, c_in, gm, g, c, l, r, r_f = parameters
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zero = np.zeros_like(s)
    y_l, y_r, y_f = 1 / (s * l_in), 1 / r_in + zero, 1 / r_f + zero
    y_tank = g + s * c + 1 / (r + s * l) + load
    # nodes rfin, series, base1, tank1
    matrix = np.stack([
        np.stack([1 / SOURCE_OHMS + s * c_pad + y_l, -y_l, zero, zero], axis=-1),
        np.stack([-y_l, y_l + y_r, -y_r, zero], axis=-1),
        np.stack([zero, -y_r, y_r + s * c_in + y_f, -y_f], axis=-1),
        np.stack([zero, zero, gm - y_f, y_tank + y_f], axis=-1),
    ], axis=-2)
    drives = np.zeros(s.shape + (4, 2), dtype=complex)
    drives[..., 0, 0] = 1 / SOURCE_OHMS
    drives[..., 3, 1] = 1
    nodes = np.linalg.solve(matrix, drives)
    return nodes[:, 0, 0], nodes[:, 3, 0], nodes[:, 3, 1], nodes[:, 2, 0]


def stage2_response(freq, parameters, termination):
    """Stage 2 as the model has it, its output on 50 ohm.

    Returns the input node's voltage and v(rfout) for 1 A into its input,
    v(rfout) for 1 A into rfout with the input on its measured termination,
    and v(base2) for 1 A into its input.
    """
    l2, r2, c2, c_f, gm, g, c, l, r, c_out = parameters
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zero = np.zeros_like(s)
    y_input = 1 / (s * l2 + r2)
    y_tank = g + s * c + 1 / (r + s * l)
    y_out = s * c_out
    y_f = s * c_f
    # nodes input2, base2, tank2, rfout
    matrix = np.stack([
        np.stack([y_input, -y_input, zero, zero], axis=-1),
        np.stack([-y_input, y_input + s * c2 + y_f, -y_f, zero], axis=-1),
        np.stack([zero, gm - y_f, y_tank + y_out + y_f, -y_out], axis=-1),
        np.stack([zero, zero, -y_out, y_out + 1 / SOURCE_OHMS], axis=-1),
    ], axis=-2)
    drive = np.zeros(s.shape + (4, 1), dtype=complex)
    drive[..., 0, 0] = 1
    driven = np.linalg.solve(matrix, drive)[..., 0]
    terminated = matrix.copy()
    terminated[..., 0, 0] += termination
    injection = np.zeros(s.shape + (4, 1), dtype=complex)
    injection[..., 3, 0] = 1
    injected = np.linalg.solve(terminated, injection)[..., 0]
    return driven[:, 0], driven[:, 3], injected[:, 3], driven[:, 1]


def _relative(predicted, measured):
    error = predicted / measured - 1
    return np.concatenate([error.real, error.imag])


def _fit_logs(residual, start, what):
    # Keep every parameter within six decades of its start. A parameter that
    # the runs do not pin down otherwise drifts towards zero and underflows,
    # which the model's parameter bounds refuse.
    logs = np.log(np.asarray(start, dtype=float))
    reach = 6 * math.log(10)
    with np.errstate(all="ignore"):
        result = least_squares(residual, logs, method="trf", x_scale=1.0, bounds=(logs - reach, logs + reach),
                               xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return tuple(float(value) for value in np.exp(result.x)), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_stage1(freq, v_rfin, v_tank, z_tank, load, measured_load=None):
    """Fit stage 1 and its input network to its runs: parameters in STAGE1 order, and the rms error.

    load is what the model's interstage and stage 2 put on the tank, and
    measured_load, where given, what the circuit's own put there. Both give
    starts for the tank, while the fit itself holds stage 1 in the model's load.
    """
    freq, v_rfin = _check(freq, v_rfin, "stage 1 input")
    for values, what in ((v_tank, "stage 1 output"), (z_tank, "stage 1 tank"), (load, "stage 1 load")):
        _check(freq, values, what)
    omega = 2 * np.pi * freq
    c_pad, r_in, l_in, c_in = fit_input(freq, (1 - v_rfin) / SOURCE_OHMS / v_rfin, "stage 1 input")

    # start the tank with each load that leaves a resonance
    tanks, failures = [], []
    for each in (load,) if measured_load is None else (load, _check(freq, measured_load, "stage 1 load")[1]):
        try:
            tanks.append(fit_tank(freq, 1 / z_tank - each, "stage 1 tank"))
        except FitError as error:
            failures.append(str(error))
    if not tanks:
        raise FitError("; ".join(failures))

    def residual(logs):
        predicted = stage1_response(freq, np.exp(logs), load)
        return np.concatenate([weight * _relative(p, m) for p, m, weight
                               in zip(predicted[:3], (v_rfin, v_tank, z_tank), (1, 2, 1))])

    # start the feedback from weak to strong and keep the best
    base = v_rfin / series_rlc(freq, r_in, l_in, c_in) / (1j * omega * c_in)
    gm = fit_gain(v_tank / (base * z_tank), "stage 1 transconductance")
    fits = []
    for g, c, l, r in tanks:
        fits += [_fit_logs(residual, (max(c_pad, 1e-15), l_in, r_in, c_in, gm, g, c, l, r, r_f), "stage 1")
                 for r_f in (1e5, 2e3, 500)]
    return min(fits, key=lambda fit: fit[1])


def fit_stage2(freq, v_input, v_output, z_output, termination):
    """Fit stage 2 to its runs: parameters in STAGE2 order, and the rms error.

    v_input and v_output are per ampere into the input, z_output is v(rfout)
    for 1 A into rfout beside its 50 ohm load, and termination is the
    admittance that the input sees then.
    """
    freq, v_input = _check(freq, v_input, "stage 2 input")
    for values, what in ((v_output, "stage 2 output"), (z_output, "stage 2 output impedance"),
                         (termination, "stage 2 termination")):
        _check(freq, values, what)
    r2, l2, c2 = _series_start(freq, v_input)
    c_out, g, c, l, r = fit_output(freq, 1 / z_output - 1 / SOURCE_OHMS, "stage 2 output")
    unit = (max(l2, 1e-12), r2, c2, 1e-16, 1.0, g, c, l, r, c_out)
    _, unit_output, _, _ = stage2_response(freq, unit, termination)
    gm = fit_gain(v_output / unit_output, "stage 2 transconductance")

    def residual(logs):
        predicted = stage2_response(freq, np.exp(logs), termination)
        return np.concatenate([weight * _relative(p, m) for p, m, weight
                               in zip(predicted[:3], (v_input, v_output, z_output), (1, 2, 1))])

    # fit first with the collector-base cap held small, then free it from
    # small to large starts and keep the best
    held = 1e-16

    def residual_held(logs):
        return residual(np.insert(logs, 3, math.log(held)))

    first, _ = _fit_logs(residual_held, unit[:3] + (gm,) + unit[5:], "stage 2")
    starts = [unit[:3] + (c_f, gm) + unit[5:] for c_f in (1e-15, 1e-14, 3e-14, 1e-13)]
    starts += [first[:3] + (c_f,) + first[3:] for c_f in (1e-15, 1e-14, 3e-14, 1e-13)]
    # also start the tank at the output's peak, from small to large caps
    peak = 2 * np.pi * freq[int(np.argmax(np.abs(z_output)))]
    for c_tank in (100e-15, 300e-15, 1e-12):
        l_tank = 1 / (peak ** 2 * c_tank)
        tank = (1 / SOURCE_OHMS, c_tank, l_tank, peak * l_tank / 10, 3e-12)
        starts += [unit[:3] + (c_f, gm) + tank for c_f in (1e-15, 3e-14)]
    fits = [_fit_logs(residual, start, "stage 2") for start in starts]
    return min(fits, key=lambda fit: fit[1])


# Block runs

TONE_HZ = 10e9
BLOCK_DBM = (-30, -24, -21, -18, -15, -12, -8, -4)
DETECTOR_START = 3e-9
INTERSTAGE = "i(v.xoffcore.vinterstage)"


def read_small_signal(folder):
    """The AC runs of the blocks: frequency, then the vectors with the source driving, with 1 A into out1 and with 1 A into rfout."""
    folder = Path(folder)
    freq, drive = read_wrdata(folder / "input.txt", ["v(rfin)", "v(out1)", "v(in2)", "v(rfout)", INTERSTAGE])
    _, tank = read_wrdata(folder / "out1.txt", ["v(out1)", INTERSTAGE])
    _, output = read_wrdata(folder / "output.txt", ["v(rfout)", "v(in2)", INTERSTAGE])
    return freq, drive, tank, output


def tones(path, names, frequency=TONE_HZ, periods=10):
    """Complex amplitude of the tone in each named vector of a transient run."""
    time, vectors = read_wrdata(path, names)
    return {name: fundamental(time, vectors[name], frequency, periods) for name in names}


def interstage_load(parameters, freq):
    """The load that the model's interstage and stage 2 put on stage 1's tank, and v(base2) per ampere into stage 2."""
    stage2 = [parameters[name] for name in STAGE2]

    # stage 2's input and base do not depend on what its output sees
    input2, _, _, base2 = stage2_response(freq, stage2, np.zeros(len(freq)))
    return 1 / (parameters["r_m"] + 2j * np.pi * freq * parameters["l_m"] + input2), base2


def fit_small_signal(freq, drive, tank, output):
    """Fit stage 2 first, then stage 1 loaded by the interstage and stage 2 as the model has them.

    Returns the parameters by name and the rms errors of the two stage fits.
    """
    omega = 2 * np.pi * freq
    interstage = drive[INTERSTAGE]

    # The sensed current flows from out1 towards in2, so what in2 sees
    # behind it draws the negative of that current.
    termination = -output[INTERSTAGE] / output["v(in2)"]
    stage2, rms2 = fit_stage2(freq, drive["v(in2)"] / interstage, drive["v(rfout)"] / interstage,
                              output["v(rfout)"], termination)

    # read the interstage inductor from the drop across it
    series = (drive["v(out1)"] - drive["v(in2)"]) / interstage
    r_m = float(np.mean(series.real))
    l_m = float(np.mean(series.imag / omega))
    if r_m <= 0 or l_m <= 0:
        raise FitError(f"interstage: not a lossy inductor (r {r_m:.3g}, l {l_m:.3g})")
    parameters = dict(zip(STAGE2, stage2), l_m=l_m, r_m=r_m)

    load, _ = interstage_load(parameters, freq)
    stage1, rms1 = fit_stage1(freq, drive["v(rfin)"], drive["v(out1)"], tank["v(out1)"], load,
                              interstage / drive["v(out1)"])
    parameters.update(zip(STAGE1, stage1))
    print(f"model: stage 1 fit rms error {rms1:.3f}, stage 2 {rms2:.3f}, interstage {l_m * 1e9:.3f} nH "
          f"{r_m:.2f} ohm", flush=True)
    return parameters, rms1, rms2


def fit_limits(folder, parameters, freq, drive):
    """Limit voltages of both stages from the power sweep of the blocks: (vlim1, vlim2, circuit_p1db).

    Stage 1 is judged from the source to out1 and stage 2 from out1 to rfout,
    so that stage 2's compression holds that of its own input, and each is
    referred to its small-signal gain at 10 GHz. The input P1dB of the
    transistors comes from the same sweep, with the AC gain standing for
    -40 dBm, and bounds the points of both limit fits.
    """
    index = int(np.argmin(abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1e6:
        raise FitError("the AC runs have no point at 10 GHz")
    small1 = abs(drive["v(out1)"][index])
    small2 = abs(drive["v(rfout)"][index] / drive["v(out1)"][index])
    names = ["v(source)", "v(out1)", "v(rfout)"]
    runs = [tones(Path(folder) / f"blocks_{dbm}.txt", names) for dbm in BLOCK_DBM]

    # refer each stage's drive to its base, as the model has it
    stage1 = [parameters[name] for name in STAGE1]
    loads, bases = interstage_load(parameters, np.array([TONE_HZ]))
    branch, base2 = loads[0], bases[0]
    base1 = stage1_response(np.array([TONE_HZ]), stage1, loads)[3][0]
    gain1 = np.array([abs(run["v(out1)"] / run["v(source)"]) for run in runs]) / small1
    gain2 = np.array([abs(run["v(rfout)"] / run["v(out1)"]) for run in runs]) / small2
    drive1 = np.array([abs(run["v(source)"] * base1) for run in runs])
    drive2 = np.array([abs(run["v(out1)"] * branch * base2) for run in runs])

    chain = [transducer_gain_db(run["v(source)"], run["v(rfout)"]) for run in runs]
    circuit_p1db = p1db([-40, *BLOCK_DBM], [transducer_gain_db(1, drive["v(rfout)"][index]), *chain])

    # fit each stage up to the first step at or past the chain's P1dB
    last = int(np.nonzero(np.array(BLOCK_DBM) >= circuit_p1db)[0][0])
    vlim1 = fit_limit(drive1, gain1, drive1[last], "stage 1 limit")
    vlim2 = fit_limit(drive2, gain2, drive2[last], "stage 2 limit")
    print(f"model: limit voltages {vlim1 * 1e3:.1f} mV and {vlim2 * 1e3:.1f} mV", flush=True)
    return vlim1, vlim2, circuit_p1db


def fit_detectors(folder):
    """Square-law gain, time constant and rest voltage of each detector from its run at the test tone."""
    names = ["v(rfin)", "v(rfout)", "v(det_in)", "v(det_out)"]
    time, vectors = read_wrdata(Path(folder) / "detector.txt", names)
    period = 1 / TONE_HZ

    # average each detector over whole tone periods
    edges = np.arange(time[0], time[-1], period)
    centres = edges[:-1] + period / 2
    grid = np.linspace(time[0], edges[-1], (len(edges) - 1) * 32, endpoint=False)
    fitted = {}
    for side, tap in (("in", "v(rfin)"), ("out", "v(rfout)")):
        samples = np.interp(grid, time, vectors[f"v(det_{side})"]).reshape(len(edges) - 1, 32).mean(axis=1)
        v0, step, tau = fit_first_order(centres, samples, DETECTOR_START)
        amplitude = abs(fundamental(time, vectors[tap], TONE_HZ, 10))
        if step <= 0:
            raise FitError(f"detector {side}: falls with the tone ({step * 1e6:.1f} uV)")
        fitted[f"k_{side}"] = 2 * step / amplitude ** 2
        fitted[f"tau_{side}"] = tau
        fitted[f"v0_{side}"] = v0
        print(f"model: detector {side}: rise {step * 1e6:.1f} uV for {amplitude * 1e3:.2f} mV, "
              f"tau {tau * 1e9:.2f} ns", flush=True)
    return fitted
