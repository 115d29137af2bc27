"""Off-core search bench"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise, runner, search, sparams  # noqa: E402
from measure.runner import SimulationError  # noqa: E402
from measure.search import SearchError  # noqa: E402
from measure.sparams import MeasurementError  # noqa: E402

BATCH = ROOT / "build/search/batch.csv"
RESULTS = "search_results.csv"
LEVEL = ROOT / "circuits/alblna_analog.spice"

# read each bench's output
OUTPUTS = {
    "sp": ("alblna.s2p", lambda path: sparams.network_figures(sparams.load(path))),
    "noise": ("noise.txt", lambda path: noise.figures(*noise.load(path))),
}


# Extracted netlist

def instance_fields(line):
    """Name, nodes, model and parameters of an X line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if not positional:
        return None
    return fields[0], positional[:-1], positional[-1], parameters


def resistor_targets():
    """The core port and schematic width by which each core resistor is found."""
    return {variable: (port, search.schematic_resistor(variable)[0])
            for variable, (_, _, _, port) in search.RESISTORS.items()}


def scale_resistors(text, targets, cell="core"):
    """The netlist with each core resistor's length scaled by its variable.

    Every rppd of the cell with a terminal on the resistor's port and the
    schematic's width is scaled, and each variable must find at least one.
    """
    lines = re.sub(r"\n\+\s*", " ", text).splitlines()
    found = {variable: [] for variable in targets}
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            continue
        if fields and fields[0].lower() == ".ends":
            inside = False
            continue
        parsed = instance_fields(line) if inside else None
        if not parsed or parsed[2] != "rppd" or "l" not in parsed[3] or "w" not in parsed[3]:
            continue
        name, nodes, _, parameters = parsed
        matches = [variable for variable, (port, width) in targets.items()
                   if port in nodes and abs(search.spice_number(parameters["w"]) - width) <= 1e-9 * width]
        if len(matches) > 1:
            raise SearchError(f"{name} of {cell} could be {' or '.join(matches)}")
        if matches:
            length = search.spice_number(parameters["l"])
            lines[index] = re.sub(r"(?<=\s)l=\S+", f"l={{{length:.6g}*{matches[0]}}}", line)
            found[matches[0]].append(name)
    missing = [variable for variable, names in found.items() if not names]
    if missing:
        raise SearchError(f"no rppd of {cell} found for {', '.join(missing)}")
    defaults = " ".join(f"{variable}=1" for variable in targets)
    return f"* search copy of the extracted netlist\n.param {defaults}\n" + "\n".join(lines) + "\n", found


# Decks

def split_deck(text, folder):
    """The circuit of a bench deck with its includes made absolute, and the body of its control block.

    The analog level becomes level.spice, which leaves the cells to the
    netlist that the sign-off extracted.
    """
    circuit, control, inside = [], [], False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
            continue
        if stripped == ".endc":
            inside = False
            continue
        if stripped == ".end":
            continue
        if inside:
            control.append(line)
            continue
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (Path(folder) / match.group(1)).resolve()
            line = ".include level.spice" if path == LEVEL else f".include {path}"
        circuit.append(line)
    if not control:
        raise SearchError("the bench deck has no control block")
    return circuit, control


def candidate_control(body, values, condition, label):
    """Control lines that set one candidate, run the deck's own analysis and write its files under label."""
    lines = [f"* {label}"]
    lines += [f"alterparam {name}={value:.9g}" for name, value in {**values, **condition}.items()]
    lines.append("reset")
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in ("wrs2p", "wrdata", "write") and len(fields) > 1:
            line = line.replace(fields[1], f"{label}_{fields[1]}", 1)
        lines.append(line)
    # drop every plot, so the deck's own setplot names hold for the next run
    lines.append("destroy all")
    return lines


def prefix(candidate, condition):
    return f"candidate_{candidate}" + "".join(f"_{name}_{value:g}" for name, value in sorted(condition.items()))


def search_deck(bench, candidates):
    """A bench deck that runs every candidate at each of the bench's conditions in one session."""
    circuit, body = split_deck((ROOT / "benches" / f"{bench}.sp").read_text(), ROOT / "benches")
    control = []
    for candidate, values in enumerate(candidates):
        for condition in search.CONDITIONS[bench]:
            control += candidate_control(body, values, condition, prefix(candidate, condition))
    return "\n".join(circuit + [".control", *control, ".endc", ".end"]) + "\n"


class Runner(runner.Runner):
    """Runs the search decks of one corner in one folder."""

    def __init__(self, folder, header, netlist, candidates):
        super().__init__(folder, ROOT / "benches", header, netlist)
        self.candidates = candidates

    def deck(self, name, sweep="", kit=True):
        bench = Path(name).stem
        title, *lines = search_deck(bench, self.candidates).splitlines()
        path = self.folder / f"search_{bench}.sp"
        path.write_text("\n".join([title, f".include {self.header}", f".include {self.netlist}", *lines]) + "\n")
        return path


def figures(folder, candidates):
    """The figures of every candidate by column name."""
    table = []
    for candidate in range(len(candidates)):
        found = {}
        for bench, conditions in search.CONDITIONS.items():
            file, read = OUTPUTS[bench]
            for condition in conditions:
                values = read(folder / f"{prefix(candidate, condition)}_{file}")
                found.update({search.key(f"{bench}.{name}", condition): float(value) for name, value in values.items()})
        table.append(found)
    return table


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (header and netlist and folder and corner):
        print("search: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        # read the batch
        batch, candidates = search.read_batch(BATCH)
        print(f"search: batch {batch}, {len(candidates)} candidates at {corner}, runs in {folder}", flush=True)

        # copy the netlist with scaled resistors
        text, found = scale_resistors(Path(netlist).read_text(), resistor_targets())
        copy = folder / "netlist.spice"
        copy.write_text(text)
        for variable, names in found.items():
            print(f"search: {search.RESISTORS[variable][0]} is {', '.join(names)} of the extracted core", flush=True)

        # simulate every candidate
        bench_runner = Runner(folder, header, copy, candidates)
        bench_runner.write_level()
        for bench in search.CONDITIONS:
            bench_runner.ngspice(f"{bench}.sp")

        # measure and score
        table = figures(folder, candidates)
        search.write_results(folder / RESULTS, batch, corner, table)
        rows = search.at_corners(search.scored_rows(), [corner], search.spec_corners())
        scores = [search.score({corner: values}, rows) for values in table]
    except (SearchError, MeasurementError, SimulationError, OSError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    best = max(range(len(scores)), key=lambda candidate: scores[candidate][0])
    margin, row, _, value = scores[best]
    print(f"search: best candidate {best}, margin {margin:.4f} on row {row} ({value:.4g})", flush=True)
    print(f"candidates = {len(candidates)}")
    print(f"best_candidate = {best}")
    print(f"best_margin = {margin:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
