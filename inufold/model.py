import argparse
import math
import sys
from pathlib import Path

import numpy as np

from inufold import measure
from inufold.measure import CODES, FULL_SCALE, LSB, DataError

CELLS = 8
REFERENCE = FULL_SCALE
IDEAL_DELAY = 1e-6

# the dc bench reads 0 to 10 uA; edges are searched a little beyond, so that a missing code 255
# still has an edge to spread
SWEEP_TOP = FULL_SCALE
SEARCH_TOP = 10.4e-6
BISECTIONS = 12
FALSI_STEPS = 16
EDGE_WINDOW = measure.EDGE_WINDOW

# step response: a fine interval while the fast codes settle, a coarser one for the slow codes
STEP_PHASES = ((30e-6, 20e-9), (200e-6, 100e-9))

# sine capture and slew
SINE_FREQUENCY = 100.0
SINE_POINTS = 200_000
RAMP_POINTS = 20_000
SLEW_RANGE = (1e-4, 1e2)
SLEW_BISECTIONS = 16
NOISE_BAND = (1.0, 1e6)

# Monte Carlo
DRAWS = 10_000
DRAW_SEED = 20261224
RUN_SAMPLES = 20


# piecewise-linear function of one variable, extended linearly beyond its ends
class Table:
    def __init__(self, x, y, name="table"):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise DataError(f"{name}: needs matching abscissa and values of two points or more")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise DataError(f"{name}: not a finite number")
        if np.any(np.diff(x) <= 0):
            raise DataError(f"{name}: abscissa does not increase")
        self.x, self.y, self.name = x, y, name
        self.low_slope = (y[1] - y[0]) / (x[1] - x[0])
        self.high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])

    def __call__(self, values):
        values = np.asarray(values, dtype=float)
        result = np.interp(values, self.x, self.y)
        result = np.where(values < self.x[0], self.y[0] + (values - self.x[0]) * self.low_slope, result)
        return np.where(values > self.x[-1], self.y[-1] + (values - self.x[-1]) * self.high_slope, result)

    def slope(self, values):
        values = np.asarray(values, dtype=float)
        steps = np.diff(self.y) / np.diff(self.x)
        position = np.clip(np.searchsorted(self.x, values, side="right") - 1, 0, len(steps) - 1)
        return steps[position]


def constant(value, name):
    return Table([0.0, 1.0], [value, value], name)


# input node of a cell: its voltage against the current fed into it, and its capacitance
class Node:
    def __init__(self, current, voltage, capacitance):
        self.voltage = Table(current, voltage, "node voltage")
        self.capacitance = capacitance

    # time constant with which the node's current follows its input, C dV/dI
    def lag(self, current):
        current = np.maximum(np.asarray(current, dtype=float), 0.0)
        return self.capacitance(current) * np.abs(self.voltage.slope(current))


# d = Iref - (2 g(I) I + s) is compared with the trip error delta, and the bit is 1 when twice the
# input exceeds the reference, d < delta. The next cell receives d + lambda(d) on the direct side
# (d > 0) and |d| (1 + h(|d|)) + lambda0 through the output mirror (d < 0). The 2x mirror is one
# table of 2 g(I) I + s against I and the fold cell one table of its output against d, so g, s, h,
# lambda and lambda0 are terms of those tables
class Cell:
    def __init__(self, reference, doubled, passed, offset=0.0, rise=None, fall=None, node=None, noise=0.0):
        self.reference = float(reference)
        self.doubled = doubled
        self.passed = passed
        self.offset = float(offset)
        self.rise = rise if rise is not None else constant(IDEAL_DELAY, "rise delay")
        self.fall = fall if fall is not None else constant(IDEAL_DELAY, "fall delay")
        self.node = node
        self.noise = float(noise)
        if not all(math.isfinite(value) for value in (self.reference, self.offset, self.noise)):
            raise DataError("cell parameter is not a finite number")

    @classmethod
    def ideal(cls):
        return cls(REFERENCE, Table([0.0, REFERENCE], [0.0, 2 * REFERENCE], "2x mirror"),
                   Table([-REFERENCE, 0.0, REFERENCE], [REFERENCE, 0.0, REFERENCE], "fold"))

    # terms of the cell's equations
    def standing(self):
        return float(self.doubled(0.0))

    def gain(self, current):
        current = np.asarray(current, dtype=float)
        return (self.doubled(current) - self.standing()) / (2 * current)

    def leakage(self, difference):
        return self.passed(difference) - np.abs(difference)

    def output_residue(self):
        return float(self.passed(0.0))

    def output_gain_error(self, current):
        current = np.asarray(current, dtype=float)
        return (self.passed(-current) - current - self.output_residue()) / current

    def difference(self, current):
        return self.reference - self.doubled(current)

    def bit(self, difference):
        return (np.asarray(difference) < self.offset).astype(np.int64)

    def output(self, difference):
        return self.passed(difference)

    # charge that a step of the difference current must deliver before the bit turns, from the
    # measured delay of a step through zero: Q = |d| t(|d|)
    def charge(self, magnitude, rising):
        magnitude = np.maximum(np.asarray(magnitude, dtype=float), 1e-15)
        delay = np.where(rising, self.rise(magnitude), self.fall(magnitude))
        return magnitude * delay

    # a difference current rising linearly at rate r decides when r t^2 / 2 = Q(r t)
    def ramp_delay(self, rate, rising):
        rate = np.maximum(np.asarray(rate, dtype=float), 1e-30)
        rising = np.broadcast_to(rising, rate.shape)
        delay = np.sqrt(2 * self.charge(rate * 1e-6, rising) / rate)
        for _ in range(30):
            delay = np.sqrt(2 * self.charge(rate * delay, rising) / rate)
        return delay


