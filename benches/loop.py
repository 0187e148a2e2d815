import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inufold import loopgain  # noqa: E402
from inufold.bench import SPICEINIT, Bench  # noqa: E402

CELL = "rgc_buffer"
CASCODE = "xmcas"
GATE_TERMINAL = 1
BREAK_NET = "loop_break"
FIRST_CURRENT = 20e-9
LAST_CURRENT = 10e-6
POINTS_PER_DECADE = 6
AC_SWEEP = "dec 20 1 10g"


BENCH = Bench("loop")
fail = BENCH.fail
environment = BENCH.environment


def currents():
    decades = math.log10(LAST_CURRENT / FIRST_CURRENT)
    count = math.ceil(decades * POINTS_PER_DECADE) + 1
    return np.logspace(math.log10(FIRST_CURRENT), math.log10(LAST_CURRENT), count)


def deck(header, netlist, points):
    runs = []
    for index, current in enumerate(points):
        runs.append(f"""alter ipd dc={current:.6g}
op
let iin_v = v(iin)
let gate_v = v(drive)
let out_v = v(out)
let vdd_v = v(vdd)
let vbn_v = v(vbn)
echo "operating {index} $&iin_v $&gate_v $&out_v $&vdd_v $&vbn_v"
alter vprobe acmag=1
alter iprobe acmag=0
ac {AC_SWEEP}
wrdata voltage_{index}.txt real(v({BREAK_NET})) imag(v({BREAK_NET})) real(i(vprobe)) imag(i(vprobe))
alter vprobe acmag=0
alter iprobe acmag=1
ac {AC_SWEEP}
wrdata current_{index}.txt real(v({BREAK_NET})) imag(v({BREAK_NET})) real(i(vprobe)) imag(i(vprobe))
destroy all""")
    control = "\n".join(runs)
    return f"""* regulated-cascode loop gain, Tian injection at the cascode gate
.include {header}
.include {netlist}

xdut iin out vbn vdd 0 {BREAK_NET} drive {CELL}
vprobe {BREAK_NET} drive dc 0 ac 0
iprobe 0 {BREAK_NET} dc 0 ac 0

* photodiode
vdd vdd 0 {{vdd}}
ipd vdd iin dc {points[0]:.6g}
cpd iin vdd 1p

* bias bank and cell 1 input
iref 0 iref 10u
rsource iref 0 100meg
csource iref 0 1p
xbias iref vbn vbnc vbp vbpc vdd 0 bias_bank
xmirror out vc vbnc vbp vbpc vdd 0 gain_mirror_a
vcell vc 0 0.95

.control
set num_threads=1
set wr_singlescale
option noinit
{control}
.endc
.end
"""


def main():
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        fail(f"{netlist_path}: {error.strerror}")
    try:
        broken, old_net = loopgain.move_terminal(netlist, CELL, CASCODE, GATE_TERMINAL, BREAK_NET)
        broken = loopgain.add_ports(broken, CELL, [BREAK_NET, old_net])
    except loopgain.LoopError as error:
        fail(str(error))
    broken_path = work / f"{CELL}_broken.spice"
    broken_path.write_text(broken)

    points = currents()
    (work / "loop.sp").write_text(deck(Path(header).resolve(), broken_path.resolve(), points))
    if not (work / ".spiceinit").exists():
        (work / ".spiceinit").write_text(SPICEINIT)
    for stale in list(work.glob("voltage_*.txt")) + list(work.glob("current_*.txt")):
        stale.unlink()

    output = BENCH.ngspice(work, "loop")

    operating = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["operating"] and len(words) == 7:
            operating[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(operating) != list(range(len(points))):
        fail("operating points missing from the log")

    rows = []
    for index, current in enumerate(points):
        try:
            frequency, gain = loopgain.injection_gain(work / f"voltage_{index}.txt", work / f"current_{index}.txt")
            phase_margin, unity, gain_margin, _ = loopgain.margins(frequency, gain)
        except loopgain.LoopError as error:
            fail(f"at {current * 1e9:.1f} nA: {error}")
        iin, gate, out, vdd, vbn = operating[index]
        rows.append(dict(current=current, pm=phase_margin, unity=unity, gm=gain_margin,
                         dc_gain=abs(gain[0]), iin=iin, gate=gate, out=out, vdd=vdd, vbn=vbn))

    with open(work / "loop_points.csv", "w") as table:
        table.write("current_na,pm_deg,ugf_khz,gm_db,dc_gain,iin_v,gate_v,out_v,vdd_v,vbn_v\n")
        for row in rows:
            table.write(f"{row['current'] * 1e9:.2f},{row['pm']:.2f},{row['unity'] / 1e3:.2f},{row['gm']:.2f},"
                        f"{row['dc_gain']:.2f},{row['iin']:.4f},{row['gate']:.4f},{row['out']:.4f},"
                        f"{row['vdd']:.4f},{row['vbn']:.4f}\n")

    try:
        worst_current, worst_pm = loopgain.lowest((row["current"], row["pm"]) for row in rows)
        _, worst_gm = loopgain.lowest((row["current"], row["gm"]) for row in rows)
    except loopgain.LoopError as error:
        fail(str(error))
    if not math.isfinite(worst_gm):
        fail("the phase never reaches -180 deg in the sweep, so no gain margin")
    worst = next(row for row in rows if row["current"] == worst_current)

    print(f"pm_deg = {worst_pm:.2f}")
    print(f"pm_at_na = {worst_current * 1e9:.1f}")
    print(f"ugf_at_pm_khz = {worst['unity'] / 1e3:.1f}")
    print(f"gm_db = {worst_gm:.2f}")
    print(f"dc_gain_min = {min(row['dc_gain'] for row in rows):.2f}")
    print(f"pd_bias_min_v = {min(row['vdd'] - row['iin'] for row in rows):.4f}")
    print(f"cascode_vsd_min_v = {min(row['iin'] - row['out'] for row in rows):.4f}")
    print(f"sink_vds_min_v = {min(row['gate'] for row in rows):.4f}")
    print(f"amp_vsd_min_v = {min(row['vdd'] - row['gate'] for row in rows):.4f}")


if __name__ == "__main__":
    main()
