"""Behavioural model bench"""

import math
import os
import sys
import tempfile
from pathlib import Path

# keep the fits' linear algebra on one thread, so that every run repeats
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model_fit, runner  # noqa: E402
from measure.model_fit import FitError  # noqa: E402
from measure.runner import SimulationError  # noqa: E402
from measure.tone import transducer_gain_db  # noqa: E402

DECKS = ROOT / "benches/model"
SOURCE_OHMS = 50.0
TONE_HZ = 10e9
BLOCK_DBM = (-30, -24, -21, -18, -15, -12, -8, -4)
MODEL_DBM = tuple(range(-40, 1))
DETECTOR_START = 3e-9


def amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def sweep_lines(powers, frequency, names, prefix, points=100):
    """Control lines that step the source and keep each run's waveforms, with points steps a period."""
    lines = []
    period = 1 / frequency
    for dbm in powers:
        lines += [f"alter @Vsource[sin] = [ 0 {amplitude(dbm):.6g} {frequency:.6g} ]",
                  f"tran {period / points:.4g} {30 * period:.4g} 0 {period / points:.4g}",
                  f"wrdata {prefix}_{dbm}.txt {' '.join(names)}"]
    return "\n".join(lines)


class Runner(runner.Runner):
    """Runs the model's decks of one corner in one folder."""

    def __init__(self, folder, header=None, netlist=None):
        super().__init__(folder, DECKS, header, netlist)

    def compile_model(self):
        print("model: compiling model/alblna.va with OpenVAF", flush=True)
        self.call(["openvaf", str(ROOT / "model/alblna.va"), "-o", str(self.folder / "alblna.osdi")], "openvaf.log")


# Block runs

def small_signal(folder):
    freq, drive = model_fit.read_wrdata(folder / "input.txt",
                                        ["v(rfin)", "v(out1)", "v(in2)", "v(rfout)", "i(Vinterstage)"])
    _, tank = model_fit.read_wrdata(folder / "out1.txt", ["v(out1)", "i(Vinterstage)"])
    _, output = model_fit.read_wrdata(folder / "output.txt", ["v(rfout)", "v(in2)", "i(Vinterstage)"])
    return freq, drive, tank, output


def interstage_load(parameters, freq):
    """The load that the model's interstage and stage 2 put on stage 1's tank, and v(base2) per ampere into stage 2."""
    stage2 = [parameters[name] for name in model_fit.STAGE2]
    # stage 2's input and base do not depend on what its output sees
    input2, _, _, base2 = model_fit.stage2_response(freq, stage2, np.zeros(len(freq)))
    return 1 / (parameters["r_m"] + 2j * np.pi * freq * parameters["l_m"] + input2), base2


def fit_small_signal(freq, drive, tank, output):
    """Fit stage 2 first, then stage 1 loaded by the interstage and stage 2 as the model has them."""
    omega = 2 * np.pi * freq
    interstage = drive["i(Vinterstage)"]
    termination = output["i(Vinterstage)"] / output["v(in2)"]
    stage2, rms2 = model_fit.fit_stage2(freq, drive["v(in2)"] / interstage, drive["v(rfout)"] / interstage,
                                        output["v(rfout)"], termination)
    series = (drive["v(out1)"] - drive["v(in2)"]) / interstage
    r_m = float(np.mean(series.real))
    l_m = float(np.mean(series.imag / omega))
    if r_m <= 0 or l_m <= 0:
        raise FitError(f"interstage: not a lossy inductor (r {r_m:.3g}, l {l_m:.3g})")
    parameters = dict(zip(model_fit.STAGE2, stage2), l_m=l_m, r_m=r_m)
    load, _ = interstage_load(parameters, freq)
    stage1, rms1 = model_fit.fit_stage1(freq, drive["v(rfin)"], drive["v(out1)"], tank["v(out1)"], load)
    parameters.update(zip(model_fit.STAGE1, stage1))
    print(f"model: stage 1 fit rms error {rms1:.3f}, stage 2 {rms2:.3f}, interstage {l_m * 1e9:.3f} nH "
          f"{r_m:.2f} ohm", flush=True)
    return parameters, rms1, rms2


def fundamentals(path, names, frequency=TONE_HZ):
    time, vectors = model_fit.read_wrdata(path, names)
    return {name: model_fit.fundamental(time, vectors[name], frequency, 10) for name in names}


def fit_limits(folder, parameters, freq, drive):
    """Limit voltages of both stages from the power sweep of the blocks.

    Stage 1 is judged from the source to out1 and stage 2 from out1 to rfout,
    so that stage 2's compression holds that of its own input, and each is
    referred to its small-signal gain at 10 GHz. Also returns the input P1dB
    of the transistors from the same sweep, for comparison.
    """
    index = int(np.argmin(abs(freq - TONE_HZ)))
    small1 = abs(drive["v(out1)"][index])
    small2 = abs(drive["v(rfout)"][index] / drive["v(out1)"][index])
    names = ["v(source)", "v(out1)", "v(rfout)"]
    tones = [fundamentals(folder / f"blocks_{dbm}.txt", names) for dbm in BLOCK_DBM]
    stage1 = [parameters[name] for name in model_fit.STAGE1]
    loads, bases = interstage_load(parameters, np.array([TONE_HZ]))
    branch, base2 = loads[0], bases[0]
    base1 = model_fit.stage1_response(np.array([TONE_HZ]), stage1, loads)[3][0]
    gain1 = np.array([abs(tone["v(out1)"] / tone["v(source)"]) for tone in tones]) / small1
    gain2 = np.array([abs(tone["v(rfout)"] / tone["v(out1)"]) for tone in tones]) / small2
    drive1 = np.array([abs(tone["v(source)"] * base1) for tone in tones])
    drive2 = np.array([abs(tone["v(out1)"] * branch * base2) for tone in tones])
    # the transistors' own P1dB, with the AC gain standing for -40 dBm
    chain = [transducer_gain_db(tone["v(source)"], tone["v(rfout)"]) for tone in tones]
    circuit_p1db = model_fit.p1db([-40, *BLOCK_DBM], [transducer_gain_db(1, drive["v(rfout)"][index]), *chain])
    vlim1 = model_fit.fit_limit(drive1, gain1, "stage 1 limit")
    vlim2 = model_fit.fit_limit(drive2, gain2, "stage 2 limit")
    print(f"model: limit voltages {vlim1 * 1e3:.1f} mV and {vlim2 * 1e3:.1f} mV", flush=True)
    return vlim1, vlim2, circuit_p1db


