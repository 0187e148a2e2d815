import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from inufold import chain_staircase, measure, model, post  # noqa: E402
from inufold.bench import SPICEINIT, Bench  # noqa: E402
from inufold.measure import DataError  # noqa: E402

CELLS = model.CELLS
MIRROR_GRADES = model.MIRROR_GRADES
FOLD_GRADES = ("a", "b", "b", "b", "b", "b", "b", "b")
REFERENCE = 10e-6
HOLD = 0.886
JOBS = 5

# block samples under mismatch, each with its own fixed seed
SAMPLES = 16
FIRST_SEED = 7001

# 2x mirrors, read on a staircase with long stairs at the lowest currents
MIRROR_LEVELS = (0, 10e-9, 20e-9, 40e-9, 70e-9, 0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6)
MIRROR_COARSE = (0.4e-6, 10.6e-6, 0.2e-6)
MIRROR_LOW_STAIR = 60e-6

# buffer transfer, and node capacitances from the admittance at 10 kHz
INPUT_SWEEPS = ((0, 40e-9, 2e-9), (0, 10.6e-6, 0.5e-6))
CAPACITANCE_CURRENTS = (0, 20e-9, 50e-9, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10.5e-6)
CAPACITANCE_FREQUENCY = 10e3

# fold transfer, read on a staircase; dc sweeps of the fold cells and the bank fall back to gmin
# stepping at every point under the kit's compatibility mode
FOLD_COARSE = (-11e-6, 11e-6, 0.5e-6)
FOLD_FINE = (-1e-6, 1e-6, 0.1e-6)
FOLD_SMALL = (-50e-9, -20e-9, 20e-9, 50e-9)
STAIR = 20e-6
STAIR_SMALL = 40e-6
EDGE = 0.5e-6
READ_BEFORE = 0.05e-6

# trip: a slow ramp through zero each way, so that the decision delays cancel in the mean
TRIP_SPAN = 30e-9
TRIP_RAMP = 0.25e-3

# decision delay: steps of the difference current through zero, each way
DELAY_DIFFERENCES = (1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6)
DELAY_HOLD_CHARGE = 0.15e-12
DELAY_HOLD_MIN = 10e-6

# noise at each comparison node with the cell's input at its fold point
NOISE_SWEEP = f"dec 10 {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}"


BENCH = Bench("model")
fail = BENCH.fail
environment = BENCH.environment


class RunError(Exception):
    pass


def quiet_blocks():
    return """* copies that draw no mismatch, for loads and for the bank beside the blocks under test
.subckt quiet_bias_bank IREF VBN VBNC VBP VBPC VDD VSS MC_MM_SWITCH=0
xbank IREF VBN VBNC VBP VBPC VDD VSS bias_bank
.ends
.subckt quiet_ref_leg OUT VBP VBPC VDD MC_MM_SWITCH=0
xleg OUT VBP VBPC VDD ref_leg
.ends
.subckt quiet_gain_mirror_a IN OUT VBNC VBP VBPC VDD VSS MC_MM_SWITCH=0
xmirror IN OUT VBNC VBP VBPC VDD VSS gain_mirror_a
.ends
.subckt quiet_gain_mirror_b IN OUT VBNC VBP VBPC VDD VSS MC_MM_SWITCH=0
xmirror IN OUT VBNC VBP VBPC VDD VSS gain_mirror_b
.ends
.subckt quiet_gain_mirror_c IN OUT VBNC VSS MC_MM_SWITCH=0
xmirror IN OUT VBNC VSS gain_mirror_c
.ends
.subckt quiet_dummy IN VSS MC_MM_SWITCH=0
xdummy IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
.ends
"""


def deck_head(title, header, netlist):
    return f"""* model: {title}
.include {header}
.include {netlist}
.include {ROOT / "benches" / "fixture.spice"}
{quiet_blocks()}
vsupply vdd 0 {{vdd}}
"""


def mirror(name, grade, node_in, node_out, lines, quiet=False):
    cell = f"{'quiet_' if quiet else ''}gain_mirror_{grade}"
    if grade == "c":
        return f"{name} {node_in} {node_out} {lines}bnc 0 {cell}"
    return f"{name} {node_in} {node_out} {lines}bnc {lines}bp {lines}bpc vdd 0 {cell}"


def mirror_levels():
    start, stop, step = MIRROR_COARSE
    count = int(round((stop - start) / step))
    return list(MIRROR_LEVELS) + [round(start + index * step, 15) for index in range(count + 1)]


