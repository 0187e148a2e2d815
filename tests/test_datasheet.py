import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inufold import datasheet, measure
from inufold.measure import BITS, CODE_CENTRES, CODES, LSB, DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "inufold.limits.toml"
VDD = 1.8
LIFT = LSB / 16


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.broadcast_to(columns[name], np.shape(columns[names[0]])) for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def bit_columns(words):
    words = np.asarray(words, dtype=np.int64)
    return {f"v({name})": ((words >> (7 - position)) & 1) * VDD for position, name in enumerate(BITS)}


# a staircase whose edge n sits at n + offset(n) LSB, read as transitions half a lift early
def write_sweep(path, offset=lambda edge: 0.0, top=CODES - 1):
    edges = np.array([(edge + offset(edge)) * LSB for edge in range(1, top + 1)])
    current = np.arange(4097) * LIFT
    words = measure.ideal_word(np.searchsorted(edges, current * (1 + 1e-12), side="right"))
    write_wrdata(path, {"time": (np.arange(4097) + 1) * 160e-6, "input_current": current,
                        **bit_columns(words), "v(vdd)": VDD})


# step records whose bits cross 5 ns after code / 32 us from the step at 1 us, on a 10 ns grid
def settle_of(code):
    return round(code / 32, 2) + 0.005


def write_steps(folder):
    time = np.arange(0, 26e-6, 10e-9)
    points = []
    for code in CODE_CENTRES:
        words = np.where(time >= (1 + settle_of(code)) * 1e-6, measure.ideal_word(code), measure.ideal_word(0))
        write_wrdata(folder / f"step_{code}.dat", {"time": time, **bit_columns(words), "v(vdd)": VDD})
        points.append(f"{code} 1e-6")
    (folder / "step_points.txt").write_text("\n".join(points) + "\n")


def edges_with(offsets):
    return np.array([np.nan] + [(edge + offsets.get(edge, 0.0)) * LSB for edge in range(1, CODES)])


# model records

def test_model_edges_known_values():
    model = datasheet.read_model_edges(CASES / "model_edges.txt")
    assert model["nominal"][10] == pytest.approx(9.98)
    assert model["staircase"][10] == pytest.approx(10.0)
    assert model["mean"][200] == pytest.approx(200.01)
    assert model["sigma"][1] == pytest.approx(0.2)
    assert model["sigma"][254] == pytest.approx(0.4)
    assert np.isnan(model["sigma"][0])


