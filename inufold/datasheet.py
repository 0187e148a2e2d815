import csv
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from inufold import measure, post
from inufold.measure import CODES, LSB, DataError

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>[0-9]+)$")
SETTLE = re.compile(r"^settle_(?P<code>[0-9]+)_us$")
QUOTED_EDGE = 254
MODEL_SETTLE_CODES = 32


# run folder

def read_values(path):
    path = Path(path)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            rows = list(reader)
            columns = reader.fieldnames or []
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    except csv.Error as error:
        raise DataError(f"{path}: {error}") from None

    missing = [name for name in VALUE_COLUMNS if name not in columns]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise DataError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if any(row[name] is None for name in VALUE_COLUMNS) or None in row:
            raise DataError(f"{path}:{number}: wrong number of fields")
    return rows


def row_benches(path):
    path = Path(path)
    try:
        with path.open("rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    benches = {}
    for row in table.get("spec", []):
        try:
            benches[row["name"]] = row["figure"].split(".")[0]
        except (KeyError, AttributeError):
            raise DataError(f"{path}: spec row without a name and figure") from None
    if not benches:
        raise DataError(f"{path}: no spec rows")
    return benches


# the netlist words of values.csv for a bench's rows at the places given ("tt", "tt sample 1")
def netlists(rows, benches, bench, places):
    found = {row["netlist"] for row in rows if benches.get(row["row"]) == bench and row["where"] in places}
    if not found:
        raise DataError(f"no row of the {bench} bench at {', '.join(places)}")
    return sorted(found)


def place(folder):
    match = SAMPLE.match(Path(folder).name)
    return f"{match['corner']} sample {int(match['number'])}" if match else Path(folder).name


# cells that signoff marks as extracted in a run's cells.spice
def extracted_cells(folder):
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    return sorted(set(re.findall(r"^\* (\S+), extracted\b", text, flags=re.MULTILINE)))


def runs(folder, bench):
    folder = Path(folder) / bench
    if not folder.is_dir():
        raise DataError(f"{folder}: no runs of the {bench} bench")
    corners = {}
    samples = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = SAMPLE.match(path.name)
        if match:
            samples.setdefault(match["corner"], {})[int(match["number"])] = path
        else:
            corners[path.name] = path
    if not corners and not samples:
        raise DataError(f"{folder}: no run folders")
    samples = {corner: [found[number] for number in sorted(found)] for corner, found in samples.items()}
    return corners, samples


# dc sweeps

def sweep_edges(path):
    current, indices = post.sweep(path)
    edges = measure.transition_currents(current, indices)
    return current, indices, edges


def in_lsb(edges):
    values = np.asarray(edges, dtype=float) / LSB
    if values.shape != (CODES,):
        raise DataError(f"transition array of {values.shape}, expected ({CODES},)")
    return values


# per edge over the samples: mean, sample sigma and how many samples reached it
def spread(edge_sets):
    stack = np.array([in_lsb(edges) for edges in edge_sets])
    if stack.shape[0] < 2:
        raise DataError(f"spread needs two samples or more, got {stack.shape[0]}")
    finite = np.isfinite(stack)
    count = finite.sum(axis=0)
    mean = np.full(CODES, np.nan)
    sigma = np.full(CODES, np.nan)
    for edge in range(1, CODES):
        values = stack[finite[:, edge], edge]
        if values.size >= 2:
            mean[edge] = values.mean()
            sigma[edge] = values.std(ddof=1)
    count[0] = 0
    if not np.any(np.isfinite(sigma)):
        raise DataError("no edge reached in two samples")
    return mean, sigma, count


def full_scale_error(edges):
    value = in_lsb(edges)[CODES - 1] - (CODES - 1)
    if not math.isfinite(value):
        raise DataError("transition into code 255 not found")
    return float(value)


# largest ratio of measured to predicted spread over the edges where both exist
def largest_ratio(measured, predicted):
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape:
        raise DataError(f"spreads of {measured.shape} and {predicted.shape} differ in length")
    valid = np.isfinite(measured) & np.isfinite(predicted) & (predicted > 0)
    if not np.any(valid):
        raise DataError("no edge with both a measured and a predicted spread")
    ratio = np.full(measured.shape, -np.inf)
    ratio[valid] = measured[valid] / predicted[valid]
    edge = int(np.argmax(ratio))
    return edge, float(ratio[edge])


# model records

def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def edge_number(text):
    value = int(text)
    if not 1 <= value < CODES:
        raise ValueError(f"edge {text!r} outside 1 to {CODES - 1}")
    return value


EDGE_COLUMNS = ("edge", "model_lsb", "transistor_lsb", "mc_mean_lsb", "mc_sigma_lsb")
SETTLE_COLUMNS = ("code", "settle_us")


def read_model_edges(path):
    rows = post.read_points(path, (edge_number, finite, finite, finite, finite), header=EDGE_COLUMNS)
    numbers = [row[0] for row in rows]
    if numbers != list(range(1, CODES)):
        raise DataError(f"{path}: edges are not 1 to {CODES - 1} in order")
    table = np.full((4, CODES), np.nan)
    for number, *values in rows:
        table[:, number] = values
    if np.any(table[3, 1:] <= 0):
        raise DataError(f"{path}: sigma not positive at edge {int(np.argmax(table[3, 1:] <= 0)) + 1}")
    nominal, staircase, mean, sigma = table
    return {"nominal": nominal, "staircase": staircase, "mean": mean, "sigma": sigma}


# settling from the model, kept for the codes below 32 that the step bench does not run
def read_model_settle(path):
    rows = post.read_points(path, (post.code_or_word, finite), header=SETTLE_COLUMNS)
    codes = [code for code, _ in rows]
    if len(set(codes)) != len(codes):
        raise DataError(f"{path}: repeated code")
    for code, time in rows:
        if time < 0:
            raise DataError(f"{path}: negative settling time at code {code}")
    kept = {code: time for code, time in sorted(rows) if code < MODEL_SETTLE_CODES}
    if not kept:
        raise DataError(f"{path}: no code below {MODEL_SETTLE_CODES}")
    return kept


# step bench

def settle_times(folder):
    times = {}
    for name, value in post.step(Path(folder)):
        match = SETTLE.match(name)
        if match:
            times[int(match["code"])] = float(value)
    if not times:
        raise DataError(f"{folder}: no settling times")
    return dict(sorted(times.items()))


def slowest(times):
    if not times:
        raise DataError("no settling times to rank")
    code = max(times, key=lambda key: times[key])
    return code, times[code]
