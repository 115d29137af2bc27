"""Testmode estimate against the simulator's tolerance

Runs the testmode bench at tt as committed (reltol 1e-4) and in a copy of the
project with reltol 1e-5, and prints both estimates and their difference.
"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from calibrate import ROOT, run_testmode  # noqa: E402
from measure.__main__ import printed  # noqa: E402

COPY = ROOT / "build/tolerance"
LIMIT_DB = 0.05


def estimate(project):
    return printed(run_testmode(project) / "post.log", ["estimate_db"])["estimate_db"]


def main():
    print("tolerance: copying the project with reltol 1e-5", flush=True)
    shutil.rmtree(COPY, ignore_errors=True)
    shutil.copytree(ROOT, COPY, ignore=shutil.ignore_patterns("build", ".git"))
    for built in ("build/rtl", "build/layout"):
        shutil.copytree(ROOT / built, COPY / built)
    deck = COPY / "benches/testmode.sp"
    text, count = re.subn(r"(?m)^\.option reltol=1e-4", ".option reltol=1e-5", deck.read_text())
    if count != 1:
        sys.exit("tolerance: the testmode deck has no '.option reltol=1e-4' line")
    deck.write_text(text)

    print("tolerance: running at reltol 1e-4 and 1e-5 side by side", flush=True)
    with ThreadPoolExecutor(2) as pool:
        coarse, fine = pool.map(estimate, (ROOT, COPY))
    difference = abs(coarse - fine)
    print(f"tolerance: estimate {coarse:.4f} dB at 1e-4, {fine:.4f} dB at 1e-5, difference {difference:.4f} dB")
    sys.exit(0 if difference <= LIMIT_DB else f"tolerance: the difference is over {LIMIT_DB} dB")


if __name__ == "__main__":
    main()
