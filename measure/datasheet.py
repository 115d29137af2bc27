"""Datasheet inputs"""

import csv
import math
import re

import numpy as np

from .sparams import MeasurementError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NF_HEADER = ["frequency_hz", "nf_db"]
MODEL_HEADER = ["pin_dbm", "gain_db"]
CORNER_WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)")
SAMPLE_WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*) sample (?P<sample>[1-9]\d*)")
P1DB_LINE = re.compile(r"p1db_dbm\s*=\s*(?P<value>\S+)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def content_lines(path):
    """The lines of a text file that are neither blank nor '#' comments, with their line numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: not readable ({error})") from error
    return [(index, line.strip()) for index, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]


def rising_pairs(path, lines, what):
    """Rows of two numbers, at least three, whose first column rises."""
    table = []
    for index, line in lines:
        fields = line.split(",")
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{index}: expected two fields, got {line!r}")
        table.append([number(field, f"{path}:{index}") for field in fields])
    table = np.array(table).reshape(-1, 2)
    if len(table) < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: expected at least three rising {what}, got {len(table)} rows")
    return table


# Noise figure view
def load_nf(path):
    """Frequency and noise figure from a view written by make views."""
    lines = content_lines(path)
    if not lines or lines[0][1].split(",") != NF_HEADER:
        raise MeasurementError(f"{path}: the first line after the comments is not {','.join(NF_HEADER)}")
    table = rising_pairs(path, lines[1:], "frequencies")
    return table[:, 0], table[:, 1]


# Specification values
def load_values(path):
    """The rows of a spec/values.csv that signoff wrote, as dictionaries of its columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise MeasurementError(f"{path}: not a readable values table ({error})") from error
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for index, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{index}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
    return [dict(zip(VALUES_HEADER, fields)) | {"line": index} for index, fields in enumerate(rows[1:], 2)]


def rows_named(rows, name):
    found = [row for row in rows if row["row"] == name]
    if not found:
        raise MeasurementError(f"no row {name} in the values table")
    return found


def corner_values(rows, name, corners):
    """A row's value at each corner, from rows whose where column names the corner alone."""
    values = {}
    for row in rows_named(rows, name):
        match = CORNER_WHERE.fullmatch(row["where"])
        if not match:
            raise MeasurementError(f"line {row['line']}: row {name} at {row['where']!r}, where only a corner's name is expected")
        corner = match["corner"]
        if corner not in corners:
            raise MeasurementError(f"line {row['line']}: row {name} at unknown corner {corner}")
        if corner in values:
            raise MeasurementError(f"line {row['line']}: row {name} twice at {corner}")
        values[corner] = number(row["value"], f"line {row['line']}")
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise MeasurementError(f"row {name} has no value at {', '.join(missing)}")
    return {corner: values[corner] for corner in corners}


def sample_values(rows, name, count):
    """A mismatch row's corner and its values for samples 1 to count, from 'CORNER sample N' rows."""
    corner = None
    values = {}
    for row in rows_named(rows, name):
        match = SAMPLE_WHERE.fullmatch(row["where"])
        if not match:
            raise MeasurementError(f"line {row['line']}: row {name} at {row['where']!r}, where 'CORNER sample N' is expected")
        if corner not in (None, match["corner"]):
            raise MeasurementError(f"line {row['line']}: row {name} at {match['corner']} and at {corner}")
        corner = match["corner"]
        sample = int(match["sample"])
        if sample in values:
            raise MeasurementError(f"line {row['line']}: row {name} has sample {sample} twice")
        values[sample] = number(row["value"], f"line {row['line']}")
    if sorted(values) != list(range(1, count + 1)):
        raise MeasurementError(f"row {name} holds samples {sorted(values)}, not 1 to {count}")
    return corner, [values[sample] for sample in range(1, count + 1)]


def worst_sample(values):
    """The sample number and value of the largest error, numbered from 1."""
    index = int(np.argmax(values))
    return index + 1, values[index]


# Model gain sweep
def load_gain_sweep(path):
    """Input power, gain and the stated P1dB from the behavioural model's gain sweep."""
    lines = content_lines(path)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: expected a p1db_dbm line, a header and rows")
    match = P1DB_LINE.fullmatch(lines[0][1])
    if not match:
        raise MeasurementError(f"{path}:{lines[0][0]}: expected 'p1db_dbm = VALUE' first, got {lines[0][1]!r}")
    p1db = number(match["value"], f"{path}:{lines[0][0]}")
    if lines[1][1].split(",") != MODEL_HEADER:
        raise MeasurementError(f"{path}:{lines[1][0]}: the header is not {','.join(MODEL_HEADER)}")
    table = rising_pairs(path, lines[2:], "input powers")
    if not table[0, 0] <= p1db <= table[-1, 0]:
        raise MeasurementError(f"{path}: P1dB {p1db:g} dBm lies outside the sweep, {table[0, 0]:g} to {table[-1, 0]:g} dBm")
    return table[:, 0], table[:, 1], p1db


# Figure of merit
def bandwidth_3db(frequency, gain_db):
    """Edges of the contiguous band around the peak where the gain stays within 3 dB of it."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    below = gain_db < gain_db[peak] - 3
    lower = np.nonzero(below[:peak])[0]
    upper = np.nonzero(below[peak:])[0]
    if lower.size == 0 or upper.size == 0:
        raise MeasurementError("the gain does not fall 3 dB below its peak on both sides within the sweep")
    low, high = lower[-1], peak + upper[0]
    target = gain_db[peak] - 3
    low_edge = np.interp(target, [gain_db[low], gain_db[low + 1]], [frequency[low], frequency[low + 1]])
    high_edge = np.interp(target, [gain_db[high], gain_db[high - 1]], [frequency[high], frequency[high - 1]])
    return float(low_edge), float(high_edge)


def figure_of_merit(frequency, gain_db, nf_db, power_mw):
    """Peak power gain times 3 dB bandwidth in GHz over (F - 1) times supply power in mW.

    nf_db is the noise figure across the band, whose mean F takes part.
    Returns the figure and its inputs.
    """
    if power_mw <= 0:
        raise MeasurementError(f"supply power {power_mw} mW is not positive")
    low, high = bandwidth_3db(frequency, gain_db)
    gain = 10 ** (float(np.max(gain_db)) / 10)
    factor = 10 ** (float(np.mean(nf_db)) / 10)
    merit = gain * (high - low) / 1e9 / ((factor - 1) * power_mw)
    return merit, {"gain_db": float(np.max(gain_db)), "bandwidth_ghz": (high - low) / 1e9,
                   "low_ghz": low / 1e9, "high_ghz": high / 1e9, "mean_nf_db": float(np.mean(nf_db)),
                   "power_mw": power_mw}
