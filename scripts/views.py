"""Touchstone and noise views of the extracted core"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise, sparams  # noqa: E402
from measure.datasheet import load_nf  # noqa: E402
from measure.sparams import MeasurementError  # noqa: E402

CONFIG = "signoff/alblna.toml"
LIMITS = ROOT / "signoff/alblna.limits.toml"
RUNS = "build/signoff/alblna.views"
VIEWS = ROOT / "build/views"
EXTRACTED = re.compile(r"(?m)^\* core, extracted")


def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def sim_command(names):
    return ["signoff", "sim", CONFIG, "sp", "noise", "--corner", ",".join(names), "-j", "2", "--out", RUNS]


def run_folder(runs, bench, name):
    """A run's folder, which must hold the extracted core."""
    folder = runs / "spec" / bench / name
    cells = folder / "cells.spice"
    if not cells.exists():
        raise MeasurementError(f"{cells} is missing, so the {bench} run at {name} did not start")
    if not EXTRACTED.search(cells.read_text()):
        raise MeasurementError(f"{cells} does not hold the extracted core")
    return folder


def copy_touchstone(source, target, comment):
    """Copy a Touchstone file under a comment line, and read the copy back."""
    sparams.load(source)
    target.write_text(f"! {comment}\n" + source.read_text())
    return sparams.load(target)


def write_nf(frequency, density, target, comment):
    """Write the noise figure against frequency under a comment line, and read it back."""
    rows = "".join(f"{hertz:.6e},{decibels:.4f}\n" for hertz, decibels in zip(frequency, noise.figure_db(density)))
    target.write_text(f"# {comment}\nfrequency_hz,nf_db\n" + rows)
    return load_nf(target)


def write_views(runs, corner, origin):
    comment = f"Generated from the extracted core (parasitics c) at {corner}, test mode off, by {origin}"
    target = VIEWS / f"alblna_{corner}.s2p"
    network = copy_touchstone(run_folder(runs, "sp", f"{corner}_testmode_0") / "alblna.s2p", target, comment)
    gain = sparams.db(sparams.at(network.f, network.s[:, 1, 0], sparams.TONE))
    print(f"views: wrote {target.relative_to(ROOT)}, {len(network.f)} points, S21 {gain:.2f} dB at 10 GHz", flush=True)

    target = VIEWS / f"alblna_{corner}_nf.csv"
    frequency, figure = write_nf(*noise.load(run_folder(runs, "noise", corner) / "noise.txt"), target, comment)
    print(f"views: wrote {target.relative_to(ROOT)}, {len(frequency)} points, "
          f"NF {figure.min():.2f} to {figure.max():.2f} dB", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write the Touchstone and noise views of the extracted core.")
    parser.add_argument("--run", help="output folder of a whole signoff run to read instead of running the benches")
    options = parser.parse_args()
    names = corners()

    # Remove the last views
    VIEWS.mkdir(parents=True, exist_ok=True)
    for old in [*VIEWS.glob("alblna_*.s2p"), *VIEWS.glob("alblna_*_nf.csv")]:
        old.unlink()

    # Run the sp and noise benches, or take a sign-off run's
    if options.run:
        runs = (ROOT / options.run).resolve()
        origin = f"make views from the sign-off run in {options.run}"
        print(f"views: reading the sp and noise runs of {options.run}", flush=True)
    else:
        runs = ROOT / RUNS
        command = sim_command(names)
        origin = f"make views, which ran: {' '.join(command)}"
        print(f"views: running {' '.join(command)}", flush=True)
        status = subprocess.run(command, cwd=ROOT).returncode
        if status != 0:
            sys.exit(f"views: signoff sim exited with status {status}, for a missed row or a failed run; "
                     "no view was written")

    # Copy each corner's view
    try:
        for corner in names:
            write_views(runs, corner, origin)
    except MeasurementError as error:
        sys.exit(f"views: {error}")
    print(f"views: {2 * len(names)} files in {VIEWS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
