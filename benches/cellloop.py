import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inufold import loopgain  # noqa: E402
from inufold.bench import SPICEINIT, Bench  # noqa: E402

CELLS = ("fold_cell_a", "fold_cell_b")
REFERENCE = 10e-6
LOWEST = 20e-9
HIGHEST = 10e-6
PER_DECADE = 6
TRIP_COARSE = (4.7e-6, 5.3e-6, 20e-9)
TRIP_FINE = (20e-9, 0.5e-9)
AC_SWEEP = "dec 20 1 10g"
RIPPLE_STEP = 0.1

# pocket junction and wire estimates of an undrawn cell
CELL_LOADS = """xdw 0 vc sky130_fd_pr__model__parasitic__diode_ps2dn area=190 perim=55
cwvc vc 0 3f
cwout out 0 10f"""

# a conducting steering device must carry at least this share of the difference current
CONDUCTING_SHARE = 0.5

STEERING_PMOS = "@m.xcell.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]"
STEERING_NMOS = "@m.xcell.xmsn.msky130_fd_pr__nfet_01v8_lvt[id]"

# each loop is broken at the gates that it drives; the probe runs from the gates to the driving net
LOOPS = {
    "comparator": {"instances": (("xmsp", 1), ("xmsn", 1)), "driving": "vs", "ports": ("VS",)},
    "follower": {"instances": (("xmf", 1),), "driving": "omin", "ports": ("OMIN",)},
}


class BenchError(Exception):
    pass


BENCH = Bench("cellloop")
fail = BENCH.fail
environment = BENCH.environment


def differences():
    count = 0
    values = []
    while True:
        value = LOWEST * 10 ** (count / PER_DECADE)
        if value >= HIGHEST * (1 - 1e-9):
            break
        values.append(value)
        count += 1
    values.append(HIGHEST)
    return values


# up: the input sits below the trip and the steering pmos conducts; down: the nmos conducts.
# the input cannot go negative, so the largest up point stops at zero input
def points(trip):
    if not trip > 0:
        raise BenchError(f"trip current {trip!r} is not positive")
    rows = []
    for difference in differences():
        if difference <= 2 * trip:
            rows.append(("up", difference, trip - difference / 2))
        elif not any(row[0] == "up" and row[2] == 0 for row in rows):
            rows.append(("up", 2 * trip, 0.0))
    for difference in differences():
        rows.append(("down", difference, trip + difference / 2))
    return rows


def check_conduction(direction, difference, pmos, nmos):
    pmos, nmos = abs(pmos), abs(nmos)
    conducting, other = (pmos, nmos) if direction == "up" else (nmos, pmos)
    name = "pmos" if direction == "up" else "nmos"
    if conducting < CONDUCTING_SHARE * difference or other >= conducting:
        raise BenchError(f"{direction} {difference * 1e9:.1f} nA: steering {name} carries "
                         f"{conducting * 1e9:.2f} nA against {other * 1e9:.2f} nA in the other device")


# entries are (cell, loop, direction, difference, margin)
def worst(entries):
    entries = list(entries)
    if not entries:
        raise BenchError("no loop margins")
    try:
        label, _ = loopgain.lowest((entry[:-1], entry[-1]) for entry in entries)
    except loopgain.LoopError as error:
        raise BenchError(str(error)) from error
    return next(entry for entry in entries if entry[:-1] == label)


def fixture(supply):
    return f"""vdd vdd 0 {supply}
iref 0 iref {REFERENCE:g}
rsource iref 0 100meg
csource iref 0 1p
xbias iref vbn vbnc vbp vbpc vdd 0 bias_bank
ipd vdd in dc 0
cpd in 0 1p
xmirror in vc vbnc vbp vbpc vdd 0 gain_mirror_a
xleg vc vbp vbpc vdd ref_leg
xbit vo bit vdd 0 restorer
cbit bit 0 20f
xnext out next vbnc vbp vbpc vdd 0 gain_mirror_a
vnext next 0 0.95
"""


def loop_control(rows):
    runs = []
    for index, (_, _, current) in enumerate(rows):
        runs.append(f"""alter ipd dc={current:.9g}
op
let pmos_id = {STEERING_PMOS}
let nmos_id = {STEERING_NMOS}
let vc_v = v(vc)
echo "operating {index} $&vc_v $&pmos_id $&nmos_id"
alter vprobe acmag=1
alter iprobe acmag=0
ac {AC_SWEEP}
wrdata voltage_{index}.txt real(v(brk)) imag(v(brk)) real(i(vprobe)) imag(i(vprobe))
alter vprobe acmag=0
alter iprobe acmag=1
ac {AC_SWEEP}
wrdata current_{index}.txt real(v(brk)) imag(v(brk)) real(i(vprobe)) imag(i(vprobe))
destroy all""")
    return "\n".join(runs)


