from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from inufold import measure

WIDTH = 8
RESET_CODE = 0

# code after a rising edge shows d as sampled LATENCY edges before, so it first does so LATENCY + 1
# edges after release, and stable, which compares it with the code before, one edge later
LATENCY = 2
UNKNOWN = set("xXzZ")


class CaptureError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    period: int
    phase: int
    clocks: int

    def __post_init__(self):
        if self.period < 2 or self.phase < 1 or self.clocks < 1:
            raise CaptureError(f"clock of period {self.period} ps, phase {self.phase} ps and {self.clocks} "
                               "edges cannot run")

    def rising(self, index):
        return self.phase + index * self.period

    def falling(self, index):
        return self.rising(index) + self.period // 2


@dataclass(frozen=True)
class Sample:
    kind: str
    time: int
    reset: str
    code: str
    stable: str

    @property
    def unknown(self):
        return bool(UNKNOWN & set(self.code + self.stable))


@dataclass
class Result:
    samples: int = 0
    failures: int = 0
    reset_unknowns: int = 0
    aperture_samples: int = 0
    messages: list = field(default_factory=list)

    def fail(self, message):
        self.failures += 1
        self.messages.append(message)


def word_text(value):
    if isinstance(value, str):
        if len(value) != WIDTH or set(value) - set("01xz"):
            raise CaptureError(f"word {value!r} is not {WIDTH} digits of 0, 1, x or z")
        return value
    if not 0 <= value < 2 ** WIDTH:
        raise CaptureError(f"word {value} outside 0 to {2 ** WIDTH - 1}")
    return format(int(value), f"0{WIDTH}b")


def known(text):
    return not UNKNOWN & set(text)


def gray_word(code):
    return code ^ (code >> 1) ^ measure.MASK


# stimulus

def picoseconds(seconds):
    return int(round(seconds * 1e12))


# the model's (instant, word) edges as (ps after start, word), with the word at start first
def span_words(events, start_word, start, stop):
    instants = [instant for instant, _ in events]
    if any(later < earlier for earlier, later in zip(instants, instants[1:])):
        raise CaptureError("model edges are not in time order")
    word = start_word
    changes = []
    for instant, value in events:
        if not np.isfinite(instant):
            raise CaptureError(f"model edge at {instant}")
        word_text(value)
        if instant <= start:
            word = value
        elif instant <= stop:
            changes.append((picoseconds(instant - start), value))
    return [(0, word)] + changes


def write_stimulus(path, words, resets):
    rows = [(time, 1, word_text(value)[-1]) for time, value in resets]
    rows += [(time, 0, word_text(value)) for time, value in words]
    rows.sort(key=lambda row: (row[0], -row[1]))
    if not rows or rows[0][0] < 0:
        raise CaptureError("stimulus is empty or starts before zero")
    Path(path).write_text("".join(f"{time} {signal} {value}\n" for time, signal, value in rows))


# icarus samples

