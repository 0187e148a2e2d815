import math
import os
import sys
from pathlib import Path

import numpy as np

from inufold import measure
from inufold.measure import BITS, CODE_CENTRES, DataError

SUPPLIES = ("1.62", "1.80", "1.98")
SUPPLY_TOLERANCE = 0.01
RAMP_STEPS = 64
STARTUP_RUNS = {0: "present", 20: "late"}
STARTUP_CODES = (128, 32)
BIAS_LINES = ("bias_vbn", "bias_vbnc", "bias_vbp", "bias_vbpc")
BIAS_TOLERANCE = 1e-3
STARTUP_SETTLE = 15e-6
CORE_BITS = BITS[:3]


def read_points(path, kinds, header=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    start = 1
    if header is not None:
        if not lines or tuple(lines[0].split()) != tuple(header):
            raise DataError(f"{path}:1: expected the columns {' '.join(header)}")
        lines, start = lines[1:], 2
    rows = []
    for number, line in enumerate(lines, start=start):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(kinds):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(kinds)}")
        try:
            rows.append(tuple(kind(field) for kind, field in zip(kinds, fields)))
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    if not rows:
        raise DataError(f"{path}: empty file")
    return rows


def code_or_word(text):
    try:
        value = int(text, 0)
    except ValueError:
        number = float(text)
        if not number.is_integer():
            raise ValueError(f"{text!r} is not a whole number") from None
        value = int(number)
    if not 0 <= value < measure.CODES:
        raise ValueError(f"{text!r} outside 0 to {measure.CODES - 1}")
    return value


