"""Controller flow bench"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402


def work_folder(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: python3 scripts/flow_bench.py [WORK_FOLDER]")
    if arguments:
        return Path(arguments[0]).resolve()
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("error: give a work folder or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"


def main(arguments):
    work = work_folder(arguments)

    # Start from an empty folder
    # The flow's make rules trust the timestamps of an earlier run, which
    # would report old figures for changed sources.
    if work.exists():
        print(f"flow bench: removing the earlier run in {work}", file=sys.stderr)
        shutil.rmtree(work)

    # Run the flow
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if result.returncode != 0:
        print(f"flow bench: the flow failed with exit code {result.returncode}", file=sys.stderr)
        return 1
    print(f"flow bench: flow finished in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # Read its reports
    try:
        found = flow.figures(work)
    except flow.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
