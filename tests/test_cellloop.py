import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "cellloop.py"
spec = importlib.util.spec_from_file_location("cellloop", SOURCE)
cellloop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cellloop)


def test_differences_span_the_range_at_six_a_decade():
    values = cellloop.differences()
    assert values[0] == pytest.approx(20e-9)
    assert values[-1] == pytest.approx(10e-6)
    assert values[6] == pytest.approx(200e-9)
    assert values[12] == pytest.approx(2e-6)
    assert len(values) == 18


def test_points_are_set_about_the_measured_trip():
    trip = 4.978e-6
    rows = cellloop.points(trip)
    up = [row for row in rows if row[0] == "up"]
    down = [row for row in rows if row[0] == "down"]
    assert up[0][1:] == pytest.approx((20e-9, 4.968e-6))
    assert down[0][2] == pytest.approx(4.988e-6)
    assert down[-1][2] == pytest.approx(9.978e-6)
    for direction, difference, current in rows:
        residue = 2 * trip - 2 * current
        assert residue == pytest.approx(difference if direction == "up" else -difference)


def test_largest_up_point_stops_at_zero_input():
    rows = [row for row in cellloop.points(4.978e-6) if row[0] == "up"]
    assert rows[-1][2] == 0
    assert rows[-1][1] == pytest.approx(9.956e-6)
    assert len(rows) == 18
    assert min(current for _, _, current in rows) >= 0


@pytest.mark.parametrize("trip", [0, -1e-6, float("nan")])
def test_points_refuse_a_bad_trip(trip):
    with pytest.raises(cellloop.BenchError):
        cellloop.points(trip)


def test_conduction_known_answers():
    cellloop.check_conduction("up", 1e-6, -0.98e-6, 1e-12)
    cellloop.check_conduction("down", 1e-6, 1e-12, 1.01e-6)
    with pytest.raises(cellloop.BenchError, match="pmos"):
        cellloop.check_conduction("up", 1e-6, 1e-12, 1.01e-6)
    with pytest.raises(cellloop.BenchError, match="nmos"):
        cellloop.check_conduction("down", 1e-6, -0.98e-6, 1e-12)
    with pytest.raises(cellloop.BenchError):
        cellloop.check_conduction("down", 1e-6, 0.3e-6, 0.4e-6)


def test_worst_in_both_orders():
    entries = [("fold_cell_a", "comparator", "up", 20e-9, 71.5), ("fold_cell_b", "follower", "down", 10e-6, 48.25),
               ("fold_cell_a", "comparator", "down", 1e-6, 60.0)]
    assert cellloop.worst(entries) == ("fold_cell_b", "follower", "down", 10e-6, 48.25)
    assert cellloop.worst(reversed(entries)) == ("fold_cell_b", "follower", "down", 10e-6, 48.25)


def test_worst_refuses_empty_or_missing():
    with pytest.raises(cellloop.BenchError):
        cellloop.worst([])
    with pytest.raises(cellloop.BenchError):
        cellloop.worst([("fold_cell_a", "comparator", "up", 20e-9, 71.5),
                        ("fold_cell_a", "follower", "up", 20e-9, float("nan"))])


def test_tagged_lines_in_order():
    output = "noise\ntrip 0 4.98e-06 0.97\nhold 0.95\ntrip 1 5.01e-06 0.96\n"
    rows = cellloop.tagged(output, "trip", 3)
    assert rows[0] == [0.0, 4.98e-06, 0.97]
    assert rows[1] == [1.0, 5.01e-06, 0.96]
    assert cellloop.tagged(output, "hold", 1) == {0: [0.95]}


@pytest.mark.parametrize("output, tag, width", [
    ("trip 0 4.98e-06\n", "trip", 3),
    ("coupling nan-ish\n", "coupling", 1),
    ("coupling nan\n", "coupling", 1),
    ("operating 0 0.9 1e-6 inf\n", "operating", 4),
])
def test_garbled_tagged_line_fails(output, tag, width):
    with pytest.raises(SystemExit):
        cellloop.tagged(output, tag, width)


def test_broken_netlists_expose_each_loop():
    netlist = """.subckt fold_cell_a VC OUT VO VBP VBN VBNC VDD VSS
XMSP OUT VS VC VC sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
XMSN OMIN VS VC VC sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20
XMF VDD OMIN G G sky130_fd_pr__nfet_01v8 L=2 W=5
.ends
"""
    comparator = cellloop.broken_netlist(netlist, "fold_cell_a", "comparator")
    assert "XMSP OUT comparator_break_xmsp VC VC" in comparator
    assert "XMSN OMIN comparator_break_xmsn VC VC" in comparator
    assert "VDD VSS comparator_break_xmsp comparator_break_xmsn VS" in comparator
    follower = cellloop.broken_netlist(netlist, "fold_cell_a", "follower")
    assert "XMF VDD follower_break_xmf G G" in follower
    assert ".subckt fold_cell_a VC OUT VO VBP VBN VBNC VDD VSS follower_break_xmf OMIN" in follower
    with pytest.raises(cellloop.loopgain.LoopError):
        cellloop.broken_netlist(netlist.replace("XMF", "XMG"), "fold_cell_a", "follower")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        cellloop.environment("SIGNOFF_HEADER")
