"""Off-core search: variables, batches, scores"""

import math
import re
import tomllib
from pathlib import Path

from .sparams import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "circuits/offcore_values.spice"
LIMITS = ROOT / "signoff/alblna.limits.toml"

INDUCTORS = ["lb_henry", "le_henry", "ld1_henry", "lm_henry", "ld2_henry"]

# Each core resistor is found in the extracted core by its width and the core
# port that its stage output becomes, because the extraction renames devices.
RESISTORS = {
    "rd1_scale": ("Rd1", "stage1.spice", "XRd1", "out1"),
    "rd2_scale": ("Rd2", "stage2.spice", "XRd2", "out2"),
    "rf1_scale": ("Rf1", "stage1.spice", "XRf1", "out1"),
}
VARIABLES = INDUCTORS + list(RESISTORS)

# run each bench at these conditions, the deck's own first
CONDITIONS = {"sp": [{"testmode": 0}, {"testmode": 1}], "noise": [{}]}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class SearchError(MeasurementError):
    pass


def spice_number(text):
    """A SPICE value such as 0.56n or 3.49u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SearchError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SearchError(f"{where}: {text!r} is not finite")
    return value


# Starting point

def committed_values(path=VALUES):
    """The off-core inductors as committed, with every resistor scale at 1."""
    text = Path(path).read_text()
    values = {}
    for name in INDUCTORS:
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SearchError(f"{path}: expected one .param {name}, found {len(found)}")
        values[name] = spice_number(found[0])
    return values | {name: 1.0 for name in RESISTORS}


def schematic_resistor(variable, folder=ROOT / "circuits"):
    """Width and length of a core resistor in its stage's schematic."""
    _, file, instance, _ = RESISTORS[variable]
    path = Path(folder) / file
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == instance:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" in sizes and "l" in sizes:
                return spice_number(sizes["w"]), spice_number(sizes["l"])
    raise SearchError(f"{path}: no {instance} with w and l")


# Scored rows

def scored_rows(path=LIMITS):
    """The binding rows that the sp and noise benches measure, with their limits and conditions."""
    limits = read_limits(path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = []
    for row in limits.get("spec", []):
        bench = row["figure"].split(".")[0]
        if row.get("stretch") or bench not in CONDITIONS:
            continue
        if "min" not in row and "max" not in row:
            raise SearchError(f"{path}: row {row['name']} has no limit")
        at = row.get("at", {})
        unknown = set(at) - set(CONDITIONS[bench][0])
        if unknown:
            raise SearchError(f"{path}: row {row['name']} varies {', '.join(sorted(unknown))}, which the search does not run")
        rows.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                     "at": at, "corners": row.get("corners", corners), "everywhere": "corners" not in row})
    if not rows:
        raise SearchError(f"{path}: no binding row of the sp or noise bench")
    return rows


def read_limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"{path}: not a readable limits file ({error})") from error


def spec_corners(path=LIMITS):
    """The corners that the specification names."""
    return [corner["name"] for corner in read_limits(path).get("corner", [])]


def at_corners(rows, corners, specified):
    """The rows judged at the chosen corners.

    A row that the specification holds at every corner also holds at a
    corner beyond its own (a crossing of benches/crossings.toml), while a row
    stated at named corners stays at those.
    """
    unknown = [corner for corner in corners if corner not in specified and not any(row["everywhere"] for row in rows)]
    if unknown:
        raise SearchError(f"no row applies at {', '.join(unknown)}")
    chosen = []
    for row in rows:
        kept = [corner for corner in corners if corner in row["corners"] or (row["everywhere"] and corner not in specified)]
        if kept:
            chosen.append(row | {"corners": kept})
    return chosen


def key(figure, condition):
    """A figure's column name under one condition, such as sp.k_min@testmode=1."""
    return figure + "".join(f"@{name}={value:g}" for name, value in sorted(condition.items()))


def row_keys(row):
    """The columns that a row is judged on: each value of its at, else the deck's own condition."""
    bench = row["figure"].split(".")[0]
    default = CONDITIONS[bench][0]
    if not row["at"]:
        return [key(row["figure"], default)]
    keys = [{}]
    for name, values in row["at"].items():
        values = values if isinstance(values, list) else [values]
        keys = [condition | {name: value} for condition in keys for value in values]
    return [key(row["figure"], default | condition) for condition in keys]


def margin(value, row):
    """The margin of a figure relative to its limit, positive when met."""
    margins = []
    for bound, sign in (("min", 1), ("max", -1)):
        limit = row[bound]
        if limit is None:
            continue
        if limit == 0:
            raise SearchError(f"row {row['name']}: a limit of zero gives no relative margin")
        margins.append(sign * (value - limit) / abs(limit))
    return min(margins)


