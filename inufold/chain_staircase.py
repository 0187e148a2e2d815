import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAIRS = 4097
LIFT = 2.44140625e-9
EDGE = 0.5e-6

# checked by doubling at each corner; 80 us moved a code at tt and ff_hot
STAIR = 160e-6


# signoff sim --at stair_factor=2 puts the factor into the run's header for the settling check
def stair_factor(header_text):
    found = re.findall(r"^\.param\s+stair_factor\s*=\s*(\S+)", header_text, re.M | re.I)
    if not found:
        return 1.0
    factor = float(found[-1])
    if not factor > 0:
        raise ValueError(f"stair_factor {found[-1]} is not positive")
    return factor


# a segment that starts above zero is reached by a slow ramp and a hold, and reads one lsb of stairs
# below its first stair that it drops, so that each cell has decided from below as in the whole sweep
OVERLAP = 16
WARM_STAIRS = 6


def segments(count):
    bounds = [round(STAIRS * index / count) for index in range(count + 1)]
    return [(first, last - first) for first, last in zip(bounds, bounds[1:])]


def deck(header, netlist, supply, stair, record, first=0, count=STAIRS):
    if first == 0 and 0 < count <= STAIRS:
        source = f"""* photodiode staircase, one lift a stair
cpd vdd iin 1p
vmeter vdd pd 0
bpd pd iin i={LIFT} * max(0, floor(time / {stair}) - 1 + min(1, (time - floor(time / {stair}) * {stair}) / {EDGE}))

* the behavioural source sets no breakpoints, so this pulse puts a time point on each edge
vtick tick 0 pulse(0 1 0 {EDGE} {EDGE} 1u {stair})
rtick tick 0 1meg"""
        run = f"""* the record starts at the end of the first stair
tran {stair} {count * stair} {stair}"""
        title = "* the chain read on a staircase from 0 to 10 uA, 16 stairs per lsb"
        return frame(title, header, netlist, supply, source, run, record)
    if not (OVERLAP <= first and count > 0 and first + count <= STAIRS):
        raise ValueError(f"segment of {count} stairs from stair {first} is outside the sweep")
    base = first - OVERLAP
    start = f"{WARM_STAIRS * stair:.9g}"
    rise = f"{(WARM_STAIRS - 1) * stair:.9g}"
    stop = f"{(WARM_STAIRS + OVERLAP + count - 1) * stair:.9g}"
    begin = f"{(WARM_STAIRS + OVERLAP) * stair:.9g}"
    stair = f"{stair:.9g}"
    source = f"""* photodiode: ramp to stair {base}, hold, then one lift a stair
cpd vdd iin 1p
vmeter vdd pd 0
bpd pd iin i={LIFT} * (time < {start} ? {base} * min(1, time / {rise}) : {base} + max(0, floor((time - {rise}) / {stair}) - 1 + min(1, (time - {rise} - floor((time - {rise}) / {stair}) * {stair}) / {EDGE})))

* the behavioural source sets no breakpoints, so these put a time point on each corner
vwarm warm 0 pwl(0 0 {rise} 1 {start} 1)
rwarm warm 0 1meg
vtick tick 0 pulse(0 1 {start} {EDGE} {EDGE} 1u {stair})
rtick tick 0 1meg"""
    title = f"* the chain read on stairs {first} to {first + count - 1} of the staircase from 0 to 10 uA"
    return frame(title, header, netlist, supply, source, f"tran {stair} {stop} {begin}", record)


def frame(title, header, netlist, supply, source, run, record):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT / "spice" / "inufold.spice"}
.include {ROOT / "benches" / "fixture.spice"}
* klu takes a fifth off each staircase; .noise is the only analysis that it breaks
.option klu

vsupply supply 0 {supply}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

{source}

.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
.control
set wr_singlescale
set wr_vecnames

{run}
linearize v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
let input_current = i(vmeter)
wrdata {record} input_current v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.endc
.end
"""