def staircase(levels, length):
    points = []
    reads = []
    instant = 0.0
    for index, level in enumerate(levels):
        points.append((instant + EDGE if index else 0.0, level))
        instant += length(level)
        points.append((instant, level))
        reads.append((level, instant - READ_BEFORE))
    return points, reads


# legs and 2x mirrors on a quiet bank, each mirror fed directly and held at the trip level, and a
# quiet leg on a bank that draws its own mismatch
def mirrors_deck(header, netlist):
    points, reads = staircase(mirror_levels(), lambda level: MIRROR_LOW_STAIR if level < MIRROR_COARSE[0] else STAIR)
    rows = [deck_head("legs and 2x mirrors", header, netlist),
            "xreference iref 0 reference_source",
            "xbank iref vbn vbnc vbp vbpc vdd 0 bias_bank",
            "xbankleg nbank vbp vbpc vdd quiet_ref_leg",
            f"vbankleg nbank 0 {HOLD}",
            "xquietreference qref 0 reference_source",
            "xquietbank qref qbn qbnc qbp qbpc vdd 0 quiet_bias_bank",
            "vsense nsense 0 0",
            f"idrive 0 nsense {pwl(points)}"]
    saves = ["i(vsense)", "i(vbankleg)"]
    lets = ["let input_current = i(vsense)", "let bank_leg = i(vbankleg)"]
    names = ["input_current", "bank_leg"]
    for cell in range(1, CELLS + 1):
        rows += [f"xleg{cell} nleg{cell} qbp qbpc vdd ref_leg",
                 f"vleg{cell} nleg{cell} 0 {HOLD}",
                 f"fcopy{cell} 0 in{cell} vsense 1",
                 mirror(f"xmirror{cell}", MIRROR_GRADES[cell - 1], f"in{cell}", f"out{cell}", "q"),
                 f"vout{cell} out{cell} 0 {HOLD}"]
        saves += [f"i(vout{cell})", f"i(vleg{cell})", f"v(in{cell})"]
        lets += [f"let doubled_{cell} = -i(vout{cell})", f"let reference_{cell} = i(vleg{cell})",
                 f"let node_{cell} = v(in{cell})"]
        names += [f"doubled_{cell}", f"reference_{cell}", f"node_{cell}"]
    return "\n".join(rows) + transient_control(saves, lets, names, 0.1e-6, points[-1][0], 1e-6, "mirrors.dat"), reads


# transient run of a block deck, its named vectors written to one record
def transient_control(saves, lets, names, step, stop, max_step, record):
    return f"""
.save {' '.join(saves)}
.control
set wr_singlescale
set wr_vecnames
option noinit
tran {step:.9g} {stop:.9g} 0 {max_step:.9g}
{chr(10).join(lets)}
wrdata {record} {' '.join(names)}
.endc
.end
"""


# the input buffer behind the photodiode, read by dc sweeps, and the node capacitances of the
# buffer input and of each mirror grade at its input currents
def input_deck(header, netlist):
    rows = [deck_head("input buffer and node capacitances", header, netlist),
            "xreference iref 0 reference_source",
            "xbank iref vbn vbnc vbp vbpc vdd 0 bias_bank",
            "cpd vdd iin 1p",
            "vsense vdd nsense 0",
            "isweep nsense iin dc 0 ac 1",
            "xbuffer iin in0 vbn vdd 0 rgc_buffer",
            "vbuffer in0 in1 0",
            mirror("xmirror1", "a", "in1", "out1", "v"),
            f"vout1 out1 0 {HOLD}"]
    for grade in "abc":
        rows += [f"fcopy{grade} 0 node{grade} vsense 1",
                 mirror(f"xgrade{grade}", grade, f"node{grade}", f"nout{grade}", "v"),
                 f"vgrade{grade} nout{grade} 0 {HOLD}"]
    sweeps = []
    for index, (start, stop, step) in enumerate(INPUT_SWEEPS):
        sweeps.append(f"""dc isweep {start:g} {stop:g} {step:g}
let input_current = i(vsense)
let buffered = i(vbuffer)
let node_iin = v(iin)
wrdata input_{index}.dat input_current buffered node_iin
destroy all""")
    nodes = ["iin", "nodea", "nodeb", "nodec"]
    loads = "\n".join(f"  let c_{node} = imag(1 / v({node})) / (2 * pi * {CAPACITANCE_FREQUENCY:g})"
                      for node in nodes)
    values = " ".join(f"$&c_{node}" for node in nodes)
    levels = " ".join(f"{level:g}" for level in CAPACITANCE_CURRENTS)
    return "\n".join(rows) + f"""
.control
set wr_singlescale
set wr_vecnames
option noinit
{chr(10).join(sweeps)}
foreach level {levels}
  alter isweep dc = $level
  ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}
{loads}
  echo "capacitance $level {values}"
  destroy all
end
.endc
.end
"""