class Chain:
    def __init__(self, cells, source=None, fixed_delay=None):
        cells = list(cells)
        if len(cells) != CELLS:
            raise DataError(f"{len(cells)} cells, expected {CELLS}")
        self.cells = cells
        self.source = source
        self.fixed_delay = fixed_delay
        self._crossings = None

    @classmethod
    def ideal(cls, delay=IDEAL_DELAY):
        return cls([Cell.ideal() for _ in range(CELLS)], fixed_delay=delay)

    @classmethod
    def from_records(cls, folder, sample="nominal"):
        return Records(folder).chain(sample)

    # input and difference current of every cell for each input current
    def residues(self, current, cells=CELLS):
        inputs = []
        differences = []
        flow = np.asarray(current, dtype=float)
        if self.source is not None:
            flow = self.source.transfer(flow)
        for cell in self.cells[:cells]:
            inputs.append(flow)
            difference = cell.difference(flow)
            differences.append(difference)
            flow = cell.output(difference)
        return np.array(inputs), np.array(differences)

    def bits(self, current):
        _, differences = self.residues(current)
        return np.array([cell.bit(difference) for cell, difference in zip(self.cells, differences)])

    def word(self, current):
        bits = self.bits(current)
        word = np.zeros(bits.shape[1:], dtype=np.int64)
        for bit in bits:
            word = (word << 1) | bit
        return int(word) if word.ndim == 0 else word

    # bisection, then regula falsi with the Illinois step, on every interval and target at once
    def _solve(self, cell, low, high, targets):
        count = len(low)
        low = np.tile(low, len(targets))
        high = np.tile(high, len(targets))
        target = np.repeat(targets, count)

        def value(current):
            return self.residues(current, cell + 1)[1][cell] - target

        low_value, high_value = value(low), value(high)
        found = np.sign(low_value) * np.sign(high_value) < 0
        rising = high_value > low_value
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            middle_value = value(middle)
            move_high = (middle_value > 0) == rising
            high = np.where(move_high, middle, high)
            high_value = np.where(move_high, middle_value, high_value)
            low = np.where(move_high, low, middle)
            low_value = np.where(move_high, low_value, middle_value)
        for _ in range(FALSI_STEPS):
            span = high_value - low_value
            safe = np.where(span == 0, 1.0, span)
            guess = np.where(span == 0, (low + high) / 2, (low * high_value - high * low_value) / safe)
            guess = np.clip(guess, np.minimum(low, high), np.maximum(low, high))
            guess_value = value(guess)
            move_high = (guess_value > 0) == rising
            high = np.where(move_high, guess, high)
            high_value = np.where(move_high, guess_value, high_value / 2)
            low = np.where(move_high, low, guess)
            low_value = np.where(move_high, low_value / 2, guess_value)
        root = np.where(np.abs(low_value) < np.abs(high_value), low, high)
        return [(root[part][found[part]], rising[part][found[part]])
                for part in np.split(np.arange(len(root)), len(targets))]

    # cell k's input is monotonic between the folds of the cells before it, so each interval holds
    # at most one bit change and one fold of cell k
    def crossings(self):
        if self._crossings is None:
            folds = np.array([])
            flips = []
            for index, cell in enumerate(self.cells):
                bounds = np.concatenate(([0.0], np.sort(folds), [SEARCH_TOP]))
                flip, fold = self._solve(index, bounds[:-1], bounds[1:], np.array([cell.offset, 0.0]))
                flips.append(flip)
                folds = np.concatenate((folds, fold[0]))
            self._crossings = flips
        return self._crossings

    # bit changes in order of input current: (current, cell, bit above the change); the bit is 1
    # above a change where the difference current falls through the trip
    def changes(self):
        rows = []
        for index, (points, rising) in enumerate(self.crossings()):
            rows += [(float(point), index, int(not up)) for point, up in zip(points, rising)]
        rows.sort()
        return rows

    # indices in order along the input current, with the current at which each begins
    def walk(self, top=SEARCH_TOP):
        word = self.word(0.0)
        steps = [(0.0, int(measure.index_from_word(word)), word)]
        for point, cell, above in self.changes():
            if point > top:
                break
            position = CELLS - 1 - cell
            word = (word & ~(1 << position)) | (above << position)
            steps.append((point, int(measure.index_from_word(word)), word))
        return steps

    # edges as the dc bench reads them: code n starts where the index first reaches n or above
    def edges(self):
        edges = np.full(CODES, np.nan)
        steps = self.walk()
        highest = steps[0][1]
        for point, index, _ in steps[1:]:
            if index > highest:
                edges[highest + 1:index + 1] = point
                highest = index
        return edges

    def transitions(self):
        return self.edges()[1:]

    def missing_codes(self, top=SWEEP_TOP):
        reached = {index for _, index, _ in self.walk(top)}
        return sorted(set(range(CODES)) - reached)

    def order_errors(self, top=SWEEP_TOP):
        indices = [index for _, index, _ in self.walk(top)]
        return sum(abs(after - before) != 1 for before, after in zip(indices, indices[1:]))

    # each bit change moved to this chain by Newton steps on its own cell's difference current,
    # from where another chain has it; small block deviations keep every change in its interval
    def follow(self, changes, steps=4):
        points = np.array([point for point, _, _ in changes])
        cells = np.array([cell for _, cell, _ in changes])
        offsets = np.array([self.cells[cell].offset for cell in cells])
        columns = np.arange(len(points))

        def value(current):
            return self.residues(current)[1][cells, columns] - offsets

        for _ in range(steps):
            step = np.maximum(np.abs(points) * 1e-7, 1e-13)
            slope = (value(points + step) - value(points - step)) / (2 * step)
            points = points - value(points) / slope
        return points

    # delay of a bit change: the lag of every input node up to the cell and the decision of its
    # comparator on a difference current that ramps with the input
    def delay(self, point, cell, slope):
        point = np.asarray(point, dtype=float)
        slope = np.asarray(slope, dtype=float)
        if self.fixed_delay is not None:
            return np.full(np.broadcast(point, slope).shape, self.fixed_delay)
        inputs, _ = self.residues(point)
        step = np.maximum(np.abs(point) * 1e-7, 1e-13)
        gain = (self.residues(point + step)[1] - self.residues(point - step)[1]) / (2 * step)
        cell = np.asarray(cell)
        columns = np.arange(point.size).reshape(point.shape)
        lag = np.zeros(point.shape)
        for index, unit in enumerate(self.cells):
            if unit.node is not None:
                lag = lag + np.where(index <= cell, unit.node.lag(inputs[index]), 0.0)
        rate = gain[cell, columns] * slope
        decision = np.zeros(point.shape)
        for index, unit in enumerate(self.cells):
            mine = cell == index
            if np.any(mine):
                decision = np.where(mine, unit.ramp_delay(np.abs(rate), rate < 0), decision)
        return lag + decision

    def events(self, time, current):
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
        if time.ndim != 1 or time.shape != current.shape or time.size < 2:
            raise DataError("events need matching time and current arrays of two points or more")
        if np.any(np.diff(time) <= 0):
            raise DataError("time axis does not increase")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
            raise DataError("waveform is not finite")

        found = []
        for point, cell, above in self.changes():
            level = current - point
            sides = level > 0
            cuts = np.flatnonzero(sides[1:] != sides[:-1])
            if cuts.size:
                share = level[cuts] / (level[cuts] - level[cuts + 1])
                instants = time[cuts] + (time[cuts + 1] - time[cuts]) * share
                slopes = (current[cuts + 1] - current[cuts]) / (time[cuts + 1] - time[cuts])
                found.append((point, cell, above, instants, slopes))
        if not found:
            return []
        points = np.concatenate([np.full(len(row[3]), row[0]) for row in found])
        cells = np.concatenate([np.full(len(row[3]), row[1]) for row in found])
        slopes = np.concatenate([row[4] for row in found])
        delays = iter(self.delay(points, cells, slopes))

        pending = []
        for point, cell, above, instants, slopes in found:
            kept = []
            for instant, slope in zip(instants, slopes):
                delay = next(delays)
                # an input that comes back before the comparator has decided leaves the bit alone
                if kept and instant < kept[-1][0] + kept[-1][1]:
                    kept.pop()
                    continue
                kept.append((instant, delay, above if slope > 0 else 1 - above))
            pending += [(instant + delay, cell, int(value)) for instant, delay, value in kept]

        pending.sort()
        word = self.word(current[0])
        result = []
        for instant, cell, value in pending:
            position = CELLS - 1 - cell
            word = (word & ~(1 << position)) | (value << position)
            result.append((float(instant), int(word)))
        return result

    # the chain from zero input stepped at t = 0 to each target current: every input node follows
    # its current with its own lag, a comparator turns after its decision charge and passes nothing
    # until it has turned. Returns the instant from which each word stays on the ideal word of its
    # code, and the final words
    def step_response(self, codes, phases=STEP_PHASES):
        codes = np.asarray(codes, dtype=np.int64)
        targets = (codes + 0.5) * LSB
        ideal = measure.ideal_word(codes)
        inputs, differences = self.residues(np.zeros(codes.shape))
        states = [inputs[index].copy() for index in range(CELLS)]
        bits = [cell.bit(differences[index]) for index, cell in enumerate(self.cells)]
        charges = [np.zeros(codes.shape) for _ in range(CELLS)]
        source = self.source
        voltage = source.voltage(np.zeros(codes.shape)) if source is not None else None
        settled = np.zeros(codes.shape)

        instants = []
        start = 0.0
        for end, interval in phases:
            count = int(round((end - start) / interval))
            instants += [(start + step * interval, interval) for step in range(1, count + 1)]
            start = end
        for instant, interval in instants:
            if source is not None:
                conductance = np.maximum(source.current.slope(voltage), 1e-15)
                passed = source.current(voltage)
                voltage = voltage + (targets - passed) / conductance * (
                    1 - np.exp(-conductance * interval / source.capacitance))
                flow = source.transfer(np.maximum(source.current(voltage), 0.0))
            else:
                flow = targets
            word = np.zeros(codes.shape, dtype=np.int64)
            for index, cell in enumerate(self.cells):
                if cell.node is not None:
                    lag = np.maximum(cell.node.lag(states[index]), 1e-12)
                    states[index] = flow + (states[index] - flow) * np.exp(-interval / lag)
                else:
                    states[index] = flow
                difference = cell.difference(states[index])
                wanted = cell.bit(difference)
                moving = wanted != bits[index]
                excess = np.abs(difference - cell.offset)
                charges[index] = np.where(moving, charges[index] + excess * interval, 0.0)
                turned = moving & (charges[index] >= cell.charge(excess, wanted == 1))
                bits[index] = np.where(turned, wanted, bits[index])
                charges[index] = np.where(turned, 0.0, charges[index])
                flow = np.where(bits[index] == wanted, cell.output(difference), 0.0)
                word = (word << 1) | bits[index]
            settled = np.where(word != ideal, instant + interval, settled)
        return settled, word