def loop_deck(header, netlist, cell, loop, rows):
    ports = " ".join(["brk"] * len(LOOPS[loop]["instances"]) + [LOOPS[loop]["driving"]] * len(LOOPS[loop]["ports"]))
    return f"""* folding cell {loop} loop gain, tian injection at the gates it drives
.include {header}
.include {netlist}
{fixture("{vdd}")}
xcell vc out vo vbp vbn vbnc vdd 0 {ports} {cell}
{CELL_LOADS}
vprobe brk {LOOPS[loop]["driving"]} dc 0 ac 0
iprobe 0 brk dc 0 ac 0
.control
set wr_singlescale
option noinit
{loop_control(rows)}
.endc
.end
"""


# a coarse sweep finds the trip and a fine one about it measures it, because every point near the
# trip is slow to converge
def trip_deck(header, netlist, cell):
    start, stop, step = TRIP_COARSE
    span, fine = TRIP_FINE
    return f"""* folding cell trip point and supply coupling
.include {header}
.include {netlist}
{fixture("{vdd}")}
xcell vc out vo vbp vbn vbnc vdd 0 {cell}
{CELL_LOADS}
.control
set wr_singlescale
option noinit
let levels = vector(2)
let levels[0] = @vdd[dc]
let levels[1] = @vdd[dc] + {RIPPLE_STEP}
let k = 0
while k < 2
  alter vdd dc = levels[k]
  let half = levels[k] / 2
  dc ipd {start:g} {stop:g} {step:g}
  meas dc coarse when v(bit)=$&half
  let low = coarse - {span:g}
  let high = coarse + {span:g}
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc ipd $low $high {fine:g}
  meas dc trip_current when v(bit)=$&half
  meas dc trip_vc find v(vc) when v(bit)=$&half
  echo "trip $&k $&trip_current $&trip_vc"
  destroy all
  let k = k + 1
end
.endc
.end
"""


def coupling_deck(header, netlist, cell, trip):
    return f"""* supply to comparison node capacitance
.include {header}
.include {netlist}
{fixture("dc {vdd} ac 1")}
xcell vc out vo vbp vbn vbnc vdd 0 {cell}
{CELL_LOADS}
.control
alter ipd dc={trip + 50e-9:.9g}
op
let vc_op = v(vc)
echo "hold $&vc_op"
.endc
.end
"""


# without a cell the deck measures the reference leg, mirror and bank alone, so that the cell's own
# share can be told apart from theirs
def hold_deck(header, netlist, cell, vc_level, trip):
    instance = f"xcell vc out vo vbp vbn vbnc vdd 0 {cell}\n{CELL_LOADS}" if cell else "rout out 0 1meg"
    return f"""* supply to comparison node capacitance, node held
.include {header}
.include {netlist}
{fixture("dc {vdd} ac 1")}
{instance}
vhold vc 0 dc {vc_level:.6g}
.control
alter ipd dc={trip + 50e-9:.9g}
ac lin 1 1meg 1meg
let coupling = imag(i(vhold)) / (2 * pi * 1e6)
echo "coupling $&coupling"
.endc
.end
"""


def run(work, name, text):
    (work / f"{name}.sp").write_text(text)
    return BENCH.ngspice(work, name)


def tagged(output, tag, width):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            if len(words) != width + 1:
                fail(f"garbled '{tag}' line: {line.strip()}")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                fail(f"garbled '{tag}' line: {line.strip()}")
            if not all(np.isfinite(values)):
                fail(f"garbled '{tag}' line: {line.strip()}")
            rows[len(rows)] = values
    return rows


def broken_netlist(netlist, cell, loop):
    broken = netlist
    for instance, terminal in LOOPS[loop]["instances"]:
        broken, _ = loopgain.move_terminal(broken, cell, instance, terminal, f"{loop}_break_{instance}")
    nets = [f"{loop}_break_{instance}" for instance, _ in LOOPS[loop]["instances"]]
    return loopgain.add_ports(broken, cell, nets + list(LOOPS[loop]["ports"]))