# each fold cell with its own next mirror as load, a pocket junction, wire estimates and its bit load
def fold_cells(drive):
    rows = ["xreference iref 0 reference_source",
            "xbank iref vbn vbnc vbp vbpc vdd 0 quiet_bias_bank",
            "vsense ndrive 0 0",
            f"idrive 0 ndrive {drive}"]
    for cell in range(1, CELLS + 1):
        rows += [f"fcopy{cell} 0 vc{cell} vsense 1",
                 f"xcell{cell} vc{cell} out{cell} vo{cell} vbp vbn vbnc vdd 0 fold_cell_{FOLD_GRADES[cell - 1]}",
                 f"vpass{cell} out{cell} in{cell} 0"]
        if cell < CELLS:
            rows += [mirror(f"xnext{cell}", MIRROR_GRADES[cell], f"in{cell}", f"next{cell}", "v", quiet=True),
                     f"vnext{cell} next{cell} 0 {HOLD}"]
        else:
            rows.append(f"xnext{cell} in{cell} 0 quiet_dummy")
        rows += [f"xdw{cell} 0 vc{cell} sky130_fd_pr__model__parasitic__diode_ps2dn area=190 perim=55",
                 f"cwvc{cell} vc{cell} 0 3f",
                 f"cwout{cell} in{cell} 0 10f",
                 f"xbit{cell} vo{cell} d{cell} vdd 0 restorer",
                 f"xload{cell} d{cell} 0 0 vdd vdd q{cell} sky130_fd_sc_hd__buf_1",
                 f"cload{cell} d{cell} 0 20f"]
    return rows


def pwl(points):
    return "pwl(" + " ".join(f"{instant:.9g} {value:.9g}" for instant, value in points) + ")"


def fold_levels():
    levels = set()
    for start, stop, step in (FOLD_COARSE, FOLD_FINE):
        count = int(round((stop - start) / step))
        levels.update(round(start + index * step, 15) for index in range(count + 1))
    levels.update(FOLD_SMALL)
    return sorted(levels)


# stairs of the difference current, then a ramp up and down through zero for the trip
def fold_drive():
    fine = -FOLD_FINE[0] + 1e-12
    points, reads = staircase(fold_levels(), lambda level: STAIR_SMALL if abs(level) <= fine else STAIR)
    start = points[-1][0] + STAIR
    points += [(start, -TRIP_SPAN), (start + TRIP_RAMP, TRIP_SPAN), (start + 2 * TRIP_RAMP, -TRIP_SPAN)]
    return points, reads, start


def fold_deck(header, netlist):
    points, reads, ramp = fold_drive()
    stop = points[-1][0]
    saves = ["i(vsense)"] + [f"i(vpass{cell})" for cell in range(1, CELLS + 1)]
    saves += [f"v(d{cell})" for cell in range(1, CELLS + 1)] + [f"v(vc{cell})" for cell in range(1, CELLS + 1)]
    lets = ["let difference = i(vsense)"]
    names = ["difference"]
    for cell in range(1, CELLS + 1):
        lets += [f"let passed_{cell} = i(vpass{cell})", f"let bit_{cell} = v(d{cell})",
                 f"let comparison_{cell} = v(vc{cell})"]
        names += [f"passed_{cell}", f"bit_{cell}", f"comparison_{cell}"]
    rows = [deck_head("fold transfer and trip", header, netlist)] + fold_cells(pwl(points))
    return "\n".join(rows) + transient_control(saves, lets, names, 0.1e-6, stop, 1e-6, "fold.dat"), reads, ramp


def delay_hold(difference):
    return max(DELAY_HOLD_MIN, DELAY_HOLD_CHARGE / difference)


# each difference as a step from its negative to its positive value and back
def delay_drive():
    points = [(0.0, -DELAY_DIFFERENCES[0])]
    steps = []
    instant = 0.0
    for index, difference in enumerate(DELAY_DIFFERENCES):
        hold = delay_hold(difference)
        if index:
            points.append((instant + EDGE, -difference))
        instant += hold
        points += [(instant, -difference), (instant + 1e-9, difference)]
        steps.append((difference, "fall", instant))
        instant += hold
        points += [(instant, difference), (instant + 1e-9, -difference)]
        steps.append((difference, "rise", instant))
    instant += DELAY_HOLD_MIN
    points.append((instant, -DELAY_DIFFERENCES[-1]))
    return points, steps