# block records

MIRROR_GRADES = ("a", "a", "b", "b", "c", "c", "c", "c")
NOMINAL = "nominal"


def _columns(path, names):
    columns = measure.read_wrdata(path)
    return dict(zip(names, measure.select(columns, names, path)))


def _cell_names(stem):
    return [f"{stem}_{cell}" for cell in range(1, CELLS + 1)]


# block records of one model bench run, a nominal set and mismatch samples
class Records:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DataError(f"{self.folder}: no such records folder")
        self._cache = {}

    def path(self, name):
        path = self.folder / name
        if not path.is_file():
            raise DataError(f"{path}: missing block record")
        return path

    def samples(self):
        return sorted(path.name[len("cells_"):-len(".dat")] for path in self.folder.glob("cells_sample_*.dat"))

    def parts(self, tag):
        if tag in self._cache:
            return self._cache[tag]
        mirrors = _columns(self.path(f"mirrors_{tag}.dat"),
                           ["input_current"] + _cell_names("doubled") + _cell_names("node"))
        fold = _columns(self.path(f"fold_{tag}.dat"), ["difference"] + _cell_names("passed"))
        cells = _columns(self.path(f"cells_{tag}.dat"), ["cell", "reference", "offset", "bank_leg"])
        if not np.array_equal(cells["cell"], np.arange(1, CELLS + 1)):
            raise DataError(f"{self.path(f'cells_{tag}.dat')}: rows are not cells 1 to {CELLS}")
        if np.ptp(cells["bank_leg"]) != 0:
            raise DataError(f"{self.path(f'cells_{tag}.dat')}: bank leg differs between rows")
        parts = {
            "reference": np.array(cells["reference"]),
            "offset": np.array(cells["offset"]),
            "bank": float(cells["bank_leg"][0]),
            "doubled": [Table(mirrors["input_current"], mirrors[f"doubled_{cell}"], f"{tag} mirror {cell}")
                        for cell in range(1, CELLS + 1)],
            "node": [Table(mirrors["input_current"], mirrors[f"node_{cell}"], f"{tag} node {cell}")
                     for cell in range(1, CELLS + 1)],
            "passed": [Table(fold["difference"], fold[f"passed_{cell}"], f"{tag} fold {cell}")
                       for cell in range(1, CELLS + 1)],
        }
        for name in ("reference", "offset"):
            if not np.all(np.isfinite(parts[name])):
                raise DataError(f"{tag}: {name} is not a finite number")
        if not 0.5 * REFERENCE < parts["bank"] < 1.5 * REFERENCE:
            raise DataError(f"{tag}: bank leg of {parts['bank']:g} A is not a reference current")
        self._cache[tag] = parts
        return parts

    def dynamics(self):
        if "dynamics" in self._cache:
            return self._cache["dynamics"]
        source = _columns(self.path("input.dat"), ["input_current", "buffered", "node_iin"])
        capacitance = _columns(self.path("capacitance.dat"),
                               ["input_current", "iin", "grade_a", "grade_b", "grade_c"])
        names = ["difference"] + _cell_names("rise") + _cell_names("fall")
        delay = _columns(self.path("delay.dat"), names)
        noise = _columns(self.path("noise.dat"), ["cell", "noise", "low_hz", "high_hz"])
        if not np.array_equal(noise["cell"], np.arange(1, CELLS + 1)):
            raise DataError(f"{self.path('noise.dat')}: rows are not cells 1 to {CELLS}")
        for name, values in delay.items():
            if np.any(values <= 0):
                raise DataError(f"{self.path('delay.dat')}: {name} is not positive")
        dynamics = {
            "source": Source(source["input_current"], source["buffered"], source["node_iin"],
                             float(capacitance["iin"][0])),
            "capacitance": {grade: Table(capacitance["input_current"], capacitance[f"grade_{grade}"],
                                         f"capacitance {grade}") for grade in "abc"},
            "rise": [Table(np.log(delay["difference"]), np.log(delay[f"rise_{cell}"]), f"rise {cell}")
                     for cell in range(1, CELLS + 1)],
            "fall": [Table(np.log(delay["difference"]), np.log(delay[f"fall_{cell}"]), f"fall {cell}")
                     for cell in range(1, CELLS + 1)],
            "noise": np.array(noise["noise"]),
            "band": (float(noise["low_hz"][0]), float(noise["high_hz"][0])),
        }
        self._cache["dynamics"] = dynamics
        return dynamics

    # a chain of the nominal blocks, with one group's blocks taken from a sample
    def chain(self, tag=NOMINAL, group=None, dynamics=True):
        nominal = self.parts(NOMINAL)
        reference = nominal["reference"].copy()
        offset = nominal["offset"].copy()
        doubled = list(nominal["doubled"])
        passed = list(nominal["passed"])
        if tag != NOMINAL:
            sample = self.parts(tag)
            kind, cell = group if group is not None else ("all", None)
            if kind in ("all", "bank"):
                reference *= sample["bank"] / nominal["bank"]
            if kind == "all":
                reference += sample["reference"] - nominal["reference"]
                offset, doubled, passed = sample["offset"].copy(), list(sample["doubled"]), list(sample["passed"])
            elif kind == "leg":
                reference[cell] += sample["reference"][cell] - nominal["reference"][cell]
            elif kind == "mirror":
                doubled[cell] = sample["doubled"][cell]
            elif kind == "fold":
                passed[cell] = sample["passed"][cell]
                offset[cell] = sample["offset"][cell]
            elif kind != "bank":
                raise ValueError(f"unknown block group {kind}")

        return self.build(reference, offset, doubled, passed, dynamics)

    def build(self, reference, offset, doubled, passed, dynamics=True):
        nominal = self.parts(NOMINAL)
        timing = self.dynamics() if dynamics else None
        cells = []
        for index in range(CELLS):
            extra = {}
            if timing:
                grade = MIRROR_GRADES[index]
                extra = {
                    "rise": LogTable(timing["rise"][index]),
                    "fall": LogTable(timing["fall"][index]),
                    "node": Node(nominal["node"][index].x, nominal["node"][index].y, timing["capacitance"][grade]),
                    "noise": timing["noise"][index],
                }
            cells.append(Cell(reference[index], doubled[index], passed[index], offset[index], **extra))
        return Chain(cells, source=timing["source"] if timing else None)