def read_samples(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CaptureError(f"{path}: cannot be read ({error.strerror})") from None

    samples = []
    written = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if written is not None:
            raise CaptureError(f"{path}:{number}: line after the closing count")
        if len(fields) == 2 and fields[0] == "done" and fields[1].isdigit():
            written = int(fields[1])
            continue
        if (len(fields) != 5 or fields[0] not in ("c", "r") or not fields[1].isdigit()
                or len(fields[2]) != 1 or len(fields[3]) != WIDTH or len(fields[4]) != 1
                or set("".join(fields[2:])) - set("01xzXZ")):
            raise CaptureError(f"{path}:{number}: garbled sample {line.strip()!r}")
        samples.append(Sample(fields[0], int(fields[1]), *fields[2:]))
    if written is None:
        raise CaptureError(f"{path}: no closing count, the simulation did not finish")
    if written != len(samples) or not samples:
        raise CaptureError(f"{path}: {len(samples)} samples against a closing count of {written}")
    return samples


# checks

# the word on d at a rising edge, and the bits that change within the aperture about it
class Input:
    def __init__(self, words, aperture):
        self.times = [time for time, _ in words]
        if any(later < earlier for earlier, later in zip(self.times, self.times[1:])):
            raise CaptureError("input words are not in time order")
        self.values = [word_text(value) for _, value in words]
        self.aperture = aperture

    def at(self, edge):
        before = bisect_left(self.times, edge - self.aperture) - 1
        last = bisect_right(self.times, edge + self.aperture) - 1
        if before < 0:
            raise CaptureError(f"d is not driven before {edge - self.aperture} ps")
        texts = self.values[before:last + 1]
        if not all(known(text) for text in texts):
            raise CaptureError(f"d is unknown about the rising edge at {edge} ps after release")
        base = int(texts[0], 2)
        either = 0
        for earlier, later in zip(texts, texts[1:]):
            either |= int(earlier, 2) ^ int(later, 2)
        return base, either


class Reset:
    def __init__(self, resets, clock, aperture):
        self.changes = sorted((time, word_text(value)[-1]) for time, value in resets)
        if not self.changes or self.changes[0][1] != "0":
            raise CaptureError("the stimulus must start with reset asserted")
        for time, value in self.changes:
            if value == "1" and self._near_edge(time, clock, aperture):
                raise CaptureError(f"release at {time} ps is within the aperture of a rising edge")

    @staticmethod
    def _near_edge(time, clock, aperture):
        offset = (time - clock.phase) % clock.period
        return min(offset, clock.period - offset) <= aperture

    # level of rst_n and the instant of the release in force, None while asserted
    def state(self, time):
        level, released = None, None
        for at, value in self.changes:
            if at > time:
                break
            level = value
            released = at if value == "1" else None
        return level, released


# an unknown output from an assertion through window clocks after its release is a reset unknown,
# and anywhere else a failure
def check(clock, words, resets, samples, aperture, window, label=""):
    data = Input(words, aperture)
    reset = Reset(resets, clock, aperture)
    result = Result(samples=len(samples))
    previous = None
    edges = sum(1 for sample in samples if sample.kind == "c")
    if edges != clock.clocks:
        raise CaptureError(f"{label}: {edges} clock samples for {clock.clocks} clocks")

    for sample in samples:
        where = f"{label} {sample.time} ps"
        if sample.time < reset.changes[0][0]:
            raise CaptureError(f"{where}: sample before the first assertion of reset")
        level, released = reset.state(sample.time)
        if sample.reset.lower() != level:
            raise CaptureError(f"{where}: rst_n reads {sample.reset}, stimulus gives {level}")

        index, after = None, 0
        if sample.kind == "c":
            index = (sample.time - clock.phase) // clock.period
            if clock.falling(index) != sample.time:
                raise CaptureError(f"{where}: clock sample off the falling edge")
            if released is not None:
                after = max(0, index - ((released - clock.phase) // clock.period + 1) + 1)
        elif level != "0":
            raise CaptureError(f"{where}: reset sample with rst_n at {level}")

        if sample.unknown:
            message = f"{where}: unknown output, code {sample.code} stable {sample.stable}"
            if released is None or after <= window:
                result.reset_unknowns += 1
                result.messages.append(message + " about reset")
            else:
                result.fail(message)
            previous = None
            continue

        code = int(sample.code, 2)
        stable = sample.stable == "1"
        if after <= LATENCY:
            if code != RESET_CODE or stable:
                result.fail(f"{where}: code {code} stable {int(stable)} {after} clocks after release, "
                            f"expected code {RESET_CODE} and stable 0")
        else:
            base, either = data.at(clock.rising(index - LATENCY))
            if either:
                result.aperture_samples += 1
            word = gray_word(code)
            if (word ^ base) & ~either:
                changing = f", bits {either:08b} changing" if either else ""
                result.fail(f"{where}: code {code} (word {word:08b}), d read {base:08b} {LATENCY} edges "
                            f"before{changing}")
            agreed = previous is not None and previous == (index - 1, code)
            if stable != (after > LATENCY + 1 and agreed):
                result.fail(f"{where}: stable {int(stable)} at code {code}, {after} clocks after release")
        previous = (index, code) if index is not None else None
    return result