def delay_deck(header, netlist):
    points, steps = delay_drive()
    stop = points[-1][0]
    saves = ["i(vsense)"] + [f"v(d{cell})" for cell in range(1, CELLS + 1)]
    names = ["difference"] + [f"bit_{cell}" for cell in range(1, CELLS + 1)]
    lets = ["let difference = i(vsense)"] + [f"let bit_{cell} = v(d{cell})" for cell in range(1, CELLS + 1)]
    rows = [deck_head("decision delay", header, netlist)] + fold_cells(pwl(points))
    return "\n".join(rows) + transient_control(saves, lets, names, 0.02e-6, stop, 0.1e-6, "delay.dat"), steps


# current noise into each comparison node held at the trip level, the cell's input at its fold point;
# the default solver, since KLU breaks .noise
def noise_deck(header, netlist):
    rows = [deck_head("comparison-node noise", header, netlist),
            "xreference iref 0 reference_source",
            "xbank iref vbn vbnc vbp vbpc vdd 0 bias_bank",
            "cpd vdd iin 1p",
            f"iin1 vdd iin dc {REFERENCE / 2:g} ac 1",
            "xbuffer iin in1 vbn vdd 0 rgc_buffer"]
    control = []
    for cell in range(1, CELLS + 1):
        rows += [f"xleg{cell} vc{cell} vbp vbpc vdd ref_leg",
                 mirror(f"xmirror{cell}", MIRROR_GRADES[cell - 1], f"in{cell}", f"vc{cell}", "v"),
                 f"vhold{cell} vc{cell} 0 {HOLD}",
                 f"hsense{cell} sense{cell} 0 vhold{cell} 1"]
        if cell > 1:
            rows.append(f"iin{cell} 0 in{cell} dc {REFERENCE / 2:g} ac 1")
        control.append(f"""noise v(sense{cell}) iin{cell} {NOISE_SWEEP}
setplot noise2
echo "noise {cell} $&onoise_total"
destroy all""")
    return "\n".join(rows) + f"""
.control
option noinit
{chr(10).join(control)}
.endc
.end
"""


def run(work, name, text):
    (work / f"{name}.sp").write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise RunError(f"{name}: {errors[0].strip()}")
    return result.stdout, time.monotonic() - started


# record files

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def at_instants(columns, name, instants):
    time, values = measure.select(columns, ("time", name))
    return np.interp(instants, time, values)


def crossing(time, level, start, end, rising):
    inside = np.flatnonzero((time[:-1] >= start) & (time[1:] <= end))
    for point in inside:
        before, after = level[point], level[point + 1]
        if (before < 0 <= after) if rising else (before >= 0 > after):
            return time[point] + (time[point + 1] - time[point]) * before / (before - after)
    raise RunError(f"no {'rising' if rising else 'falling'} bit between {start * 1e6:.1f} and {end * 1e6:.1f} us")


def mirror_records(folder, reads):
    columns = measure.read_wrdata(folder / "mirrors.dat")
    levels = np.array([level for level, _ in reads])
    instants = np.array([instant for _, instant in reads])
    table = {"input_current": levels}
    for cell in range(1, CELLS + 1):
        table[f"doubled_{cell}"] = at_instants(columns, f"doubled_{cell}", instants)
    for cell in range(1, CELLS + 1):
        table[f"node_{cell}"] = at_instants(columns, f"node_{cell}", instants)
    references = [at_instants(columns, f"reference_{cell}", instants[-1]) for cell in range(1, CELLS + 1)]
    return table, references, float(at_instants(columns, "bank_leg", instants[-1]))


# the bit falls on the ramp up and rises on the ramp down; the mean of the two differences
# cancels the decision delay
def fold_records(folder, reads, ramp, supply):
    columns = measure.read_wrdata(folder / "fold.dat")
    levels = np.array([level for level, _ in reads])
    instants = np.array([instant for _, instant in reads])
    table = {"difference": levels}
    for cell in range(1, CELLS + 1):
        table[f"passed_{cell}"] = at_instants(columns, f"passed_{cell}", instants)
    for cell in range(1, CELLS + 1):
        table[f"comparison_{cell}"] = at_instants(columns, f"comparison_{cell}", instants)
    offsets = []
    time, difference = measure.select(columns, ("time", "difference"), folder / "fold.dat")
    for cell in range(1, CELLS + 1):
        level = measure.select(columns, (f"bit_{cell}",), folder / "fold.dat")[0] - supply / 2
        falling = crossing(time, level, ramp, ramp + TRIP_RAMP, False)
        rising = crossing(time, level, ramp + TRIP_RAMP, ramp + 2 * TRIP_RAMP, True)
        offsets.append(float(np.mean(np.interp([falling, rising], time, difference))))
    return table, offsets


