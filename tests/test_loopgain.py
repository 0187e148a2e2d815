import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inufold import loopgain
from inufold.loopgain import LoopError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* small test netlist
.subckt other a b
xmcas a b a a sky130_fd_pr__pfet_01v8_lvt L=1 W=1
.ends other
.SUBCKT RGC_BUFFER IIN OUT VBN VDD VSS
XMamp GATE IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.7 W=11 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMcas OUT
+ GATE IIN IIN sky130_fd_pr__pfet_01v8_lvt L=1 W=80
+ nf=4 mult=1 m=1
C1 OUT VSS 10f
.ENDS
"""


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def grid(points_per_decade=100):
    return np.logspace(0, 8, 8 * points_per_decade + 1)


# margins

def test_two_pole_phase_margin_by_hand():
    # second pole placed at the unity crossing: |T| = A0 / (sqrt(1 + 100^2) sqrt(2)) = 1
    # at 100 kHz, so PM = 180 - atan(100) - 45 = 45.573 deg
    frequency = grid()
    dc_gain = math.sqrt(2) * math.sqrt(1 + 100 ** 2)
    gain = two_pole(frequency, dc_gain, 1e3, 1e5)
    phase_margin, unity, gain_margin, inversion = loopgain.margins(frequency, gain)
    assert phase_margin == pytest.approx(45.573, abs=0.05)
    assert unity == pytest.approx(1e5, rel=0.002)
    assert math.isinf(gain_margin) and inversion is None


def test_factor_of_two_in_gain_moves_the_margin():
    frequency = grid()
    dc_gain = math.sqrt(2) * math.sqrt(1 + 100 ** 2)
    doubled, _, _, _ = loopgain.margins(frequency, two_pole(frequency, 2 * dc_gain, 1e3, 1e5))
    assert doubled < 45.573 - 10


def test_three_pole_gain_margin_by_hand():
    # phase reaches -180 deg where atan(f/p) = 60 deg, |T| = A0 / 8 there;
    # |T| = 1 where 1 + x^2 = 2^(2/3), so PM = 180 - 3 atan(0.76635)
    frequency = grid()
    pole = 1e4
    gain = 2 / (1 + 1j * frequency / pole) ** 3
    phase_margin, unity, gain_margin, inversion = loopgain.margins(frequency, gain)
    assert gain_margin == pytest.approx(20 * math.log10(4), abs=0.02)
    assert inversion == pytest.approx(math.sqrt(3) * pole, rel=0.002)
    assert unity == pytest.approx(0.76635 * pole, rel=0.002)
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(0.76635)), abs=0.05)


def test_sign_error_is_refused():
    frequency = grid()
    gain = two_pole(frequency, 100, 1e3, 1e5)
    with pytest.raises(LoopError, match="negative"):
        loopgain.margins(frequency, -gain)


def test_no_unity_crossing_raises():
    frequency = grid()
    with pytest.raises(LoopError, match="unity"):
        loopgain.margins(frequency, two_pole(frequency, 0.5, 1e3, 1e5))
    with pytest.raises(LoopError, match="unity"):
        loopgain.margins(frequency, two_pole(frequency, 1e9, 1e3, 1e5))


@pytest.mark.parametrize("frequency, gain", [
    ([1, 10, 100], [10, 1, 0.1, 0.01]),
    ([1, 10, 100], [10, np.nan, 0.1]),
    ([1, 100, 10], [10, 1, 0.1]),
    ([0, 10, 100], [10, 1, 0.1]),
    ([1], [10]),
    ([], []),
])
def test_garbled_margin_input_raises(frequency, gain):
    with pytest.raises(LoopError):
        loopgain.margins(frequency, gain)


# tian

def probe_runs(left, right, transconductance):
    # controlled current gm v(right) leaves the left node; the probe joins left (-) to right (+)
    def solve(voltage, current):
        matrix = np.array([[left, transconductance, 1], [0, right, -1], [-1, 1, 0]], dtype=complex)
        left_v, right_v, through = np.linalg.solve(matrix, np.array([0, current, voltage], dtype=complex))
        return right_v, -through
    return solve(1, 0) + solve(0, 1)


def test_tian_recovers_a_known_return_ratio():
    frequency = np.logspace(3, 7, 9)
    left = 1e-6 + 2j * np.pi * frequency * 1e-12
    right = 2e-6 + 2j * np.pi * frequency * 3e-12
    transconductance = 1e-4
    runs = [probe_runs(a, b, transconductance) for a, b in zip(left, right)]
    measured = loopgain.tian(*[np.array(column) for column in zip(*runs)])
    assert np.allclose(measured, transconductance / (left + right), rtol=1e-9)
    assert measured[0].real > 0


def test_tian_garbled_input_raises():
    with pytest.raises(LoopError):
        loopgain.tian([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(LoopError):
        loopgain.tian([1, np.inf], [1, 2], [1, 2], [1, 2])
    with pytest.raises(LoopError):
        loopgain.tian([], [], [], [])


# lowest

def test_lowest_in_both_orders():
    points = [(20, 71.5), (1000, 52.0), (10000, 60.25)]
    assert loopgain.lowest(points) == (1000, 52.0)
    assert loopgain.lowest(reversed(points)) == (1000, 52.0)
    assert loopgain.lowest([(1, 3.0), (2, -4.0)]) == (2, -4.0)
    assert loopgain.lowest([(2, -4.0), (1, 3.0)]) == (2, -4.0)


def test_lowest_refuses_empty_or_missing():
    with pytest.raises(LoopError):
        loopgain.lowest([])
    with pytest.raises(LoopError):
        loopgain.lowest([(1, 50.0), (2, float("nan"))])
    with pytest.raises(LoopError):
        loopgain.lowest([(1, None)])


# netlist edit

def test_move_gate_across_a_continuation_line():
    text, old = loopgain.move_terminal(NETLIST, "rgc_buffer", "xmcas", 1, "loop_break")
    assert old == "GATE"
    before = NETLIST.splitlines()
    after = text.splitlines()
    changed = [k for k in range(len(before)) if before[k] != after[k]]
    assert len(after) == len(before)
    assert changed == [before.index("+ GATE IIN IIN sky130_fd_pr__pfet_01v8_lvt L=1 W=80")]
    assert after[changed[0]] == "+ loop_break IIN IIN sky130_fd_pr__pfet_01v8_lvt L=1 W=80"
    assert "xmcas a b a a" in text


def test_move_first_terminal_on_the_first_line():
    text, old = loopgain.move_terminal(NETLIST, "RGC_BUFFER", "XMAMP", 0, "probe")
    assert old == "GATE"
    assert "XMamp probe IIN VDD VDD" in text
    assert text.endswith("\n")


def test_add_ports():
    text = loopgain.add_ports(NETLIST, "rgc_buffer", ["loop_break", "GATE"])
    assert ".SUBCKT RGC_BUFFER IIN OUT VBN VDD VSS loop_break GATE\n" in text
    assert ".subckt other a b\n" in text
    with pytest.raises(LoopError):
        loopgain.add_ports(NETLIST, "rgc_buffer", ["vdd"])


@pytest.mark.parametrize("netlist, subckt, instance, terminal, net, reason", [
    (NETLIST, "missing", "xmcas", 1, "loop_break", "no subcircuit"),
    (NETLIST, "rgc_buffer", "xmnone", 1, "loop_break", "no instance"),
    (NETLIST, "rgc_buffer", "xmcas", 4, "loop_break", "no terminal"),
    (NETLIST, "rgc_buffer", "xmcas", 1, "vdd", "already exists"),
    (NETLIST, "rgc_buffer", "c1", 2, "loop_break", "no terminal"),
    (NETLIST + NETLIST[NETLIST.index(".SUBCKT"):], "rgc_buffer", "xmcas", 1, "loop_break", "defined 2 times"),
    (NETLIST.replace("C1 OUT", "XMcas OUT"), "rgc_buffer", "xmcas", 1, "loop_break", "appears 2 times"),
    (NETLIST.replace(".ENDS\n", ""), "rgc_buffer", "xmcas", 1, "loop_break", "without '.ends'"),
    ("", "rgc_buffer", "xmcas", 1, "loop_break", "no subcircuit"),
])
def test_bad_netlist_edit_raises(netlist, subckt, instance, terminal, net, reason):
    with pytest.raises(LoopError, match=reason):
        loopgain.move_terminal(netlist, subckt, instance, terminal, net)


# bench

def test_bench_fails_without_its_cascode(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.lower().replace("xmcas", "xmother"))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no instance" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_without_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def write_injection(path, frequency, v, i):
    rows = np.column_stack([frequency, v.real, v.imag, i.real, i.imag])
    np.savetxt(path, rows)


def test_injection_gain_matches_tian(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    v1 = np.array([0.9 + 0.1j, 0.7 + 0.2j, 0.5 + 0.3j])
    i1 = np.array([1e-3 + 0j, 2e-3 + 1e-4j, 3e-3 + 2e-4j])
    v2 = np.array([10.0 + 1j, 20.0 + 2j, 30.0 + 3j])
    i2 = np.array([0.4 + 0j, 0.3 + 0.1j, 0.2 + 0.2j])
    write_injection(tmp_path / "voltage.txt", frequency, v1, i1)
    write_injection(tmp_path / "current.txt", frequency, v2, i2)
    grid, gain = loopgain.injection_gain(tmp_path / "voltage.txt", tmp_path / "current.txt")
    assert np.allclose(grid, frequency)
    assert np.allclose(gain, loopgain.tian(v1, i1, v2, i2))


def test_injection_gain_refuses_other_grids(tmp_path):
    values = np.ones(3, dtype=complex)
    write_injection(tmp_path / "voltage.txt", np.array([1e3, 1e4, 1e5]), values, values)
    write_injection(tmp_path / "current.txt", np.array([1e3, 1e4, 2e5]), values, values)
    with pytest.raises(LoopError, match="frequency grids differ"):
        loopgain.injection_gain(tmp_path / "voltage.txt", tmp_path / "current.txt")


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "1 2 3 4 x\n2 2 3 4 5\n"])
def test_read_injection_refuses_garbled_records(tmp_path, text):
    path = tmp_path / "voltage.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        loopgain.read_injection(path)


def test_read_injection_refuses_missing_file(tmp_path):
    with pytest.raises(LoopError):
        loopgain.read_injection(tmp_path / "absent.txt")
