"""Model linearity across the band"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.runner import SimulationError  # noqa: E402
from model import bench, fit  # noqa: E402
from model.fit import FitError  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FREQUENCIES = (6e9, 8e9, 10e9, 12e9, 14e9, 16e9)
SPACING = 100e6
TONE_DBM = -35
OUT = ROOT / "build/signoff/alblna.linearity"


def two_tone_lines(frequencies):
    lines = []
    tone = bench.amplitude(TONE_DBM)
    for frequency in frequencies:
        lines += [f"alter @Vtone1[sin] = [ 0 {tone:.6g} {frequency:.6g} ]",
                  f"alter @Vtone2[sin] = [ 0 {tone:.6g} {frequency + SPACING:.6g} ]",
                  f"tran 1p {2 / SPACING:.4g} 0 1p",
                  f"wrdata two_tone_{frequency / 1e9:.0f}.txt v(rfout)"]
    return "\n".join(lines)


def iip3_dbm(path, frequency):
    """IIP3 from the lower third-order product over the last beat period."""
    time, vectors = fit.read_wrdata(path, ["v(rfout)"])
    window = 1 / SPACING
    wanted = fit.fundamental(time, vectors["v(rfout)"], frequency, round(frequency * window))
    product = fit.fundamental(time, vectors["v(rfout)"], frequency - SPACING,
                              round((frequency - SPACING) * window))
    rejection_db = 20 * math.log10(abs(wanted) / abs(product))
    return TONE_DBM + rejection_db / 2


def corner_table(corner):
    folder = OUT / "spec/model" / corner
    runner = bench.Runner(folder)
    rows = []
    for frequency in FREQUENCIES:
        pin, gain = bench.power_sweep(runner, frequency, f"sweep_{frequency / 1e9:.0f}")
        rows.append([frequency, gain[0], fit.p1db(pin, gain)])
    runner.ngspice("model_two_tone.sp", two_tone_lines(FREQUENCIES), kit=False)
    for row in rows:
        row.append(iip3_dbm(folder / f"two_tone_{row[0] / 1e9:.0f}.txt", row[0]))
    return rows


def main():
    print("linearity: running the model bench at the four corners", flush=True)
    command = ["signoff", "sim", "signoff/alblna.toml", "model", "--corner", ",".join(CORNERS),
               "-j", "4", "--out", str(OUT.relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, check=False)
    except OSError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    if result.returncode != 0:
        print(f"linearity: {' '.join(command)} failed with exit status {result.returncode}", file=sys.stderr)
        return 1
    print("| Corner | Frequency (GHz) | Small-signal gain (dB) | Input P1dB (dBm) | IIP3 (dBm) |")
    print("|---|---|---|---|---|")
    try:
        for corner in CORNERS:
            if not (OUT / "spec/model" / corner / bench.FITTED).exists():
                raise FitError(f"{corner}: the model bench left no fitted parameters")
            for frequency, gain, compression, intercept in corner_table(corner):
                print(f"| {corner} | {frequency / 1e9:.0f} | {gain:.2f} | {compression:.1f} | {intercept:.1f} |",
                      flush=True)
    except (FitError, SimulationError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