def delay_records(folder, steps, supply):
    columns = measure.read_wrdata(folder / "delay.dat")
    time = measure.select(columns, ("time",), folder / "delay.dat")[0]
    differences = sorted({difference for difference, _, _ in steps})
    table = {"difference": differences}
    for kind in ("rise", "fall"):
        for cell in range(1, CELLS + 1):
            level = measure.select(columns, (f"bit_{cell}",), folder / "delay.dat")[0] - supply / 2
            values = []
            for difference in differences:
                instant = next(at for value, name, at in steps if value == difference and name == kind)
                values.append(crossing(time, level, instant, instant + delay_hold(difference), kind == "rise")
                              - instant)
            table[f"{kind}_{cell}"] = values
    return table


def tagged(output, tag, width):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise RunError(f"garbled '{tag}' line: {line.strip()}") from None
            if len(values) != width or not all(math.isfinite(value) for value in values):
                raise RunError(f"garbled '{tag}' line: {line.strip()}")
            rows.append(values)
    return rows


def input_records(folder, output):
    sweeps = [measure.read_wrdata(folder / f"input_{index}.dat") for index in range(len(INPUT_SWEEPS))]
    current = np.concatenate([sweep["input_current"] for sweep in sweeps])
    order = np.argsort(current, kind="stable")
    current, keep = np.unique(current[order], return_index=True)
    buffered = np.concatenate([sweep["buffered"] for sweep in sweeps])[order][keep]
    node = np.concatenate([sweep["node_iin"] for sweep in sweeps])[order][keep]
    rows = tagged(output, "capacitance", 5)
    if len(rows) != len(CAPACITANCE_CURRENTS):
        raise RunError(f"{len(rows)} capacitance lines for {len(CAPACITANCE_CURRENTS)} currents")
    rows = np.array(rows)
    return ({"input_current": current, "buffered": buffered, "node_iin": node},
            {"input_current": rows[:, 0], "iin": rows[:, 1], "grade_a": rows[:, 2], "grade_b": rows[:, 3],
             "grade_c": rows[:, 4]})


def noise_records(output):
    rows = tagged(output, "noise", 2)
    if sorted(int(row[0]) for row in rows) != list(range(1, CELLS + 1)):
        raise RunError("noise lines missing from the log")
    rows.sort()
    low, high = model.NOISE_BAND
    return {"cell": [row[0] for row in rows], "noise": [row[1] for row in rows],
            "low_hz": [low] * CELLS, "high_hz": [high] * CELLS}


# runs

def mismatch_header(header, seed):
    text = header.read_text()
    text, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+[ \t]*$", f".option seed={seed}", text)
    if switches != 1:
        raise RunError(f"{header}: no single MC_MM_SWITCH line to turn on")
    if seeds == 0:
        text += f".option seed={seed}\n"
    return text


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def nominal_runs(folder, header, netlist, supply):
    mirrors_text, mirror_reads = mirrors_deck(header, netlist)
    fold_text, fold_reads, ramp = fold_deck(header, netlist)
    delay_text, steps = delay_deck(header, netlist)

    def mirrors():
        run(folder, "mirrors", mirrors_text)
        return mirror_records(folder, mirror_reads)

    def fold():
        run(folder, "fold", fold_text)
        return fold_records(folder, fold_reads, ramp, supply)

    def source():
        output, _ = run(folder, "input", input_deck(header, netlist))
        return input_records(folder, output)

    def delay():
        run(folder, "delay", delay_text)
        return delay_records(folder, steps, supply)

    def noise():
        output, _ = run(folder, "noise", noise_deck(header, netlist))
        return noise_records(output)

    def inversion():
        output, _ = run(folder, "inversion", inversion_deck(header, netlist))
        return group_records(netlist.read_text(), output)

    return {"mirrors": mirrors, "fold": fold, "input": source, "delay": delay, "noise": noise,
            "inversion": inversion}


