import importlib.util
from pathlib import Path

import numpy as np
import pytest

from inufold.measure import DataError

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SOURCE)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SUPPLY = 1.8


def test_mismatch_header_turns_the_switch_on_with_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = bench.mismatch_header(header, 7003)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7003\n" in text
    assert "seed=1 " not in text


def test_mismatch_header_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(bench.RunError):
        bench.mismatch_header(header, 7003)


def test_staircase_reads_each_stair_before_its_end():
    points, reads = bench.staircase([0.0, 1e-6, 2e-6], lambda level: 10e-6 if level else 20e-6)
    assert [level for level, _ in reads] == [0.0, 1e-6, 2e-6]
    ends = np.array([20e-6, 30e-6, 40e-6])
    assert np.allclose([instant for _, instant in reads], ends - bench.READ_BEFORE)
    assert points[0] == (0.0, 0.0)
    assert points[2] == pytest.approx((20e-6 + bench.EDGE, 1e-6))


def write_fold(folder, reads, ramp, fall_at, rise_at):
    time = np.concatenate([np.array([instant for _, instant in reads]), np.linspace(ramp, ramp + 2 * bench.TRIP_RAMP,
                                                                                 4001)])
    difference = np.interp(time, [0, ramp, ramp + bench.TRIP_RAMP, ramp + 2 * bench.TRIP_RAMP],
                           [-11e-6, -bench.TRIP_SPAN, bench.TRIP_SPAN, -bench.TRIP_SPAN])
    steps = np.array([level for level, _ in reads])
    difference[:len(reads)] = steps
    bit = np.where(time < ramp, np.where(difference < 0, SUPPLY, 0.0), 0.0)
    ramp_part = time >= ramp
    up = ramp_part & (time < ramp + bench.TRIP_RAMP)
    bit[up] = np.where(difference[up] < fall_at, SUPPLY, 0.0)
    down = time >= ramp + bench.TRIP_RAMP
    bit[down] = np.where(difference[down] < rise_at, SUPPLY, 0.0)
    columns = {"time": time, "difference": difference}
    for cell in range(1, 9):
        columns[f"passed_{cell}"] = np.abs(difference) + cell * 1e-9
        columns[f"bit_{cell}"] = bit
        columns[f"comparison_{cell}"] = np.full(time.shape, 0.89)
    bench.write_table(folder / "fold.dat", columns)


@pytest.mark.parametrize("fall_at, rise_at, offset", [(3e-9, -1e-9, 1e-9), (1e-9, -3e-9, -1e-9)])
def test_fold_records_take_the_trip_between_the_two_ramps(tmp_path, fall_at, rise_at, offset):
    points, reads, ramp = bench.fold_drive()
    write_fold(tmp_path, reads, ramp, fall_at, rise_at)
    table, offsets = bench.fold_records(tmp_path, reads, ramp, SUPPLY)
    assert np.allclose(offsets, offset, atol=0.02e-9)
    assert np.allclose(table["passed_3"], np.abs(table["difference"]) + 3e-9)


def test_fold_records_fail_without_a_trip(tmp_path):
    points, reads, ramp = bench.fold_drive()
    write_fold(tmp_path, reads, ramp, 1e-6, -1e-6)
    with pytest.raises(bench.RunError):
        bench.fold_records(tmp_path, reads, ramp, SUPPLY)


def test_fold_records_fail_on_a_garbled_record(tmp_path):
    points, reads, ramp = bench.fold_drive()
    write_fold(tmp_path, reads, ramp, 3e-9, -1e-9)
    path = tmp_path / "fold.dat"
    path.write_text(path.read_text().replace("passed_4", "passed_x"))
    with pytest.raises(DataError):
        bench.fold_records(tmp_path, reads, ramp, SUPPLY)


def test_matched_area_sums_the_named_devices():
    netlist = """.subckt ref_leg OUT VBP VBPC VDD
XMP1 m VBP VDD VDD sky130_fd_pr__pfet_01v8 l=20 w=245 nf=10
XMP2 x VBP m VDD sky130_fd_pr__pfet_01v8 l=20
+ w=245 nf=10
XMPC OUT VBPC x VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=32 nf=16
.ends
"""
    assert bench.matched_area(netlist, "ref_leg") == pytest.approx(9800)
    with pytest.raises(bench.RunError):
        bench.matched_area(netlist.replace("w=245 nf=10\nXMP2", "nf=10\nXMP2"), "ref_leg")
    with pytest.raises(bench.RunError):
        bench.matched_area(netlist, "bias_bank")


def test_stack_inversion_known_answers():
    # a source-side device of no resistance leaves the drain-side device alone
    assert bench.stack_inversion((0.0, 1e6, 0.0, 1e-6), (20e-6, 0.0, 0.0, 1e-6)) == pytest.approx(20)
    # (gm2 gds1 + gm1 gm2) / (gds1 + gm2) with gm1 = gds1 = 10 uS and gm2 = 20 uS, and with body effect
    assert bench.stack_inversion((10e-6, 10e-6, 0.0, 1e-6), (20e-6, 0.0, 0.0, 1e-6)) == pytest.approx(40 / 3)
    assert bench.stack_inversion((10e-6, 10e-6, 0.0, 1e-6), (20e-6, 0.0, 10e-6, 1e-6)) == pytest.approx(50 / 4)


def test_delay_records_measure_from_each_step(tmp_path):
    points, steps = bench.delay_drive()
    time = np.unique(np.concatenate([[instant for instant, _ in points],
                                     np.arange(0, points[-1][0], 0.01e-6)]))
    bit = np.full(time.shape, SUPPLY)
    delays = {}
    for difference, kind, instant in steps:
        delays[(difference, kind)] = 1e-6 if kind == "rise" else 0.5e-6
    level = 0.0
    for difference, kind, instant in steps:
        level = SUPPLY if kind == "rise" else 0.0
        bit[time >= instant + delays[(difference, kind)]] = level
    columns = {"time": time, "difference": np.interp(time, *zip(*points))}
    for cell in range(1, 9):
        columns[f"bit_{cell}"] = bit
    bench.write_table(tmp_path / "delay.dat", columns)
    table = bench.delay_records(tmp_path, steps, SUPPLY)
    assert np.allclose(table["rise_5"], 1e-6, atol=0.02e-6)
    assert np.allclose(table["fall_5"], 0.5e-6, atol=0.02e-6)