def measure_loop(work, header, netlist, cell, loop, rows):
    for stale in list(work.glob("voltage_*.txt")) + list(work.glob("current_*.txt")):
        stale.unlink()
    path = work / f"{cell}_{loop}.spice"
    path.write_text(broken_netlist(netlist, cell, loop))
    output = run(work, f"{cell}_{loop}", loop_deck(header, path.resolve(), cell, loop, rows))
    operating = tagged(output, "operating", 4)
    if len(operating) != len(rows):
        fail(f"{cell} {loop}: {len(operating)} operating points in the log for {len(rows)} points")

    entries = []
    for index, (direction, difference, _) in enumerate(rows):
        _, _, pmos, nmos = operating[index]
        try:
            check_conduction(direction, difference, pmos, nmos)
        except BenchError as error:
            fail(f"{cell} {loop}: {error}")
        try:
            frequency, gain = loopgain.injection_gain(work / f"voltage_{index}.txt", work / f"current_{index}.txt")
            phase_margin, _, _, _ = loopgain.margins(frequency, gain)
        except loopgain.LoopError as error:
            fail(f"{cell} {loop} {direction} {difference * 1e9:.1f} nA: {error}")
        entries.append((cell, loop, direction, difference, phase_margin))
    return entries


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist_path = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        fail(f"{netlist_path}: {error.strerror}")
    netlist_file = Path(netlist_path).resolve()

    # the two grades side by side, each in its own folder
    for cell in CELLS:
        (work / cell).mkdir(exist_ok=True)
        (work / cell / ".spiceinit").write_text(SPICEINIT)
    with ThreadPoolExecutor(max_workers=len(CELLS)) as pool:
        jobs = [pool.submit(measure_cell, work / cell, header, netlist, netlist_file, cell) for cell in CELLS]
        results = [job.result() for job in jobs]
    entries = [entry for cell_entries, _ in results for entry in cell_entries]
    figures = [line for _, cell_figures in results for line in cell_figures]

    try:
        cell, loop, direction, difference, margin = worst(entries)
        groups = {}
        for entry in entries:
            groups.setdefault(entry[:3], []).append(entry)
        lowest = {key: worst(group) for key, group in groups.items()}
    except BenchError as error:
        fail(str(error))
    print(f"pm_deg = {margin:.2f}")
    print(f"lowest margin in the {loop} loop of {cell}, {direction}, at {difference * 1e9:.1f} nA")
    for (name, loop, side), entry in lowest.items():
        print(f"pm_{name}_{loop}_{side}_deg = {entry[-1]:.2f}")
        print(f"pm_{name}_{loop}_{side}_at_na = {entry[-2] * 1e9:.1f}")
    for line in figures:
        print(line)


def measure_cell(work, header, netlist, netlist_file, cell):
    output = run(work, f"{cell}_trip", trip_deck(header, netlist_file, cell))
    trips = tagged(output, "trip", 3)
    if len(trips) != 2:
        fail(f"{cell}: trip points missing from the log")
    trip = trips[0][1]

    try:
        rows = points(trip)
    except BenchError as error:
        fail(f"{cell}: {error}")
    entries = []
    for loop in LOOPS:
        try:
            entries += measure_loop(work, header, netlist, cell, loop, rows)
        except loopgain.LoopError as error:
            fail(f"{cell}: {error}")

    output = run(work, f"{cell}_hold", coupling_deck(header, netlist_file, cell, trip))
    holds = tagged(output, "hold", 1)
    if len(holds) != 1:
        fail(f"{cell}: comparison node level missing from the log")
    output = run(work, f"{cell}_coupling", hold_deck(header, netlist_file, cell, holds[0][0], trip))
    coupling = tagged(output, "coupling", 1)
    output = run(work, f"{cell}_fixture", hold_deck(header, netlist_file, None, holds[0][0], trip))
    fixture_only = tagged(output, "coupling", 1)
    if len(coupling) != 1 or len(fixture_only) != 1:
        fail(f"{cell}: coupling missing from the log")
    total, reference = coupling[0][0], fixture_only[0][0]

    figures = [
        f"{cell}_points = {len(rows)}",
        f"{cell}_trip_na = {trip * 1e9:.2f}",
        f"{cell}_trip_vc_v = {trips[0][2]:.4f}",
        f"{cell}_trip_shift_mv = {abs(trips[1][2] - trips[0][2]) * 1e3:.3f}",
        f"{cell}_trip_shift_na = {abs(trips[1][1] - trips[0][1]) * 1e9:.3f}",
        f"{cell}_vdd_to_vc_ff = {abs(total) * 1e15:.2f}",
        f"{cell}_vdd_to_vc_own_ff = {abs(total - reference) * 1e15:.2f}",
        f"{cell}_vdd_to_vc_fixture_ff = {abs(reference) * 1e15:.2f}",
    ]
    return entries, figures


if __name__ == "__main__":
    main()
