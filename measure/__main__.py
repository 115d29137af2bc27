"""Bench post-processing: python3 -m measure BENCH, in the folder $SIGNOFF_DIR"""

import os
import re
import sys
from pathlib import Path

from . import noise, sparams, step, testmode, tone
from .sparams import MeasurementError

TONE_HZ = 10e9
SETTLE_S = 100e-9


def printed(log, names):
    """Values that the deck printed as 'name = number' in its log, the last of each."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log.read_text()):
        found[name.lower()] = value
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise MeasurementError(f"{log}: no number printed for {name}") from None
    return values


def sp(folder):
    return sparams.network_figures(sparams.load(folder / "alblna.s2p"))


def noise_figures(folder):
    return noise.figures(*noise.load(folder / "noise.txt"))


def function(folder):
    time, source, load = tone.load(folder / "tone.txt", ["time", "emf", "load"])
    start = printed(folder / "run.log", ["window_start"])["window_start"]
    periods = 20
    gain = tone.transducer_gain_db(tone.phasor(time, source, TONE_HZ, start, periods), tone.phasor(time, load, TONE_HZ, start, periods))
    return {"gain_db": gain}


def bias_step(folder):
    time, base = tone.load(folder / "step.txt", ["time", "v(b1)"])
    read = printed(folder / "run.log", ["step_up", "step_down", "step_end"])
    edges = [read["step_up"], read["step_down"]]
    return {"overshoot_pct": step.worst_overshoot_pct(time, base, edges, read["step_end"], SETTLE_S)}


READINGS = ["input_off", "input_on", "output_off", "output_on", "supply_off", "supply_on", "s21_10g_db"]


def rises(read):
    return (testmode.rise(read["input_off"], read["input_on"], read["supply_off"], read["supply_on"], "the input detector"),
            testmode.rise(read["output_off"], read["output_on"], read["supply_off"], read["supply_on"], "the output detector"))


def testmode_error(folder):
    read = printed(folder / "run.log", READINGS + ["calibration_db"])
    estimate = testmode.gain_estimate_db(*rises(read), read["calibration_db"])
    return {"estimate_db": estimate, "error_db": abs(estimate - read["s21_10g_db"])}


BENCHES = {"sp": sp, "bias_step": bias_step, "noise": noise_figures, "function": function, "testmode": testmode_error}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {arguments[0]} in {folder}", file=sys.stderr)
    try:
        results = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
