import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from inufold import capture  # noqa: E402
from inufold.bench import Bench  # noqa: E402
from inufold.capture import CaptureError, Clock  # noqa: E402
from inufold.measure import LSB  # noqa: E402

SOURCES = (ROOT / "benches" / "capture_tb.sv", ROOT / "rtl" / "capture.sv")

# either value of a bit is accepted where its edge lies within this many ps of the sampling edge
APERTURE = 250
RESET_WINDOW = 8

# host clocks unrelated to the input and to each other: 200 MHz and about 7.29 MHz, both with odd phases
FAST = (5000, 1337)
SLOW = (137171, 52919)

# ramp as benches/ramp.sp: centre of code 96 held for 10 us, then 1 LSB per 20 us to the centre of code 160
RAMP_TIME = (0.0, 10e-6, 10e-6 + 64 * 20e-6, 1.3e-3)
RAMP_CODES = (96.5, 96.5, 160.5, 160.5)

# 100 Hz sine from the centre of code 0 to that of code 255, starting at its foot
SINE_FREQUENCY = 100.0
SINE_STEP = 1e-6

# spans in s. A whole sine period at 200 MHz is 2 million clocks, so the fast clock sees only the
# steepest millisecond, about mid-scale where the edges come every 12 us, and the slow clock the whole
# period in 73,000 clocks. The ramp is 260,000 clocks at 200 MHz.
RUNS = (
    ("ramp_fast", "ramp", FAST, 0.0, 1.3e-3),
    ("ramp_slow", "ramp", SLOW, 0.0, 1.3e-3),
    ("sine_fast", "sine", FAST, 2.0e-3, 3.0e-3),
    ("sine_slow", "sine", SLOW, 0.0, 10e-3),
)

RESET_CLOCKS = 240
RESET_SEED = 17

BENCH = Bench("logic")
fail = BENCH.fail


def waveform(kind):
    if kind == "ramp":
        return np.array(RAMP_TIME), np.array(RAMP_CODES) * LSB
    instants = np.arange(0.0, 1 / SINE_FREQUENCY + SINE_STEP / 2, SINE_STEP)
    return instants, (128.0 - 127.5 * np.cos(2 * np.pi * SINE_FREQUENCY * instants)) * LSB


def crossings(chain, current):
    indices = np.searchsorted(np.asarray(chain.transitions()), current, side="right")
    return int(np.sum(np.abs(np.diff(indices))))


# reset held over the first four edges, and asserted again between edges part way through, each
# release a quarter period after a rising edge
def main_resets(clock, span):
    period, phase = clock.period, clock.phase
    resets = [(0, 0), (clock.rising(4) + period // 4, 1)]
    middle = int(span * 0.6) + period // 3
    resets.append((middle, 0))
    edge = (middle - phase) // period + 3
    resets.append((clock.rising(edge) + period // 4, 1))
    return resets


# d unknown at the start, changing with unknown bits during reset, known two clocks before each release
def reset_stimulus(clock, chain):
    generator = np.random.default_rng(RESET_SEED)
    period = clock.period
    words, resets = [(0, "xxxxxxxx")], [(0, 0)]
    code_zero = capture.word_text(chain.word(0.5 * LSB))

    def unknown_words(start, stop):
        for at in np.sort(generator.integers(start, stop, 6)):
            words.append((int(at), "".join(generator.choice(list("01xz"), capture.WIDTH))))

    def known_words(start, stop, count):
        for at in np.sort(generator.integers(start, stop, count)):
            words.append((int(at), capture.word_text(int(generator.integers(0, 256)))))

    # first release with d at the reset word, so that an agreement with reset values would show
    release = clock.rising(20) + period // 4
    unknown_words(1, release - 3 * period)
    words.append((release - 2 * period, code_zero))
    resets.append((release, 1))
    known_words(release + 6 * period, clock.rising(80), 8)

    # asserted between edges with d going unknown, released with d at another word
    assertion = clock.rising(80) + period // 3 + 7
    words.append((assertion, "xxxxxxxx"))
    resets.append((assertion, 0))
    release = clock.rising(90) + period // 4
    unknown_words(assertion + 1, release - 3 * period)
    words.append((release - 2 * period, capture.word_text(chain.word(200.5 * LSB))))
    resets.append((release, 1))
    known_words(release + 4 * period, clock.rising(150), 8)

    # a pulse shorter than a clock
    resets += [(clock.rising(150) + period // 8, 0), (clock.rising(150) + period // 4 + 11, 1)]
    known_words(clock.rising(151), clock.rising(RESET_CLOCKS - 2), 12)
    words.sort(key=lambda row: row[0])
    return words, resets


def run_icarus(work, program, name, clock, words, resets):
    stimulus, samples = work / f"{name}_stimulus.txt", work / f"{name}_samples.txt"
    samples.unlink(missing_ok=True)
    capture.write_stimulus(stimulus, words, resets)
    command = ["vvp", "-n", str(program), f"+stimulus={stimulus.name}", f"+samples={samples.name}",
               f"+period={clock.period}", f"+phase={clock.phase}", f"+clocks={clock.clocks}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        fail(f"{name}: vvp exited with {result.returncode}, see {name}.log")
    return capture.read_samples(samples)


def compile_bench(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    program = work / "capture_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                            cwd=work, capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.exists():
        fail(f"iverilog exited with {result.returncode}, see compile.log")
    return program


def main():
    work = Path(BENCH.environment("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        from inufold.model import Chain
    except ImportError as error:
        fail(f"the model cannot be imported: {error}")
    chain = Chain.ideal()
    program = compile_bench(work)

    cases = []
    for name, kind, (period, phase), start, stop in RUNS:
        instants, current = waveform(kind)
        events = list(chain.events(instants, current))
        expected = crossings(chain, current)
        if expected == 0 or len(events) < expected:
            fail(f"{name}: the model gives {len(events)} edges for {expected} crossings")
        span = capture.picoseconds(stop - start)
        clock = Clock(period, phase, span // period)
        words = capture.span_words(events, chain.word(current[0]), start, stop)
        cases.append((name, clock, words, main_resets(clock, span)))
    clock = Clock(*FAST, RESET_CLOCKS)
    cases.append(("reset", clock, *reset_stimulus(clock, chain)))

    totals = capture.Result()
    edges = 0
    for name, clock, words, resets in cases:
        began = time.monotonic()
        try:
            samples = run_icarus(work, program, name, clock, words, resets)
            result = capture.check(clock, words, resets, samples, APERTURE, RESET_WINDOW, name)
        except CaptureError as error:
            fail(f"{name}: {error}")
        totals.samples += result.samples
        totals.failures += result.failures
        totals.reset_unknowns += result.reset_unknowns
        totals.aperture_samples += result.aperture_samples
        totals.messages += result.messages
        edges += len(words) - 1
        print(f"{name}: {clock.clocks} clocks of {clock.period} ps, {len(words) - 1} input changes, "
              f"{result.failures} failures, {result.reset_unknowns} reset unknowns, "
              f"{time.monotonic() - began:.1f} s")

    for message in totals.messages[:20]:
        print(message)
    print(f"failures = {totals.failures}")
    print(f"reset_unknowns = {totals.reset_unknowns}")
    print(f"samples = {totals.samples}")
    print(f"input_changes = {edges}")
    print(f"aperture_samples = {totals.aperture_samples}")


if __name__ == "__main__":
    main()