def sample_runs(folder, header, netlist, supply):
    mirrors_text, mirror_reads = mirrors_deck(header, netlist)
    fold_text, fold_reads, ramp = fold_deck(header, netlist)

    def mirrors():
        run(folder, "mirrors", mirrors_text)
        return mirror_records(folder, mirror_reads)

    def fold():
        run(folder, "fold", fold_text)
        return fold_records(folder, fold_reads, ramp, supply)

    return {"mirrors": mirrors, "fold": fold}


# the dc bench's staircase around this run's header and netlist, in segments side by side
SEGMENTS = 3


def staircase_run(folder, header, netlist, stair, first, count):
    def sweep():
        run(folder, "staircase", chain_staircase.deck(header, netlist, "{vdd}", stair, "dc.dat", first, count))
        current, indices = post.sweep(folder / "dc.dat")
        if len(current) != count:
            raise DataError(f"{folder / 'dc.dat'}: {len(current)} stairs for the segment's {count}")
        return current, indices
    return sweep


def write_block_records(records, tag, mirrors, fold):
    mirror_table, references, bank = mirrors
    fold_table, offsets = fold
    write_table(records / f"mirrors_{tag}.dat", mirror_table)
    write_table(records / f"fold_{tag}.dat", fold_table)
    write_table(records / f"cells_{tag}.dat", {"cell": range(1, CELLS + 1), "reference": references,
                                               "offset": offsets, "bank_leg": [bank] * CELLS})


def simulate(work, header, netlist, supply, stair, samples=SAMPLES):
    records = prepare(work / "blocks")
    jobs = {}
    for index, (first, count) in enumerate(chain_staircase.segments(SEGMENTS)):
        folder = prepare(work / f"staircase_{index + 1}")
        jobs[("staircase", index)] = staircase_run(folder, header, netlist, stair, first, count)
    for name, job in nominal_runs(prepare(work / "nominal"), header, netlist, supply).items():
        jobs[(model.NOMINAL, name)] = job
    for index in range(samples):
        tag = f"sample_{index + 1:02d}"
        folder = prepare(work / tag)
        sample_header = folder / "header.spice"
        sample_header.write_text(mismatch_header(header, FIRST_SEED + index))
        for name, job in sample_runs(folder, sample_header.resolve(), netlist, supply).items():
            jobs[(tag, name)] = job

    started = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (RunError, DataError) as error:
                for other in futures.values():
                    other.cancel()
                raise RunError(f"{key[0]} {key[1]}: {error}") from error
    wall = time.monotonic() - started

    tags = [model.NOMINAL] + [f"sample_{index + 1:02d}" for index in range(samples)]
    for tag in tags:
        write_block_records(records, tag, results[(tag, "mirrors")], results[(tag, "fold")])
    source, capacitance = results[(model.NOMINAL, "input")]
    write_table(records / "input.dat", source)
    write_table(records / "capacitance.dat", capacitance)
    write_table(records / "delay.dat", results[(model.NOMINAL, "delay")])
    write_table(records / "noise.dat", results[(model.NOMINAL, "noise")])
    write_table(records / "groups.dat", results[(model.NOMINAL, "inversion")])
    parts = [results[("staircase", index)] for index in range(SEGMENTS)]
    sweep = (np.concatenate([current for current, _ in parts]), np.concatenate([indices for _, indices in parts]))
    return records, sweep, wall


# each matched group is a stack of two devices on one gate: (source side, drain side)
STACKS = {
    "mirror_a": ("xmirrora.xm1b", "xmirrora.xm1t", "nfet"),
    "mirror_b": ("xmirrorb.xm1b", "xmirrorb.xm1t", "nfet"),
    "fold_a": ("xcella.xmd1t", "xcella.xmd1b", "pfet"),
    "fold_b": ("xcellb.xmd1t", "xcellb.xmd1b", "pfet"),
    "leg": ("xleg.xmp1", "xleg.xmp2", "pfet"),
    "bank": ("xbank.xmpd1", "xbank.xmpd2", "pfet"),
}
SMALL_SIGNAL = ("gm", "gds", "gmbs", "id")


# gm/Id of a stack to its common gate: the source-side device in triode degenerates the drain-side one
def stack_inversion(lower, upper):
    gm1, gds1, _, current = lower
    gm2, _, gmb2, _ = upper
    gm = (gm2 * gds1 + gm1 * (gm2 + gmb2)) / (gds1 + gm2 + gmb2)
    return abs(gm / current)