def margins(figures, rows):
    """Each row's worst margin at each corner, as (margin, row, corner, value).

    figures maps each corner to its figures by column name.
    """
    found = []
    for row in rows:
        for corner in row["corners"]:
            if corner not in figures:
                raise SearchError(f"no figures at {corner}, where row {row['name']} applies")
            worst = None
            for column in row_keys(row):
                if column not in figures[corner]:
                    raise SearchError(f"{corner}: no figure {column} for row {row['name']}")
                value = figures[corner][column]
                if not math.isfinite(value):
                    raise SearchError(f"{corner}: {column} is not finite")
                item = (margin(value, row), row["name"], corner, value)
                if worst is None or item[0] < worst[0]:
                    worst = item
            found.append(worst)
    return found


def score(figures, rows):
    """The worst margin over rows and corners, with the row, corner and value that set it."""
    return min(margins(figures, rows), key=lambda item: item[0])


# Batch and result files

def write_table(path, title, header, names, rows):
    lines = [f"# {title}"] + [f"{name} = {value}" for name, value in header.items()]
    lines.append(",".join(["candidate", *names]))
    for candidate, values in enumerate(rows):
        lines.append(",".join([str(candidate), *(f"{values[name]:.9g}" for name in names)]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, header_names):
    """The header values and the rows by candidate of a file written by write_table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SearchError(f"{path}: not readable ({error})") from error
    lines = [(index, line.strip()) for index, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    header = {}
    for name in header_names:
        if not lines:
            raise SearchError(f"{path}: ends before its {name} line")
        index, line = lines.pop(0)
        match = re.fullmatch(rf"{name}\s*=\s*(\S+)", line)
        if not match:
            raise SearchError(f"{path}:{index}: expected '{name} = ...', got {line!r}")
        header[name] = match.group(1)
    if not lines:
        raise SearchError(f"{path}: no column line")
    index, line = lines.pop(0)
    columns = line.split(",")
    if columns[0] != "candidate" or len(columns) < 2 or len(set(columns)) != len(columns):
        raise SearchError(f"{path}:{index}: expected 'candidate' and unique columns, got {line!r}")
    rows = []
    for index, line in lines:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise SearchError(f"{path}:{index}: expected {len(columns)} fields, got {len(fields)}")
        if fields[0] != str(len(rows)):
            raise SearchError(f"{path}:{index}: expected candidate {len(rows)}, got {fields[0]!r}")
        rows.append({name: finite(field, f"{path}:{index}") for name, field in zip(columns[1:], fields[1:])})
    if not rows:
        raise SearchError(f"{path}: no candidate")
    return header, columns[1:], rows


def write_batch(path, batch, candidates):
    write_table(path, "off-core search batch, written by scripts/search.py", {"batch": batch}, VARIABLES, candidates)


def read_batch(path):
    """The batch number and its candidates, each a value for every variable."""
    header, columns, rows = read_table(path, ["batch"])
    if sorted(columns) != sorted(VARIABLES):
        raise SearchError(f"{path}: the columns are not {', '.join(VARIABLES)}")
    for candidate, values in enumerate(rows):
        if any(value <= 0 for value in values.values()):
            raise SearchError(f"{path}: candidate {candidate} holds a value that is not positive")
    return header["batch"], rows


def write_results(path, batch, corner, figures):
    columns = sorted(figures[0])
    write_table(path, "off-core search figures, written by scripts/search_bench.py",
                {"batch": batch, "corner": corner}, columns, figures)


def read_results(path, batch, corner):
    """The figures of every candidate at one corner, which must be of the batch asked for."""
    header, _, rows = read_table(path, ["batch", "corner"])
    if header["batch"] != str(batch) or header["corner"] != corner:
        raise SearchError(f"{path}: holds batch {header['batch']} at {header['corner']}, not batch {batch} at {corner}")
    return rows


# Candidates

def compass(centre, step, names):
    """The points one relative step up and down along each variable."""
    points = []
    for name in names:
        for factor in (1 + step, 1 / (1 + step)):
            points.append(centre | {name: centre[name] * factor})
    return points


def combined(centre, points, margins, centre_margin):
    """The centre moved along every variable whose better compass point beat it, or None for fewer than two."""
    moves = {}
    for point, margin in zip(points, margins):
        changed = [name for name in point if point[name] != centre[name]]
        if len(changed) != 1 or margin <= centre_margin:
            continue
        if changed[0] not in moves or margin > moves[changed[0]][1]:
            moves[changed[0]] = (point[changed[0]], margin)
    if len(moves) < 2:
        return None
    return centre | {name: value for name, (value, _) in moves.items()}