@pytest.mark.parametrize("change", [
    lambda lines: lines[:100] + lines[101:],
    lambda lines: lines[:5] + ["6 5.98 6.0 6.01"] + lines[6:],
    lambda lines: lines[:5] + ["6 5.98 6.0 six 0.2"] + lines[6:],
    lambda lines: lines[:5] + ["6 5.98 6.0 6.01 nan"] + lines[6:],
    lambda lines: lines[:5] + ["6 5.98 6.0 6.01 0"] + lines[6:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    lambda lines: lines[1:],
    lambda lines: ["edge model transistor mean sigma"] + lines[1:],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_model_edges_garbled(tmp_path, change):
    lines = (CASES / "model_edges.txt").read_text().splitlines()
    path = tmp_path / "model_edges.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(DataError):
        datasheet.read_model_edges(path)


def test_model_edges_missing(tmp_path):
    with pytest.raises(DataError, match="cannot be read"):
        datasheet.read_model_edges(tmp_path / "model_edges.txt")


def test_model_settle_known_values():
    times = datasheet.read_model_settle(CASES / "model_settle.txt")
    assert times == {1: 6.5, 2: 5.0, 4: 4.0, 8: 3.5, 16: 3.0, 31: 2.5}


def test_model_settle_keeps_codes_below_32(tmp_path):
    path = tmp_path / "model_settle.txt"
    path.write_text("code settle_us\n31 2.5\n32 2.0\n128 9.2\n")
    assert datasheet.read_model_settle(path) == {31: 2.5}


@pytest.mark.parametrize("text", ["32 2.0\n", "4 2.0\n4 3.0\n", "4 -1.0\n", "4\n", "4 soon\n", "", "40 2.0\n",
                                  "settle_us code\n4 2.0\n"])
def test_model_settle_garbled(tmp_path, text):
    path = tmp_path / "model_settle.txt"
    if not text.startswith("settle_us"):
        text = "code settle_us\n" + text
    path.write_text(text)
    with pytest.raises(DataError):
        datasheet.read_model_settle(path)


# statistics

def test_spread_known_answer():
    samples = [edges_with({edge: shift for edge in range(1, CODES)}) for shift in (-0.5, 0.0, 0.5)]
    mean, sigma, count = datasheet.spread(samples)
    assert mean[1:] == pytest.approx(np.arange(1, CODES))
    assert sigma[1:] == pytest.approx(0.5)
    assert count[1:].tolist() == [3] * (CODES - 1)


def test_spread_skips_unreached_edge():
    samples = [edges_with({edge: shift for edge in range(1, CODES)}) for shift in (-0.5, 0.0, 0.5)]
    samples[2][CODES - 1] = np.nan
    _, sigma, count = datasheet.spread(samples)
    assert count[CODES - 1] == 2
    assert sigma[CODES - 1] == pytest.approx(np.sqrt(0.125))
    assert sigma[CODES - 2] == pytest.approx(0.5)


def test_spread_needs_two_samples():
    with pytest.raises(DataError):
        datasheet.spread([edges_with({})])


def test_spread_from_sweeps(tmp_path):
    sets = []
    for number, shift in enumerate((-0.25, 0.25)):
        path = tmp_path / f"dc_{number}.dat"
        write_sweep(path, offset=lambda edge, shift=shift: shift)
        sets.append(datasheet.sweep_edges(path)[2])
    mean, sigma, _ = datasheet.spread(sets)
    assert mean[100] == pytest.approx(100 - 1 / 32)
    assert sigma[100] == pytest.approx(np.sqrt(0.125))


@pytest.mark.parametrize("first, second, edge, ratio", [(0.3, 0.6, 2, 3.0), (0.6, 0.3, 1, 3.0)])
def test_largest_ratio_either_order(first, second, edge, ratio):
    measured = np.array([np.nan, first, second, np.nan])
    predicted = np.array([np.nan, 0.2, 0.2, 0.1])
    assert datasheet.largest_ratio(measured, predicted) == (edge, pytest.approx(ratio))


def test_largest_ratio_needs_both():
    with pytest.raises(DataError):
        datasheet.largest_ratio(np.array([np.nan, 0.3]), np.array([0.2, np.nan]))


@pytest.mark.parametrize("offset, error", [(-0.5, -0.5), (0.75, 0.75)])
def test_full_scale_error_sign(offset, error):
    assert datasheet.full_scale_error(edges_with({CODES - 1: offset})) == pytest.approx(error)


def test_full_scale_error_without_code_255():
    edges = edges_with({})
    edges[CODES - 1] = np.nan
    with pytest.raises(DataError):
        datasheet.full_scale_error(edges)


@pytest.mark.parametrize("times, code", [({32: 3.0, 64: 9.0}, 64), ({32: 9.0, 64: 3.0}, 32)])
def test_slowest_either_order(times, code):
    assert datasheet.slowest(times) == (code, times[code])


def test_settle_times_known_answer(tmp_path):
    write_steps(tmp_path)
    times = datasheet.settle_times(tmp_path)
    assert list(times) == sorted(CODE_CENTRES)
    for code, value in times.items():
        assert value == pytest.approx(settle_of(code), abs=1e-6)


def test_settle_times_missing_record(tmp_path):
    write_steps(tmp_path)
    (tmp_path / "step_96.dat").unlink()
    with pytest.raises(DataError):
        datasheet.settle_times(tmp_path)


# run folder

def test_row_benches_from_limits():
    benches = datasheet.row_benches(LIMITS)
    assert benches["dnl_mismatch"] == "dc"
    assert benches["step_settle"] == "step"


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ndnl,tt,0.1,LSB\n")
    with pytest.raises(DataError, match="netlist"):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\ndnl,tt,0.1,LSB\n")
    with pytest.raises(DataError):
        datasheet.read_values(path)
    with pytest.raises(DataError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_netlists_and_places(tmp_path):
    rows = [{"row": "dnl", "where": "tt", "netlist": "schematic"},
            {"row": "dnl_mismatch", "where": "tt sample 2", "netlist": "schematic"},
            {"row": "step_settle", "where": "tt", "netlist": "extracted"}]
    benches = datasheet.row_benches(LIMITS)
    assert datasheet.place(tmp_path / "tt_sample_2") == "tt sample 2"
    assert datasheet.netlists(rows, benches, "dc", ["tt sample 2"]) == ["schematic"]
    assert datasheet.netlists(rows, benches, "step", ["tt"]) == ["extracted"]
    with pytest.raises(DataError):
        datasheet.netlists(rows, benches, "dc", ["ff_hot"])


def test_runs_split_corners_and_samples(tmp_path):
    for name in ("tt", "ff_hot", "tt_sample_10", "tt_sample_2"):
        (tmp_path / "dc" / name).mkdir(parents=True)
    corners, samples = datasheet.runs(tmp_path, "dc")
    assert sorted(corners) == ["ff_hot", "tt"]
    assert [path.name for path in samples["tt"]] == ["tt_sample_2", "tt_sample_10"]
    with pytest.raises(DataError):
        datasheet.runs(tmp_path, "step")


# generator

def make_run(folder):
    spec = folder / "spec"
    cells = "* The cells of bench dc\n* inufold_core, extracted by the project\n"
    rows = ["row,where,value,unit,netlist", "dnl,tt,0.1,LSB,schematic", "step_settle,tt,7,us,schematic"]
    runs = {"tt": lambda edge: 0.0}
    for number, shift in enumerate((-0.25, 0.25, 0.0), start=1):
        runs[f"tt_sample_{number}"] = lambda edge, shift=shift: 2 * shift if edge == 60 else shift
        rows.append(f"dnl_mismatch,tt sample {number},0.2,LSB,schematic")
    for name, offset in runs.items():
        (spec / "dc" / name).mkdir(parents=True)
        write_sweep(spec / "dc" / name / "dc.dat", offset)
        (spec / "dc" / name / "cells.spice").write_text(cells)
    (spec / "step" / "tt").mkdir(parents=True)
    write_steps(spec / "step" / "tt")
    (spec / "step" / "tt" / "cells.spice").write_text(cells)
    (spec / "model" / "tt").mkdir(parents=True)
    for name in ("model_edges.txt", "model_settle.txt"):
        shutil.copy(CASES / name, spec / "model" / "tt" / name)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def generate(run, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(run), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


def test_generator_writes_plots_and_figures(tmp_path):
    run = make_run(tmp_path / "run")
    result = generate(run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert figures["edge_spread_samples"] == "3"
    assert float(figures["edge_spread_254_lsb"]) == pytest.approx(0.25)
    assert float(figures["model_spread_254_lsb"]) == pytest.approx(0.4)
    assert float(figures["edge_spread_ratio_max"]) == pytest.approx(2.5)
    assert figures["edge_spread_ratio_edge"] == "60"
    assert float(figures["full_scale_error_lsb_tt"]) == pytest.approx(-1 / 32)
    assert float(figures["settle_max_us_tt"]) == pytest.approx(7.005, abs=1e-6)
    assert figures["settle_max_code_tt"] == "224"
    assert figures["model_settle_max_code"] == "1"

    text = (tmp_path / "doc" / "datasheet_figures.txt").read_text()
    assert text.startswith("# generated by doc/plots.py")
    assert "dc at tt (schematic, inufold_core extracted)" in text
    for name in ("dc_transfer.png", "edge_spread.png", "step_settle.png"):
        data = (tmp_path / "doc" / name).read_bytes()
        assert len(data) < 100_000
        assert b"generated by doc/plots.py" in data


@pytest.mark.parametrize("damage", [
    lambda spec: (spec / "model" / "tt" / "model_edges.txt").unlink(),
    lambda spec: (spec / "model" / "tt" / "model_settle.txt").write_text("3 fast\n"),
    lambda spec: (spec / "dc" / "tt_sample_2" / "dc.dat").write_text(" time input_current\n 1 2 3\n"),
    lambda spec: shutil.rmtree(spec / "step"),
    lambda spec: (spec / "values.csv").unlink(),
])
def test_generator_fails_on_damaged_run(tmp_path, damage):
    run = make_run(tmp_path / "run")
    damage(run / "spec")
    result = generate(run, tmp_path / "doc")
    assert result.returncode == 1
    assert "doc/plots.py:" in result.stderr