def fit_detectors(folder):
    names = ["v(rfin)", "v(rfout)", "v(det_in)", "v(det_out)"]
    time, vectors = model_fit.read_wrdata(folder / "detector.txt", names)
    period = 1 / TONE_HZ
    # average each detector over whole tone periods
    edges = np.arange(time[0], time[-1], period)
    centres = edges[:-1] + period / 2
    fitted = {}
    for side, tap in (("in", "v(rfin)"), ("out", "v(rfout)")):
        grid = np.linspace(time[0], edges[-1], (len(edges) - 1) * 32, endpoint=False)
        samples = np.interp(grid, time, vectors[f"v(det_{side})"]).reshape(len(edges) - 1, 32).mean(axis=1)
        v0, step, tau = model_fit.fit_first_order(centres, samples, DETECTOR_START)
        tone = abs(model_fit.fundamental(time, vectors[tap], TONE_HZ, 10))
        fitted[f"k_{side}"] = 2 * step / tone ** 2
        fitted[f"tau_{side}"] = tau
        fitted[f"v0_{side}"] = v0
        print(f"model: detector {side}: rise {step * 1e6:.1f} uV for {tone * 1e3:.2f} mV, tau {tau * 1e9:.2f} ns",
              flush=True)
    if min(fitted["k_in"], fitted["k_out"]) <= 0:
        raise FitError("a detector falls with the tone")
    return fitted


def write_parameters(folder, parameters):
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"fitted parameters not finite: {', '.join(bad)}")
    lines = [f"+ {name}={value:.8g}" for name, value in sorted(parameters.items())]
    (folder / "model_parameters.spice").write_text(
        "* Behavioural model parameters, fitted by scripts/model_bench.py\n.model alblna_fit alblna\n"
        + "\n".join(lines) + "\n")


# Model runs

def s21_db(path):
    freq, vectors = model_fit.read_wrdata(path, ["s_2_1"])
    index = int(np.argmin(abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1e6:
        raise FitError(f"{path}: no point at 10 GHz")
    return 20 * math.log10(abs(vectors["s_2_1"][index]))


def power_sweep(runner, frequency=TONE_HZ, prefix="model"):
    names = ["v(source)", "v(rfout)"]
    runner.ngspice("model_tran.sp", sweep_lines(MODEL_DBM, frequency, names, prefix), kit=False)
    gains = []
    for dbm in MODEL_DBM:
        tone = fundamentals(runner.folder / f"{prefix}_{dbm}.txt", names, frequency)
        gains.append(transducer_gain_db(tone["v(source)"], tone["v(rfout)"]))
    return np.array(MODEL_DBM, dtype=float), np.array(gains)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="alblna_model_"))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    print(f"model: corner {corner}, runs in {folder}", flush=True)
    try:
        runner = Runner(folder, header, netlist)
        runner.compile_model()
        runner.write_level()

        # simulate the blocks
        runner.ngspice("blocks_ac.sp")
        names = ["v(source)", "v(rfin)", "v(out1)", "v(in2)", "v(rfout)", "i(Vinterstage)"]
        runner.ngspice("blocks_tran.sp", sweep_lines(BLOCK_DBM, TONE_HZ, names, "blocks", points=50))
        runner.ngspice("detector.sp")
        runner.ngspice("whole_sp.sp")

        # fit the model
        freq, drive, tank, output = small_signal(folder)
        parameters, rms1, rms2 = fit_small_signal(freq, drive, tank, output)
        parameters["vlim1"], parameters["vlim2"], circuit_p1db = fit_limits(folder, parameters, freq, drive)
        parameters.update(fit_detectors(folder))
        write_parameters(folder, parameters)

        # compare and sweep the model
        runner.ngspice("model_sp.sp", kit=False)
        model_db = s21_db(folder / "model_sp.txt")
        circuit_db = s21_db(folder / "whole_sp.txt")
        pin, gain = power_sweep(runner)
        compression = model_fit.p1db(pin, gain)
        rows = "\n".join(f"{p:.1f},{g:.4f}" for p, g in zip(pin, gain))
        (folder / "p1db_sweep.csv").write_text(
            f"# generated by scripts/model_bench.py from the behavioural model at {corner}\n"
            f"p1db_dbm = {compression:.3f}\npin_dbm,gain_db\n{rows}\n")
    except (FitError, SimulationError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_s21_db = {model_db:.4f}")
    print(f"circuit_s21_db = {circuit_db:.4f}")
    print(f"s21_error_db = {abs(model_db - circuit_db):.4f}")
    print(f"p1db_dbm = {compression:.3f}")
    print(f"circuit_p1db_dbm = {circuit_p1db:.3f}")
    print(f"stage1_fit_rms = {rms1:.4f}")
    print(f"stage2_fit_rms = {rms2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
