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


def deck(header, netlist, supply, stair, record):
    return f"""* the chain read on a staircase from 0 to 10 uA, 16 stairs per lsb
.include {header}
.include {netlist}
.include {ROOT / "spice" / "inufold.spice"}
.include {ROOT / "benches" / "fixture.spice"}

vsupply supply 0 {supply}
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

* the record starts at the end of the first stair
tran {stair} {STAIRS * stair} {stair}
linearize v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) i(vmeter)
let input_current = i(vmeter)
wrdata {record} input_current v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
.endc
.end
"""
