import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from inufold import post  # noqa: E402
from inufold.bench import SPICEINIT, Bench  # noqa: E402
from inufold.measure import DataError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STAIR = 160e-6
STAIRS = 4097
LIFT = 2.44140625e-9
EDGE = 0.5e-6

BENCH = Bench("supply")
fail = BENCH.fail
environment = BENCH.environment


def deck(header, netlist, level, stair):
    return f"""* supply: the dc staircase at {level} V
.include {header}
.include {netlist}
.include {ROOT / "spice" / "inufold.spice"}
.include {ROOT / "benches" / "fixture.spice"}

vsupply supply 0 {level}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

* photodiode staircase, one lift a stair
cpd vdd iin 1p
vmeter vdd pd 0
bpd pd iin i={LIFT} * max(0, floor(time / {stair}) - 1 + min(1, (time - floor(time / {stair}) * {stair}) / {EDGE}))

* the behavioural source sets no breakpoints, so this pulse puts a time point on each edge
vtick tick 0 pulse(0 1 0 {EDGE} {EDGE} 1u {stair})
rtick tick 0 1meg

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
.control
set wr_singlescale
set wr_vecnames
tran {stair} {STAIRS * stair} {stair}
linearize v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
let input_current = i(vmeter)
wrdata supply_{level}.dat input_current v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.endc
.end
"""


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR"))
    stair = STAIR * float(os.environ.get("SIGNOFF_STAIR_FACTOR", "1"))
    print(f"stair_us = {stair * 1e6:.6g}")

    # three one-thread runs side by side, each in its own folder
    runs = {}
    for level in post.SUPPLIES:
        folder = work / f"supply_{level}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "supply.sp").write_text(deck(header, netlist, level, stair))
        log = open(folder / "supply.log", "w")
        runs[level] = (folder, log, subprocess.Popen(["ngspice", "-b", "supply.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT))
    for level, (folder, log, process) in runs.items():
        status = process.wait()
        log.close()
        if status != 0:
            fail(f"ngspice at {level} V exited with {status}, see {folder / 'supply.log'}")
        for line in (folder / "supply.log").read_text().splitlines():
            if line.strip().lower().startswith("error"):
                fail(f"ngspice at {level} V: {line.strip()}")

    try:
        figures = post.supply(work)
    except DataError as error:
        fail(str(error))
    for name, value in figures:
        print(f"{name} = {post.number(value)}")


if __name__ == "__main__":
    main()