# table over the logarithms of both variables, evaluated on the variables themselves
class LogTable:
    def __init__(self, table):
        self.table = table

    def __call__(self, values):
        values = np.maximum(np.asarray(values, dtype=float), 1e-18)
        return np.exp(self.table(np.log(values)))


# photodiode node at the buffer input: its voltage against the current that the buffer passes, and
# its capacitance with no current
class Source:
    def __init__(self, current, buffered, voltage, capacitance):
        self.transfer = Table(current, buffered, "buffer transfer")
        order = np.argsort(voltage)
        self.current = Table(np.asarray(voltage)[order], np.asarray(current)[order], "buffer input")
        if np.any(np.diff(np.asarray(voltage)[np.argsort(current)]) <= 0):
            raise DataError("buffer input voltage does not rise with the current")
        if not capacitance > 0:
            raise DataError(f"buffer input capacitance {capacitance:g} F is not positive")
        self.voltage = Table(current, voltage, "buffer input voltage")
        self.capacitance = capacitance


# figures of one chain

def agreement(edges, measured):
    edges = np.asarray(edges, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if edges.shape != (CODES,) or measured.shape != (CODES,):
        raise DataError(f"edge arrays of {edges.shape} and {measured.shape}, expected ({CODES},)")
    both = np.isfinite(edges) & np.isfinite(measured)
    if not np.any(both):
        raise DataError("no edge found by both the model and the transistors")
    difference = np.where(both, (edges - measured) / LSB, np.nan)
    code, value = measure.worst(difference)
    return abs(value), code, int(np.count_nonzero(both))


def static_figures(chain):
    edges = chain.edges()
    missing = chain.missing_codes()
    code, dnl = measure.worst(measure.differential_nonlinearity(edges, missing))
    figures = {"dnl_abs_lsb": abs(dnl), "dnl_code": code, "missing_codes": len(missing),
               "order_errors": chain.order_errors()}
    try:
        inl_code, inl = measure.worst(measure.integral_nonlinearity(edges))
        figures.update(inl_abs_lsb=abs(inl), inl_code=inl_code)
    except DataError:
        figures.update(inl_abs_lsb=math.nan, inl_code=-1)
    return figures


def _instants(time, current, level):
    sides = current > level
    cuts = np.flatnonzero(sides[1:] != sides[:-1])
    share = (current[cuts] - level) / (current[cuts] - current[cuts + 1])
    return time[cuts] + (time[cuts + 1] - time[cuts]) * share


def ideal_index(current):
    return np.clip(np.floor(np.asarray(current, dtype=float) / LSB), 0, CODES - 1).astype(np.int64)


# largest difference, in codes, between the index of the word read at any instant and the ideal
# code of the input at that instant; both are constant between their own changes
def capture_error(chain, time, current):
    events = chain.events(time, current)
    instants = np.array([instant for instant, _ in events])
    words = np.array([chain.word(current[0])] + [word for _, word in events], dtype=np.int64)
    changes = [instants] + [_instants(time, current, code * LSB) for code in range(1, CODES)]
    breaks = np.unique(np.concatenate([time[:1], np.concatenate(changes), time[-1:]]))
    breaks = breaks[(breaks >= time[0]) & (breaks <= time[-1])]
    middles = (breaks[:-1] + breaks[1:]) / 2
    read = words[np.searchsorted(instants, middles, side="right")]
    errors = np.abs(measure.index_from_word(read) - ideal_index(np.interp(middles, time, current)))
    worst = int(np.argmax(errors))
    return int(errors[worst]), float(middles[worst])


def sine(frequency=SINE_FREQUENCY, points=SINE_POINTS):
    time = np.linspace(0.0, 1.0 / frequency, points + 1)
    return time, FULL_SCALE / 2 * (1 - np.cos(2 * np.pi * frequency * time))


def ramp(slew, points=RAMP_POINTS):
    span = FULL_SCALE / slew
    time = np.linspace(0.0, 2 * span, 2 * points + 1)
    return time, FULL_SCALE - np.abs(FULL_SCALE - slew * time)


def single_bit_changes(chain, slew):
    time, current = ramp(slew)
    events = chain.events(time, current)
    instants = np.array([instant for instant, _ in events])
    words = [chain.word(current[0])] + [word for _, word in events]
    close = bool(np.any(np.diff(instants) < EDGE_WINDOW))
    jumps = bool(np.any(np.abs(np.diff(measure.index_from_word(np.array(words)))) != 1))
    return not (close or jumps), (max(instant - time[0] for instant in instants) if events else 0.0)


# the largest slew, full range up and down, at which no two bits change together and the index
# moves by one code between successive words (bisection on the logarithm of the slew)
def slew_limit(chain):
    low, high = (value * LSB / 1e-6 for value in SLEW_RANGE)
    if not single_bit_changes(chain, low)[0]:
        return 0.0
    if single_bit_changes(chain, high)[0]:
        return high
    for _ in range(SLEW_BISECTIONS):
        middle = math.sqrt(low * high)
        if single_bit_changes(chain, middle)[0]:
            low = middle
        else:
            high = middle
    return low


# the Gray-code converter's own condition for correct asynchronous reads, input slew below
# A / (d n 2^n): the input must move less than one LSB while a change runs through all n cells.
# Here n d is taken as the longest delay of any bit change at the given slew
def paper_slew_limit(chain, slew):
    changes = chain.changes()
    points = np.array([point for point, _, _ in changes])
    cells = np.array([cell for _, cell, _ in changes])
    through = float(np.max(chain.delay(points, cells, np.full(points.shape, slew))))
    per_cell = through / CELLS
    return FULL_SCALE / (per_cell * CELLS * 2 ** CELLS), through


# input-referred noise of the comparison nodes, each divided by the chain's gain of 2^k to its
# node, root sum of squares down the chain, as an estimate from .noise
def noise_lsb(chain):
    referred = np.array([cell.noise / 2 ** (index + 1) for index, cell in enumerate(chain.cells)])
    return float(np.sqrt(np.sum(referred ** 2)) / LSB), referred


# Monte Carlo

GROUP_KINDS = ("leg", "mirror", "fold")
KIND_CODES = {"bank": 0, "leg": 1, "mirror": 2, "fold": 3}


def groups():
    return [("bank", None)] + [(kind, cell) for cell in range(CELLS) for kind in GROUP_KINDS]


def group_name(group):
    kind, cell = group
    return kind if cell is None else f"{kind}_{cell + 1}"


# each block group (the bank, and every cell's leg, 2x mirror and fold cell) moves the edges by its
# own deviation in each block sample. A drawn chain adds, for every group, a Gaussian combination of
# that group's centred sample shifts, so that each group keeps the variance and the correlations over
# the edges that its samples show, and groups are independent. The draws are centred on the nominal
# chain
class MonteCarlo:
    def __init__(self, records, draws=DRAWS, seed=DRAW_SEED):
        self.records = records
        self.tags = records.samples()
        if len(self.tags) < 3:
            raise DataError(f"{len(self.tags)} block samples, at least 3 needed")
        chain = records.chain(dynamics=False)
        self.changes = chain.changes()
        if len(self.changes) != CODES - 1:
            raise DataError(f"nominal chain has {len(self.changes)} bit changes, expected {CODES - 1}")
        self.nominal = np.array([point for point, _, _ in self.changes])
        self.groups = groups()
        shifts = []
        for group in self.groups:
            rows = [records.chain(tag, group, dynamics=False).follow(self.changes) - self.nominal
                    for tag in self.tags]
            shifts.append(rows)
        self.shifts = np.array(shifts)
        if not np.all(np.isfinite(self.shifts)):
            raise DataError("a block sample moves an edge out of the search range")
        count = len(self.tags)
        self.centred = (self.shifts - self.shifts.mean(axis=1, keepdims=True)) / math.sqrt(count - 1)
        self.weights = np.random.default_rng(seed).standard_normal((len(self.groups), draws, count))

    def edges(self, scale=None):
        scale = np.ones(len(self.groups)) if scale is None else np.asarray(scale, dtype=float)
        edges = np.tile(self.nominal, (self.weights.shape[1], 1))
        for index in range(len(self.groups)):
            if scale[index]:
                edges += scale[index] * (self.weights[index] @ self.centred[index])
        return edges

    # one drawn chain in terms of its blocks: each group's tables moved by the same Gaussian
    # combination of its sample deviations that moves its edges in edges()
    def chain(self, draw, dynamics=True):
        nominal = self.records.parts(NOMINAL)
        samples = [self.records.parts(tag) for tag in self.tags]
        norm = math.sqrt(len(samples) - 1)

        def combine(group, values):
            values = np.asarray(values, dtype=float)
            weights = self.weights[self.groups.index(group), draw]
            return weights @ (values - values.mean(axis=0)) / norm

        def moved(table, group, tables):
            for other in tables:
                if not np.array_equal(other.x, table.x):
                    raise DataError(f"{other.name}: abscissa differs from the nominal block's")
            return Table(table.x, table.y + combine(group, [other.y for other in tables]), table.name)

        bank = combine(("bank", None), [sample["bank"] / nominal["bank"] - 1 for sample in samples])
        reference = nominal["reference"] * (1 + bank)
        offset = nominal["offset"].copy()
        doubled, passed = [], []
        for cell in range(CELLS):
            reference[cell] += combine(("leg", cell), [sample["reference"][cell] for sample in samples])
            offset[cell] += combine(("fold", cell), [sample["offset"][cell] for sample in samples])
            doubled.append(moved(nominal["doubled"][cell], ("mirror", cell),
                                 [sample["doubled"][cell] for sample in samples]))
            passed.append(moved(nominal["passed"][cell], ("fold", cell),
                                [sample["passed"][cell] for sample in samples]))
        return self.records.build(reference, offset, doubled, passed, dynamics)

    # variance of an edge, in LSB squared, from each group
    def variances(self, edge):
        return (self.centred[:, :, edge - 1] ** 2).sum(axis=1) / LSB ** 2

    # mean shift of the composed block samples against the nominal chain, with its standard error
    def sample_mean(self, edge):
        composed = self.shifts[:, :, edge - 1].sum(axis=0) / LSB
        return float(composed.mean()), float(composed.std(ddof=1) / math.sqrt(len(composed)))


def widths(edges):
    edges = np.asarray(edges, dtype=float)
    first = edges[..., :1]
    inner = np.diff(edges, axis=-1)
    last = SWEEP_TOP - edges[..., -1:]
    return np.concatenate([first, inner, last], axis=-1)


def spread_figures(edges, samples=RUN_SAMPLES):
    codes = widths(edges)
    missing = np.any(codes <= 0, axis=-1)
    dnl = codes[..., 1:-1] / LSB - 1
    likelihood = float(missing.mean())
    return {
        "edge_254_sigma_lsb": float(edges[:, 253].std() / LSB),
        "miss_likelihood": likelihood,
        "miss_likelihood_20": 1 - (1 - likelihood) ** samples,
        "dnl_3sigma_lsb": float(np.max(np.abs(dnl.mean(axis=0)) + 3 * dnl.std(axis=0))),
        "dnl_3sigma_code": int(np.argmax(np.abs(dnl.mean(axis=0)) + 3 * dnl.std(axis=0))) + 1,
        "missing_255_likelihood": float(np.mean(codes[:, -1] <= 0)),
    }


# terms of every cell in each block sample: mean and standard deviation over the samples
TERMS = ("gain_pct", "standing_na", "leg_pct", "output_gain_pct", "output_residue_na", "direct_na", "offset_na")
TOP = FULL_SCALE


def cell_terms(records, tag):
    parts = records.parts(tag)
    nominal = records.parts(NOMINAL)
    rows = []
    for index in range(CELLS):
        cell = Cell(parts["reference"][index], parts["doubled"][index], parts["passed"][index],
                    parts["offset"][index])
        rows.append([
            100 * (float(cell.gain(TOP)) - 1),
            1e9 * cell.standing(),
            100 * (parts["reference"][index] / nominal["reference"][index] - 1),
            100 * float(cell.output_gain_error(TOP)),
            1e9 * cell.output_residue(),
            1e9 * float(cell.leakage(TOP)),
            1e9 * cell.offset,
        ])
    return np.array(rows), 100 * (parts["bank"] / nominal["bank"] - 1)


def term_statistics(records):
    tags = records.samples()
    if len(tags) < 3:
        raise DataError(f"{len(tags)} block samples, at least 3 needed")
    nominal, _ = cell_terms(records, NOMINAL)
    samples = [cell_terms(records, tag) for tag in tags]
    cells = np.array([terms for terms, _ in samples])
    bank = np.array([value for _, value in samples])
    return nominal, cells.mean(axis=0), cells.std(axis=0, ddof=1), float(bank.mean()), float(bank.std(ddof=1))


def term_figures(records):
    nominal, mean, sigma, bank_mean, bank_sigma = term_statistics(records)
    figures = {"bank_sigma_pct": bank_sigma}
    for cell in (1, 2, 3):
        for position, name in enumerate(TERMS):
            figures[f"cell{cell}_{name}_sigma"] = sigma[cell - 1, position]
    return figures


def write_terms(path, records):
    nominal, mean, sigma, bank_mean, bank_sigma = term_statistics(records)
    lines = ["cell " + " ".join(f"{name}_nominal {name}_mean {name}_sigma" for name in TERMS)]
    for index in range(CELLS):
        values = []
        for position in range(len(TERMS)):
            values += [nominal[index, position], mean[index, position], sigma[index, position]]
        lines.append(f"{index + 1} " + " ".join(f"{value:.5g}" for value in values))
    lines.append(f"# bank transfer against a quiet leg: mean {bank_mean:.5g} %, sigma {bank_sigma:.5g} %")
    Path(path).write_text("\n".join(lines) + "\n")


# allocation of gate area and inversion: a group's sigma scales as (gm/Id) A_VT / sqrt(W L), so
# with its gm/Id moved by rho and its area by a its sigma moves by k = rho / sqrt(a)
SPREAD_TARGET = 0.33
MISS_TARGET = 0.05
ALLOCATED_CELLS = (0, 1, 2)

# inversion levers: the 2x mirrors keep theirs, because the diode of each is the next cell's input
# and must stay under 0.72 V at ss_cold; the output mirror may take half its W/L, which costs about
# 0.12 V of source-gate drop at 10 uA and ss_cold; the legs and the bank may go down to gm/Id 5
OUTPUT_MIRROR_W_L = 0.5
GM_ID_FLOOR = 5.0
SLOPE_FACTOR = 1.3
THERMAL_VOLTAGE = 0.02585


# inversion coefficient and gm/Id of the EKV interpolation, gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC)))
def inversion_coefficient(gm_id):
    ratio = 2 / (SLOPE_FACTOR * THERMAL_VOLTAGE * gm_id)
    if ratio <= 1:
        raise DataError(f"gm/Id of {gm_id:g} is beyond weak inversion")
    return ((ratio - 1) ** 2 - 1) / 4


def gm_id_at(coefficient):
    return 2 / (SLOPE_FACTOR * THERMAL_VOLTAGE * (1 + math.sqrt(1 + 4 * coefficient)))


BLOCK_NAMES = {"bank": "bias_bank", "leg": "ref_leg (all eight)", "mirror": "2x mirror with standing units",
               "fold": "output mirror with its sinks"}


def read_groups(records):
    table = _columns(records.path("groups.dat"), ["cell", "kind", "area_um2", "gm_id"])
    codes = {code: kind for kind, code in KIND_CODES.items()}
    rows = {}
    for cell, kind, area, inversion in zip(*table.values()):
        if int(kind) not in codes or not (area > 0 and inversion > 0):
            raise DataError(f"{records.path('groups.dat')}: garbled group row")
        rows[(codes[int(kind)], None if kind == 0 else int(cell) - 1)] = (float(area), float(inversion))
    if set(rows) != set(groups()):
        raise DataError(f"{records.path('groups.dat')}: groups differ from the block groups")
    return rows


class Allocation:
    def __init__(self, monte_carlo, areas):
        self.monte_carlo = monte_carlo
        self.variance = monte_carlo.variances(254)
        self.units = [("bank", ("bank", None))]
        self.units += [(f"cell {cell + 1} {kind}", (kind, cell)) for cell in ALLOCATED_CELLS
                       for kind in ("mirror", "fold")]
        self.units.append(("legs", ("leg", None)))
        self.areas = areas

    def members(self, unit):
        kind, cell = unit
        if kind == "leg":
            return [group for group in self.monte_carlo.groups if group[0] == "leg"]
        return [unit]

    def present(self, unit):
        members = self.members(unit)
        area = sum(self.areas[member][0] for member in members)
        inversion = self.areas[members[0]][1]
        variance = sum(self.variance[self.monte_carlo.groups.index(member)] for member in members)
        return area, inversion, variance

    # ratio of the new gm/Id to the present one, and the W/L that it takes
    def inversion_ratio(self, unit):
        _, inversion, _ = self.present(unit)
        coefficient = inversion_coefficient(inversion)
        if unit[0] == "mirror":
            return 1.0, 1.0
        if unit[0] == "fold":
            return gm_id_at(coefficient / OUTPUT_MIRROR_W_L) / inversion, OUTPUT_MIRROR_W_L
        if inversion <= GM_ID_FLOOR:
            return 1.0, 1.0
        return GM_ID_FLOOR / inversion, coefficient / inversion_coefficient(GM_ID_FLOOR)

    # least added area for a spread target: minimise sum A rho^2 / k^2 with sum k^2 V fixed, which
    # gives k^2 proportional to rho sqrt(A / V), capped at rho (no group shrinks)
    def solve(self, target):
        fixed = self.variance.sum() - sum(self.present(unit)[2] for _, unit in self.units)
        budget = target ** 2 - fixed
        if budget <= 0:
            raise DataError(f"groups left out already spread code 254 by {math.sqrt(fixed):.3f} LSB")
        rows = []
        for name, unit in self.units:
            area, inversion, variance = self.present(unit)
            rows.append((name, unit, area, inversion, variance, self.inversion_ratio(unit)[0]))

        def squares(multiplier):
            return [min(rho ** 2, rho * math.sqrt(area / variance) / multiplier) if variance > 0 else rho ** 2
                    for _, _, area, _, variance, rho in rows]

        low, high = 1e-12, 1e12
        for _ in range(200):
            middle = math.sqrt(low * high)
            spent = sum(square * row[4] for square, row in zip(squares(middle), rows))
            low, high = (middle, high) if spent > budget else (low, middle)
        scales = [math.sqrt(square) for square in squares(high)]
        return [(name, unit, area, inversion, rho, scale) for (name, unit, area, inversion, _, rho), scale
                in zip(rows, scales)]

    def scaled_figures(self, plan):
        scale = np.ones(len(self.monte_carlo.groups))
        for _, unit, _, _, _, k in plan:
            for member in self.members(unit):
                scale[self.monte_carlo.groups.index(member)] = k
        return spread_figures(self.monte_carlo.edges(scale))

    # the spread target is lowered until the drawn chains also meet the miss likelihood
    def plan(self):
        target = SPREAD_TARGET
        for _ in range(40):
            plan = self.solve(target)
            figures = self.scaled_figures(plan)
            if figures["edge_254_sigma_lsb"] <= SPREAD_TARGET and figures["miss_likelihood_20"] <= MISS_TARGET:
                return plan, figures
            target *= 0.97
        raise DataError("no allocation meets the spread and miss targets")


def allocation_table(records_folder):
    records = Records(records_folder)
    monte_carlo = MonteCarlo(records)
    allocation = Allocation(monte_carlo, read_groups(records))
    plan, figures = allocation.plan()
    before = spread_figures(monte_carlo.edges())
    lines = ["| group | block | share at code 254 | gate area um2 | gm/Id | new gm/Id | W/L | sigma scale "
             "| new area um2 | added um2 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    added_total = 0.0
    total = allocation.variance.sum()
    for name, unit, area, inversion, rho, scale in plan:
        new_area = area * (rho / scale) ** 2
        added = new_area - area
        added_total += added
        share = allocation.present(unit)[2] / total
        lines.append(f"| {name} | {BLOCK_NAMES[unit[0]]} | {100 * share:.1f} % | {area:,.0f} | {inversion:.1f} "
                     f"| {inversion * rho:.1f} | x{allocation.inversion_ratio(unit)[1]:.2f} | {scale:.3f} "
                     f"| {new_area:,.0f} | {added:,.0f} |")
    lines.append(f"| total | | {100 * sum(allocation.present(unit)[2] for _, unit, *_ in plan) / total:.1f} % "
                 f"| | | | | | | {added_total:,.0f} |")
    lines.append("")
    lines.append(f"code 254 spread {before['edge_254_sigma_lsb']:.3f} LSB before, "
                 f"{figures['edge_254_sigma_lsb']:.3f} LSB after (target {SPREAD_TARGET} LSB)")
    lines.append(f"likelihood that 20 samples miss a code {100 * before['miss_likelihood_20']:.1f} % before, "
                 f"{100 * figures['miss_likelihood_20']:.1f} % after (target {100 * MISS_TARGET:.0f} %)")
    lines.append(f"worst DNL at 3 sigma {before['dnl_3sigma_lsb']:.3f} LSB before, "
                 f"{figures['dnl_3sigma_lsb']:.3f} LSB after")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m inufold.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("allocation", help="gate area and inversion that meet the spread targets")
    command.add_argument("records", help="block records folder of a model bench run")
    arguments = parser.parse_args(arguments)
    try:
        print(allocation_table(arguments.records))
    except DataError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
