"""Off-core search"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import search  # noqa: E402
from measure.search import SearchError  # noqa: E402

CONFIG = "signoff/alblna.toml"
BATCH = ROOT / "build/search/batch.csv"
RECORD = ROOT / "build/search/record.txt"
RESULTS = "search_results.csv"


def arguments():
    parser = argparse.ArgumentParser(description="Search the off-core parts on the extracted core.")
    parser.add_argument("--rounds", type=int, default=8, help="rounds of candidates, each one signoff sim")
    parser.add_argument("--config", default=CONFIG,
                        help="configuration whose search bench runs, such as benches/crossings.toml for its crossings")
    parser.add_argument("--corners", help="corners, comma separated; every corner of the rows if not given")
    parser.add_argument("--jobs", type=int, default=4, help="corners simulated at once")
    parser.add_argument("--step", type=float, default=0.08, help="first relative step of every variable")
    parser.add_argument("--inductors-only", action="store_true", help="keep the core's resistors as drawn")
    return parser.parse_args()


def evaluate(batch, candidates, corners, jobs, config=CONFIG):
    """The figures of every candidate at every corner, from one signoff sim of the search bench."""
    search.write_batch(BATCH, batch, candidates)
    command = ["signoff", "sim", config, "search", "--corner", ",".join(corners), "-j", str(jobs)]
    print(f"search: batch {batch}, {len(candidates)} candidates: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("search "):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise SearchError(f"signoff sim failed with exit {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    match = re.search(r"runs in (\S+)", result.stdout)
    if not match:
        raise SearchError("signoff sim did not say where it ran")
    folder = ROOT / match.group(1) / "search"
    tables = {corner: search.read_results(folder / corner / RESULTS, batch, corner) for corner in corners}
    for corner, table in tables.items():
        if len(table) != len(candidates):
            raise SearchError(f"{corner}: {len(table)} results for {len(candidates)} candidates")
    return [{corner: tables[corner][index] for corner in corners} for index in range(len(candidates))]


def describe(found):
    margin, row, corner, value = found
    return f"{margin:+.4f} (row {row} at {corner}, {value:.4g})"


def result_lines(start, start_figures, best, best_figures, rows, names):
    start_score, best_score = search.score(start_figures, rows), search.score(best_figures, rows)
    lines = [f"start margin {describe(start_score)}", f"end margin {describe(best_score)}", "",
             "| Row | Corner | Start | End | Start margin | End margin |", "|---|---|---|---|---|---|"]
    for before, after in zip(search.margins(start_figures, rows), search.margins(best_figures, rows)):
        lines.append(f"| {before[1]} | {before[2]} | {before[3]:.4g} | {after[3]:.4g} | {before[0]:+.4f} | {after[0]:+.4f} |")
    lines.append("")
    lines += [f"{name}: {start[name] * 1e9:.4g}n to {best[name] * 1e9:.4g}n" for name in search.INDUCTORS]
    lines += ["", "off-core values, ready for circuits/offcore_values.spice:"]
    lines += [f".param {name}={best[name] * 1e9:.4g}n" for name in search.INDUCTORS]
    scaled = [name for name in search.RESISTORS if name in names]
    if scaled:
        lines += ["", "core resistors, scaled in a copy of the extracted core (the core must be redrawn to take them):"]
        for name in scaled:
            label = search.RESISTORS[name][0]
            width, length = search.schematic_resistor(name)
            lines.append(f"{label}: w={width * 1e6:.4g}u l={length * 1e6:.4g}u to l={length * best[name] * 1e6:.4g}u "
                         f"(scale {best[name]:.4f})")
    return lines


def main():
    options = arguments()
    names = search.INDUCTORS if options.inductors_only else search.VARIABLES
    if options.rounds < 1 or options.jobs < 1 or not 0 < options.step < 1:
        return "search: rounds and jobs must be at least 1, and the step between 0 and 1"

    # keep the rows at the searched corners
    rows = search.scored_rows()
    every = list(dict.fromkeys(corner for row in rows for corner in row["corners"]))
    corners = options.corners.split(",") if options.corners else every
    rows = search.at_corners(rows, corners, every)
    print(f"search: {len(names)} variables, {options.rounds} rounds at {', '.join(corners)}, "
          f"rows {', '.join(row['name'] for row in rows)}", flush=True)

    start = search.committed_values()
    centre, centre_score, centre_figures, joint = start, None, None, None
    step = options.step
    history = []
    for round_number in range(1, options.rounds + 1):
        # propose around the best point
        points = search.compass(centre, step, names)
        if joint and any(all(math.isclose(joint[name], point[name]) for name in point) for point in points):
            joint = None
        offset = 1 if centre_score is None else 0
        candidates = [centre] * offset + points + ([joint] if joint else [])

        # simulate and score
        figures = evaluate(round_number, candidates, corners, options.jobs, options.config)
        scores = [search.score(found, rows) for found in figures]
        if centre_score is None:
            centre_score, centre_figures, start_figures = scores[0], figures[0], figures[0]
        best = max(range(len(scores)), key=lambda index: scores[index][0])
        point_scores = [found[0] for found in scores[offset:offset + len(points)]]
        joint = search.combined(centre, points, point_scores, centre_score[0])

        # move, or shrink the step
        if scores[best][0] > centre_score[0]:
            centre, centre_score, centre_figures = candidates[best], scores[best], figures[best]
            moved = "moved"
        else:
            step /= 2
            moved = "kept, step halved"
        history.append(f"round {round_number}: {len(candidates)} candidates, best {describe(scores[best])}, "
                       f"centre {moved}, margin {describe(centre_score)}")
        print(f"search: {history[-1]}", flush=True)

    # report the result
    lines = result_lines(start, start_figures, centre, centre_figures, rows, names)
    RECORD.write_text("\n".join([f"{options.config}, corners {', '.join(corners)}, first step {options.step}",
                                 *history, "", *lines]) + "\n")
    print("\n".join(["", *lines]))
    print(f"\nsearch: record in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SearchError as error:
        sys.exit(f"search: {error}")
