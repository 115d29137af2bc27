"""Antenna check of the drawn cells"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TIME_LIMIT = 600


class AntennaError(Exception):
    pass


def count_items(path):
    """Items of a KLayout report database, by rule, each counted with its multiplicity."""
    path = Path(path)
    if not path.exists():
        raise AntennaError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path} is unreadable: {error}") from None
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise AntennaError(f"{path} holds no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise AntennaError(f"{path}: an item names no rule")
        try:
            multiplicity = int(item.findtext("multiplicity") or "1")
        except ValueError:
            raise AntennaError(f"{path}: an item of {rule} has no whole multiplicity") from None
        counts[rule] = counts.get(rule, 0) + multiplicity
    return counts


def violated_rules(log):
    """The rules that the deck's own log names as violated, or an empty set when it passed."""
    found = re.search(r"Violated rules are : \{(.*)\}", log)
    if not found:
        return set()
    return set(re.findall(r"'([^']+)'", found.group(1)))


def judge(returncode, log, counts):
    """Check that the deck's verdict agrees with its report, and give the number of items."""
    total = sum(counts.values())
    rules = {rule for rule, count in counts.items() if count}
    if returncode == 0 and (total or "Check Passed" not in log):
        raise AntennaError(f"the deck passed, but its report holds {total} items")
    if returncode == 1 and (not total or violated_rules(log) != rules):
        raise AntennaError(f"the deck failed on {sorted(violated_rules(log))}, but its report has {sorted(rules)}")
    if returncode not in (0, 1):
        raise AntennaError(f"the deck exited with {returncode}")
    return total


def run_deck(cell, gds, folder):
    """Run the kit's antenna deck on one cell, on one thread, and give its exit code and log."""
    python = os.environ.get("PYTHON_EXE")
    pdk = os.environ.get("PDK_ROOT")
    if not python or not pdk:
        raise AntennaError("PYTHON_EXE and PDK_ROOT must be set")
    if not Path(gds).exists():
        raise AntennaError(f"{gds} is missing: run make layout first")
    command = [python, str(Path(pdk) / DECK), f"--path={gds}", f"--topcell={cell}", "--antenna_only", "--mp=1",
               f"--run_dir={folder}"]
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the antenna deck ran over {TIME_LIMIT} s on {cell}") from None
    (Path(folder) / "antenna.log").write_text(result.stdout)
    return result.returncode, result.stdout


def check_cell(cell, gds, folder):
    # Start from an empty folder, so no earlier report is read.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    returncode, log = run_deck(cell, gds, folder)
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck left {len(reports)} reports for {cell} in {folder}")
    counts = count_items(reports[0])
    return judge(returncode, log, counts), counts


def cells(arguments):
    """Drawn cells given as CELL=GDS."""
    found = []
    for argument in arguments:
        cell, _, gds = argument.partition("=")
        if not cell or not gds:
            raise AntennaError(f"give each drawn cell as CELL=GDS, not {argument!r}")
        found.append((cell, ROOT / gds))
    if not found:
        raise AntennaError("no drawn cell given")
    return found


def confirm_extracted(names, netlist):
    """Each checked cell must be one that the sign-off extracted, so the deck reads the layout it signs."""
    text = Path(netlist).read_text() if Path(netlist).exists() else ""
    extracted = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    missing = [name for name in names if name.lower() not in {cell.lower() for cell in extracted}]
    if missing:
        raise AntennaError(f"{netlist} holds no extracted {', '.join(missing)}")


def main(arguments):
    with tempfile.TemporaryDirectory(prefix="antenna_") as spare:
        base = Path(os.environ.get("SIGNOFF_DIR") or spare) / "antenna"
        total = 0
        try:
            drawn = cells(arguments)
            if os.environ.get("SIGNOFF_NETLIST"):
                confirm_extracted([cell for cell, _ in drawn], os.environ["SIGNOFF_NETLIST"])
            for cell, gds in drawn:
                print(f"antenna: running the kit's antenna deck on {cell}", flush=True)
                items, counts = check_cell(cell, gds, base / cell)
                for rule, count in sorted(counts.items()):
                    print(f"antenna: {cell} {rule} {count}")
                print(f"antenna: {cell} has {items} items")
                total += items
        except AntennaError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"antenna_items = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
