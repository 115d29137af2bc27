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

from measure import runner  # noqa: E402
from measure.runner import SimulationError  # noqa: E402
from measure.tone import transducer_gain_db  # noqa: E402
from model import cards, fit  # noqa: E402
from model.cards import CardError  # noqa: E402
from model.fit import BLOCK_DBM, INTERSTAGE, TONE_HZ, FitError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/model"
SOURCE_OHMS = 50.0
MODEL_DBM = tuple(range(-40, 1))
BAND_HZ = (6e9, 16e9)
FITTED = "fitted.spice"
COMMITTED = "committed.spice"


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


# Model runs

def band_s21(path):
    """Frequency and S21 in dB of the fitted model (s_2_1) and of the committed card (s_4_3)."""
    freq, vectors = fit.read_wrdata(path, ["s_2_1", "s_4_3"])
    return freq, 20 * np.log10(np.abs(vectors["s_2_1"])), 20 * np.log10(np.abs(vectors["s_4_3"]))


def at_tone(freq, values, what):
    index = int(np.argmin(abs(freq - TONE_HZ)))
    if abs(freq[index] - TONE_HZ) > 1e6:
        raise FitError(f"{what}: no point at 10 GHz")
    return float(values[index])


def card_error_db(freq, fitted_db, card_db):
    """Worst difference in S21 between the committed card and the fresh fit across the band."""
    inside = (freq >= BAND_HZ[0] * (1 - 1e-9)) & (freq <= BAND_HZ[1] * (1 + 1e-9))
    if inside.sum() < 2 or freq.min() > BAND_HZ[0] * (1 + 1e-9) or freq.max() < BAND_HZ[1] * (1 - 1e-9):
        raise FitError("the model's S-parameter run does not cover 6 to 16 GHz")
    return float(np.max(np.abs(card_db[inside] - fitted_db[inside])))


def whole_s21_db(path):
    freq, vectors = fit.read_wrdata(path, ["s_2_1"])
    return at_tone(freq, 20 * np.log10(np.abs(vectors["s_2_1"])), path)


def power_sweep(runner, frequency=TONE_HZ, prefix="model"):
    names = ["v(source)", "v(rfout)"]
    runner.ngspice("model_tran.sp", sweep_lines(MODEL_DBM, frequency, names, prefix), kit=False)
    gains = []
    for dbm in MODEL_DBM:
        tone = fit.tones(runner.folder / f"{prefix}_{dbm}.txt", names, frequency)
        gains.append(transducer_gain_db(tone["v(source)"], tone["v(rfout)"]))
    return np.array(MODEL_DBM, dtype=float), np.array(gains)


def conditions():
    vdd, temp = os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_TEMP")
    return f"{vdd} V, {temp} C" if vdd and temp else ""


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not header or not netlist or not corner:
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="alblna_model_"))
    print(f"model: corner {corner}, runs in {folder}", flush=True)
    try:
        runner = Runner(folder, header, netlist)
        runner.compile_model()
        runner.write_level()

        # simulate the blocks
        runner.ngspice("blocks_ac.sp")
        names = ["v(source)", "v(rfin)", "v(out1)", "v(in2)", "v(rfout)", INTERSTAGE]
        runner.ngspice("blocks_tran.sp", sweep_lines(BLOCK_DBM, TONE_HZ, names, "blocks", points=50))
        runner.ngspice("detector.sp")
        runner.ngspice("whole_sp.sp")

        # fit the model and write its card
        freq, drive, tank, output = fit.read_small_signal(folder)
        parameters, rms1, rms2 = fit.fit_small_signal(freq, drive, tank, output)
        parameters["vlim1"], parameters["vlim2"], circuit_p1db = fit.fit_limits(folder, parameters, freq, drive)
        parameters.update(fit.fit_detectors(folder))
        card = cards.text(corner, parameters, conditions())
        (folder / cards.file_name(corner)).write_text(card)
        (folder / FITTED).write_text(cards.renamed(card, "alblna_fitted"))
        print(f"model: wrote {folder / cards.file_name(corner)}", flush=True)

        # set the committed card beside the fresh fit
        committed = ROOT / "model" / cards.file_name(corner)
        cards.read(committed)
        (folder / COMMITTED).write_text(cards.renamed(committed.read_text(), "alblna_committed"))

        # compare and sweep the model
        runner.ngspice("model_sp.sp", kit=False)
        freq, fitted_db, card_db = band_s21(folder / "model_sp.txt")
        model_db = at_tone(freq, fitted_db, "model S21")
        card_db_error = card_error_db(freq, fitted_db, card_db)
        circuit_db = whole_s21_db(folder / "whole_sp.txt")
        pin, gain = power_sweep(runner)
        compression = fit.p1db(pin, gain)
        rows = "\n".join(f"{p:.1f},{g:.4f}" for p, g in zip(pin, gain))
        (folder / "p1db_sweep.csv").write_text(
            f"# generated by model/bench.py from the behavioural model at {corner}\n"
            f"p1db_dbm = {compression:.3f}\npin_dbm,gain_db\n{rows}\n")
    except (FitError, CardError, SimulationError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_s21_db = {model_db:.4f}")
    print(f"circuit_s21_db = {circuit_db:.4f}")
    print(f"s21_error_db = {abs(model_db - circuit_db):.4f}")
    print(f"card_error_db = {card_db_error:.4f}")
    print(f"p1db_dbm = {compression:.3f}")
    print(f"circuit_p1db_dbm = {circuit_p1db:.3f}")
    print(f"p1db_error_db = {abs(compression - circuit_p1db):.3f}")
    print(f"stage1_fit_rms = {rms1:.4f}")
    print(f"stage2_fit_rms = {rms2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