def inversion_deck(header, netlist):
    rows = [deck_head("inversion of the matched groups", header, netlist),
            "xreference iref 0 reference_source",
            "xbank iref vbn vbnc vbp vbpc vdd 0 bias_bank",
            "xleg nleg vbp vbpc vdd ref_leg",
            f"vleg nleg 0 {HOLD}",
            f"ia 0 ina dc {REFERENCE:g}",
            mirror("xmirrora", "a", "ina", "outa", "v"),
            f"vouta outa 0 {HOLD}",
            f"ib 0 inb dc {REFERENCE:g}",
            mirror("xmirrorb", "b", "inb", "outb", "v"),
            f"voutb outb 0 {HOLD}"]
    for grade in "ab":
        rows += [f"id{grade} vc{grade} 0 dc {REFERENCE:g}",
                 f"xcell{grade} vc{grade} out{grade} vo{grade} vbp vbn vbnc vdd 0 fold_cell_{grade}",
                 mirror(f"xnext{grade}", grade, f"out{grade}", f"next{grade}", "v"),
                 f"vnext{grade} next{grade} 0 {HOLD}"]
    prints = []
    for index, (name, (lower, upper, kind)) in enumerate(STACKS.items()):
        for side, device in enumerate((lower, upper)):
            values = []
            for quantity in SMALL_SIGNAL:
                prints.append(f"let value_{quantity} = @m.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]")
                values.append(f"$&value_{quantity}")
            prints.append(f"echo \"inversion {index} {side} {' '.join(values)}\"")
    prints = "\n".join(prints)
    return "\n".join(rows) + f"""
.control
option noinit
op
{prints}
.endc
.end
"""


# matched devices of each group, by instance name in its block
MATCHED = {
    "gain_mirror_a": r"XM[123][TB]|XMB[123][TB]",
    "gain_mirror_b": r"XM[123][TB]|XMB[123][TB]",
    "gain_mirror_c": r"XM[123]",
    "fold_cell_a": r"XM[DO][12][TB]|XMK[DO]",
    "fold_cell_b": r"XM[DO][12][TB]|XMK[DO]",
    "ref_leg": r"XMP[12]",
    "bias_bank": r"XMR[1-4]|XMT[1-4]|XMS[1-8]|XMPD[12]",
}


def subcircuit(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist)
    if not match:
        raise RunError(f"no subcircuit {name} in the netlist")
    return re.sub(r"\n\+", " ", match.group(0))


def matched_area(netlist, block):
    area = 0.0
    count = 0
    for line in subcircuit(netlist, block).splitlines():
        words = line.split()
        if not words or not re.fullmatch(MATCHED[block], words[0], re.I):
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line, re.I))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if set(sizes) != {"w", "l"}:
            raise RunError(f"{block}: no W and L on {words[0]}")
        area += sizes["w"] * sizes["l"]
        count += 1
    if count == 0:
        raise RunError(f"{block}: no matched device found")
    return area


def group_records(netlist, output):
    rows = tagged(output, "inversion", 2 + len(SMALL_SIGNAL))
    found = {(int(row[0]), int(row[1])): row[2:] for row in rows}
    if sorted(found) != [(index, side) for index in range(len(STACKS)) for side in (0, 1)]:
        raise RunError("inversion lines missing from the log")
    ratio = {name: stack_inversion(found[(index, 0)], found[(index, 1)]) for index, name in enumerate(STACKS)}
    table = {"cell": [], "kind": [], "area_um2": [], "gm_id": []}

    def add(cell, kind, block, inversion):
        table["cell"].append(cell)
        table["kind"].append(model.KIND_CODES[kind])
        table["area_um2"].append(matched_area(netlist, block))
        table["gm_id"].append(inversion)

    add(0, "bank", "bias_bank", ratio["bank"])
    for cell in range(1, CELLS + 1):
        grade = model.MIRROR_GRADES[cell - 1]
        fold = "a" if cell == 1 else "b"
        add(cell, "leg", "ref_leg", ratio["leg"])
        add(cell, "mirror", f"gain_mirror_{grade}", ratio[f"mirror_{grade}"] if grade != "c" else ratio["mirror_b"])
        add(cell, "fold", f"fold_cell_{fold}", ratio[f"fold_{fold}"])
    return table