def seconds(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite time")
    return value


def per_code(path, kinds):
    rows = read_points(path, kinds)
    codes = [row[0] for row in rows]
    if sorted(codes) != sorted(CODE_CENTRES):
        raise DataError(f"{path}: codes {codes}, expected {list(CODE_CENTRES)}")
    return rows


def transient(path, supply="vdd", bits=BITS):
    columns = measure.read_wrdata(path)
    time, *levels, vdd = measure.select(columns, ("time", *bits, supply), path)
    return time, levels, vdd


def sweep(path, supply=None):
    columns = measure.read_wrdata(path)
    current, *levels, vdd = measure.select(columns, ("input_current", *BITS, "vdd"), path)
    if supply is not None:
        worst = float(np.max(np.abs(vdd - supply)))
        if worst > SUPPLY_TOLERANCE:
            raise DataError(f"{path}: supply departs from its label {supply} V by {worst:.4g} V")
    indices = measure.index_from_word(measure.words_from_bits(levels, vdd))
    return current, indices


# benches

def func(folder):
    time, levels, vdd = transient(folder / "func.dat", supply="vdd_in")
    points = per_code(folder / "func_points.txt", (code_or_word, seconds))
    words = {number: measure.word_at(time, levels, vdd, instant) for number, instant in points}
    figures = [("code_errors", measure.code_errors(words))]
    figures += [(f"code_{number}", words[number]) for number in sorted(words)]
    return figures


def corefunc(folder):
    time, levels, vdd = transient(folder / "corefunc.dat", supply="vdd_in", bits=CORE_BITS)
    points = per_code(folder / "corefunc_points.txt", (code_or_word, seconds))
    width = len(CORE_BITS)
    words = {number: measure.word_at(time, levels, vdd, instant, width) for number, instant in points}
    figures = [("code_errors", measure.code_errors(words, width))]
    figures += [(f"bits_{number}", words[number]) for number in sorted(words)]
    return figures


def dc(folder):
    current, indices = sweep(folder / "dc.dat")
    missing = measure.missing_codes(indices)
    edges = measure.transition_currents(current, indices)
    worst_code, dnl = measure.worst(measure.differential_nonlinearity(edges, missing))
    figures = [
        ("missing_codes", len(missing)),
        ("order_errors", len(measure.order_errors(current, indices))),
        ("dnl_abs_lsb", abs(dnl)),
        ("dnl_code", worst_code),
    ]
    try:
        _, inl = measure.worst(measure.integral_nonlinearity(edges))
        figures.append(("inl_abs_lsb", abs(inl)))
    except DataError as error:
        print(f"post dc: inl_abs_lsb not printed, {error}", file=sys.stderr)
    edge_code, error = measure.worst(measure.edge_errors(edges))
    figures += [("edge_error_lsb", error), ("edge_error_code", edge_code)]
    figures.append(("transitions", int(np.count_nonzero(np.isfinite(edges)))))
    return figures


def supply(folder):
    edges = {}
    figures = []
    for level in SUPPLIES:
        current, indices = sweep(folder / f"supply_{level}" / f"supply_{level}.dat", float(level))
        edges[level] = measure.transition_currents(current, indices)
        figures.append((f"missing_codes_{level.replace('.', 'v')}", len(measure.missing_codes(indices))))
    shift, worst_code = measure.code_centre_shift(edges)
    return [("shift_lsb", shift), ("shift_code", worst_code)] + figures


def ripple(folder):
    figures = []
    for number, start, end in per_code(folder / "ripple_points.txt", (code_or_word, seconds, seconds)):
        time, levels, vdd = transient(folder / f"ripple_{number}.dat")
        figures.append((f"toggles_{number}", measure.toggles(time, levels, vdd, start, end)))
    return [("toggles", sum(count for _, count in figures))] + figures


def step(folder):
    figures = []
    wrong = []
    for number, instant in per_code(folder / "step_points.txt", (code_or_word, seconds)):
        time, levels, vdd = transient(folder / f"step_{number}.dat")
        target = measure.ideal_word(number)
        final = measure.final_word(time, levels, vdd)
        if final != target:
            wrong.append(f"code {number} ends on {final:#04x}, ideal {target:#04x}")
            continue
        figures.append((f"settle_{number}_us", measure.settle_time(time, levels, vdd, instant, target) * 1e6))
    if wrong:
        raise DataError(f"never settles to the ideal word: {'; '.join(wrong)}")
    return [("settle_us", max(value for _, value in figures))] + figures


def ramp(folder):
    time, levels, vdd = transient(folder / "ramp.dat")
    steps = measure.single_bit_steps(time, levels, vdd)
    if steps < RAMP_STEPS:
        raise DataError(f"ramp shows {steps} single-bit steps, fewer than its {RAMP_STEPS}")
    simultaneous, jumps = measure.multi_bit_changes(time, levels, vdd)
    return [
        ("multi_bit_changes", simultaneous + jumps),
        ("simultaneous_bits", simultaneous),
        ("code_jumps", jumps),
        ("single_bit_steps", steps),
    ]


def startup(folder):
    points = read_points(folder / "startup_points.txt", (int, code_or_word, seconds, seconds))
    found = sorted((delay, number) for delay, number, _, _ in points)
    expected = sorted((delay, number) for delay in STARTUP_RUNS for number in STARTUP_CODES)
    if found != expected:
        raise DataError(f"{folder / 'startup_points.txt'}: runs and codes {found}, expected {expected}")

    errors = 0
    figures = []
    for delay, name in STARTUP_RUNS.items():
        path = folder / f"startup_{delay}.dat"
        columns = measure.read_wrdata(path)
        time, *levels, vdd = measure.select(columns, ("time", *BITS, "vdd"), path)
        lines = measure.select(columns, BIAS_LINES, path)
        reads = sorted((instant, number, arrival) for run, number, arrival, instant in points if run == delay)
        for instant, number, _ in reads:
            word = measure.word_at(time, levels, vdd, instant)
            errors += word != measure.ideal_word(number)
            figures.append((f"word_{name}_{number}", word))

        # bias lines are judged up to the first read, before the input moves
        first, _, arrival = reads[0]
        settled = max(measure.last_departure(time, line, first, BIAS_TOLERANCE) for line in lines)
        if first - settled < STARTUP_SETTLE:
            raise DataError(f"{path}: bias lines settle {(first - settled) * 1e6:.1f} us before the read, "
                            f"less than the {STARTUP_SETTLE * 1e6:.0f} us that the chain needs after them")
        figures.append((f"bias_settle_{name}_us", (settled - arrival) * 1e6))
    return [("code_errors", errors)] + figures


def power(folder):
    columns = measure.read_wrdata(folder / "power.dat")
    time, current = measure.select(columns, ("time", "idd"), folder / "power.dat")
    rows = read_points(folder / "power_points.txt", (seconds, seconds))
    if len(rows) != 1:
        raise DataError(f"{folder / 'power_points.txt'}: {len(rows)} windows, expected one")
    start, end = rows[0]
    return [("idd_ua", measure.window_average(time, current, start, end) * 1e6)]


BENCHES = {
    "func": func,
    "corefunc": corefunc,
    "dc": dc,
    "ripple": ripple,
    "step": step,
    "ramp": ramp,
    "startup": startup,
    "power": power,
}


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m inufold.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(folder))
    except DataError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