def write_edges(path, chain_edges, measured, spread):
    mean = spread.mean(axis=0)
    sigma = spread.std(axis=0)
    lines = ["edge model_lsb transistor_lsb mc_mean_lsb mc_sigma_lsb"]
    for edge in range(1, measure.CODES):
        values = (chain_edges[edge], measured[edge], mean[edge - 1], sigma[edge - 1])
        lines.append(f"{edge} " + " ".join(f"{value / measure.LSB:.4f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_settle(path, codes, settle):
    lines = ["code settle_us"] + [f"{code} {value * 1e6:.3f}" if np.isfinite(value) else f"{code} nan"
                                  for code, value in zip(codes, settle)]
    path.write_text("\n".join(lines) + "\n")


def evaluate(work, records_folder, current, indices):
    records = model.Records(records_folder)
    chain = records.chain()
    figures = []

    # static figures against the transistor staircase
    edges = chain.edges()
    measured = measure.transition_currents(current, indices)
    error, code, compared = model.agreement(edges, measured)
    figures += [("transition_error_lsb", error), ("transition_error_code", code), ("edges_compared", compared)]
    static = model.static_figures(chain)
    figures += [(name, static[name]) for name in ("dnl_abs_lsb", "dnl_code", "inl_abs_lsb", "inl_code",
                                                  "missing_codes", "order_errors")]
    figures.append(("staircase_missing_codes", len(measure.missing_codes(indices))))

    # asynchronous reads
    slew = model.slew_limit(chain)
    paper, through = model.paper_slew_limit(chain, slew)
    time_axis, sine_current = model.sine()
    sine_error, sine_at = model.capture_error(chain, time_axis, sine_current)
    figures += [("sine_error_lsb", sine_error), ("sine_error_at_ms", sine_at * 1e3),
                ("slew_limit_lsb_per_us", slew / measure.LSB * 1e-6),
                ("slew_paper_lsb_per_us", paper / measure.LSB * 1e-6), ("chain_delay_us", through * 1e6)]

    # steps from zero; a step that ends on a wrong word never settles
    codes = np.arange(1, measure.CODES)
    settle, words = chain.step_response(codes)
    settle = np.where(words == measure.ideal_word(codes), settle, np.nan)
    write_settle(work / "model_settle.txt", codes, settle)
    figures.append(("settle_wrong_codes", int(np.count_nonzero(np.isnan(settle)))))
    upper = np.where((codes >= 32) & np.isfinite(settle), settle, -1.0)
    if np.max(upper) >= 0:
        slowest = int(np.argmax(upper))
        figures += [("settle_max_us", settle[slowest] * 1e6), ("settle_max_code", int(codes[slowest]))]
    figures += [(f"settle_{code}_us", settle[code - 1] * 1e6) for code in (1, 8, 32, 127, 128, 129)
                if np.isfinite(settle[code - 1])]

    noise, referred = model.noise_lsb(chain)
    figures.append(("noise_lsb", noise))
    figures += [(f"noise_cell{cell}_na", chain.cells[cell - 1].noise * 1e9) for cell in (1, 2, 8)]

    figures += list(model.term_figures(records).items())
    model.write_terms(work / "model_terms.txt", records)

    # Monte Carlo, which needs a nominal chain with every code in order
    try:
        monte_carlo = model.MonteCarlo(records)
    except DataError as error:
        print(f"model: no Monte Carlo, {error}", file=sys.stderr)
        write_edges(work / "model_edges.txt", edges, measured, np.full((2, measure.CODES - 1), np.nan))
        return figures
    spread = monte_carlo.edges()
    figures.append(("block_samples", len(monte_carlo.tags)))
    figures += list(model.spread_figures(spread).items())
    shift, error = monte_carlo.sample_mean(254)
    figures += [("sample_mean_shift_254_lsb", shift), ("sample_mean_error_254_lsb", error)]
    variances = monte_carlo.variances(254)
    for group, variance in zip(monte_carlo.groups, variances):
        if variance / variances.sum() >= 0.01:
            figures.append((f"share_254_{model.group_name(group)}_pct", 100 * variance / variances.sum()))
    write_edges(work / "model_edges.txt", edges, measured, spread)
    return figures


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        supply = float(environment("SIGNOFF_VDD"))
    except ValueError:
        fail("SIGNOFF_VDD is not a number")

    try:
        stair = chain_staircase.STAIR
        records, (current, indices), wall = simulate(work, header, netlist, supply, stair)
        figures = evaluate(work, records, current, indices)
    except (RunError, DataError) as error:
        fail(str(error))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    core = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    for name, value in figures:
        print(f"{name} = {number(value)}")
    print(f"simulation_wall_minutes = {wall / 60:.2f}")
    print(f"core_minutes = {core / 60:.2f}")
    print("noise_lsb is an estimate from .noise, since the devices are silent in transient")


if __name__ == "__main__":
    main()
