import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inufold import measure, post
from inufold.measure import BITS, CODE_CENTRES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.broadcast_to(columns[name], np.shape(columns[names[0]])) for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def bit_columns(words, vdd=VDD, style="v({})"):
    words = np.asarray(words, dtype=np.int64)
    return {style.format(name): ((words >> (7 - position)) & 1) * vdd for position, name in enumerate(BITS)}


def run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, figures, captured.err


def write_sweep(path, changes=None, vdd=VDD):
    widths = np.full(256, 39.0625e-9)
    for code, width in (changes or {}).items():
        widths[code] = width
    edges = np.cumsum(widths[:-1])
    current = np.arange(4097) * 2.44140625e-9
    words = measure.ideal_word(np.searchsorted(edges, current, side="right"))
    write_wrdata(path, {"time": (np.arange(4097) + 1) * 80e-6, "input_current": current,
                        **bit_columns(words, vdd), "v(vdd)": vdd})


def test_func_counts_wrong_code(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 200e-6, 0.5e-6)
    words = np.zeros(time.shape, dtype=np.int64)
    points = []
    for slot, code in enumerate(CODE_CENTRES):
        words[time >= slot * 25e-6] = measure.ideal_word(128 if code == 129 else code)
        points.append(f"{code} {(slot + 0.9) * 25e-6:.6e}")
    write_wrdata(tmp_path / "func.dat", {"time": time, **bit_columns(words), "v(vdd_in)": VDD})
    (tmp_path / "func_points.txt").write_text("\n".join(points) + "\n")

    status, figures, _ = run("func", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["code_errors"] == "1"
    assert figures["code_129"] == str(measure.ideal_word(128))
    assert figures["code_32"] == str(measure.ideal_word(32))


def test_func_missing_points_file(tmp_path, monkeypatch, capsys):
    time = np.arange(4) * 1e-6
    write_wrdata(tmp_path / "func.dat", {"time": time, **bit_columns(np.zeros(4)), "vdd_in": VDD})
    status, figures, error = run("func", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "func_points.txt" in error


def test_dc_figures(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "dc.dat", {100: 58.59375e-9, 101: 19.53125e-9})
    status, figures, _ = run("dc", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["missing_codes"] == "0"
    assert figures["order_errors"] == "0"
    assert float(figures["dnl_abs_lsb"]) == pytest.approx(0.5, abs=0.07)
    assert figures["dnl_code"] == "100"
    assert float(figures["inl_abs_lsb"]) == pytest.approx(0.5, abs=0.07)
    assert float(figures["edge_error_lsb"]) == pytest.approx(0.5, abs=0.07)
    assert figures["edge_error_code"] == "101"
    assert figures["transitions"] == "255"


def test_dc_missing_code(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "dc.dat", {57: 0.0, 58: 68.359375e-9})
    status, figures, _ = run("dc", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["missing_codes"] == "1"
    assert figures["order_errors"] == "1"
    assert float(figures["dnl_abs_lsb"]) == pytest.approx(1.0)


def test_dc_garbled_row(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "dc.dat")
    text = (tmp_path / "dc.dat").read_text().splitlines()
    text[40] = text[40].rsplit(" ", 1)[0]
    (tmp_path / "dc.dat").write_text("\n".join(text) + "\n")
    status, figures, error = run("dc", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "dc.dat:41" in error


def test_dc_needs_input_current(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "dc.dat")
    text = (tmp_path / "dc.dat").read_text().replace("input_current", "iin          ", 1)
    (tmp_path / "dc.dat").write_text(text)
    status, figures, error = run("dc", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "input_current" in error


def test_sweep_reads_ngspice_record():
    current, indices = post.sweep(CASES / "dc_first_codes.dat")
    assert current[:2].tolist() == [0.0, 2.44140625e-9]
    assert indices[0] == 0 and indices[-1] == 4
    assert measure.order_errors(current, indices) == []
    edges = measure.transition_currents(current, indices)
    assert np.diff(edges[1:5]) == pytest.approx([39.0625e-9] * 3, abs=2.5e-9)


def test_startup_points_as_ngspice_writes_them():
    rows = post.read_points(CASES / "startup_points.txt", (int, post.code_or_word, post.seconds, post.seconds))
    assert [row[:2] for row in rows] == [(0, 128), (0, 32), (20, 128), (20, 32)]
    assert rows[2][2:] == (pytest.approx(20e-6), pytest.approx(79.5e-6))


def write_supply(folder, level, changes=None, vdd=None):
    (folder / f"supply_{level}").mkdir(exist_ok=True)
    write_sweep(folder / f"supply_{level}" / f"supply_{level}.dat", changes, float(level) if vdd is None else vdd)


def test_supply_shift(tmp_path):
    write_supply(tmp_path, "1.62")
    write_supply(tmp_path, "1.80", {99: 48.828125e-9, 101: 29.296875e-9})
    write_supply(tmp_path, "1.98", {20: 34.1796875e-9, 21: 43.9453125e-9})
    figures = dict(post.supply(tmp_path))
    assert figures["shift_lsb"] == pytest.approx(0.25, abs=0.07)
    assert figures["shift_code"] == 100
    assert figures["missing_codes_1v62"] == 0
    assert figures["missing_codes_1v98"] == 0


def test_supply_missing_sweep(tmp_path):
    write_supply(tmp_path, "1.62")
    write_supply(tmp_path, "1.80")
    with pytest.raises(measure.DataError, match="supply_1.98.dat"):
        post.supply(tmp_path)


# a failed alter leaves every sweep at one supply, which would read as no shift
@pytest.mark.parametrize("level", ["1.62", "1.98"])
def test_supply_off_its_label(tmp_path, level):
    for label in post.SUPPLIES:
        write_supply(tmp_path, label, vdd=1.8 if label == level else None)
    with pytest.raises(measure.DataError, match=f"supply_{level}.dat: supply departs from its label {float(level)} V"):
        post.supply(tmp_path)


def test_supply_within_its_label(tmp_path):
    for label in post.SUPPLIES:
        write_supply(tmp_path, label, vdd=float(label) - 0.4e-3)
    assert dict(post.supply(tmp_path))["shift_lsb"] == 0


@pytest.mark.parametrize("slow", [32, 127])
def test_step_settle(tmp_path, monkeypatch, capsys, slow):
    time = np.arange(0, 30e-6, 0.1e-6)
    points = []
    for code in CODE_CENTRES:
        delay = 2.03e-6 if code == slow else 1.03e-6
        words = np.where(time >= 5e-6 + delay, measure.ideal_word(code), measure.ideal_word(0))
        write_wrdata(tmp_path / f"step_{code}.dat", {"time": time, **bit_columns(words), "vdd": VDD})
        points.append(f"{code} 5e-06")
    (tmp_path / "step_points.txt").write_text("\n".join(points) + "\n")

    status, figures, _ = run("step", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["settle_us"]) == pytest.approx(2.05)
    assert float(figures[f"settle_{slow}_us"]) == pytest.approx(2.05)
    assert float(figures["settle_224_us"]) == pytest.approx(1.05)


def test_step_judged_against_ideal_word(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 30e-6, 0.1e-6)
    points = []
    for code in CODE_CENTRES:
        final = 225 if code == 224 else code
        words = np.where(time >= 6e-6, measure.ideal_word(final), measure.ideal_word(0))
        write_wrdata(tmp_path / f"step_{code}.dat", {"time": time, **bit_columns(words), "vdd": VDD})
        points.append(f"{code} 5e-06")
    (tmp_path / "step_points.txt").write_text("\n".join(points) + "\n")

    status, figures, error = run("step", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "code 224 ends on 0xee, ideal 0xef" in error

    (tmp_path / "step_224.dat").unlink()
    status, figures, error = run("step", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "step_224.dat" in error


def test_ripple_toggles(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 20e-6, 0.1e-6)
    points = []
    for code in CODE_CENTRES:
        words = np.full(time.shape, measure.ideal_word(code))
        if code == 160:
            words[(time > 12e-6) & (time < 13e-6)] ^= 0x11
        if code == 64:
            words[time < 4e-6] ^= 0x01
        write_wrdata(tmp_path / f"ripple_{code}.dat", {"time": time, **bit_columns(words, style="{}"), "vdd": VDD})
        points.append(f"{code} 5e-6 19e-6")
    (tmp_path / "ripple_points.txt").write_text("\n".join(points) + "\n")

    status, figures, _ = run("ripple", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["toggles"] == "4"
    assert figures["toggles_160"] == "4"
    assert figures["toggles_64"] == "0"

    (tmp_path / "ripple_points.txt").write_text("\n".join(points[:-1]) + "\n")
    status, figures, error = run("ripple", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "ripple_points.txt" in error


def write_ramp(path, indices):
    time = np.arange(len(indices)) * 20e-6
    time = np.repeat(time, 2)[1:]
    words = np.repeat(measure.ideal_word(np.asarray(indices)), 2)[:-1]
    write_wrdata(path, {"time": time + np.arange(time.size) * 1e-12, **bit_columns(words), "v(vdd)": VDD})


def test_ramp_counts(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path / "ramp.dat", list(range(96, 161)))
    status, figures, _ = run("ramp", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures == {"multi_bit_changes": "0", "simultaneous_bits": "0", "code_jumps": "0",
                       "single_bit_steps": "64"}

    write_ramp(tmp_path / "ramp.dat", list(range(96, 128)) + list(range(129, 163)))
    status, figures, _ = run("ramp", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["code_jumps"] == "1"
    assert figures["simultaneous_bits"] == "1"
    assert figures["single_bit_steps"] == "64"


def test_ramp_stuck_fails(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path / "ramp.dat", list(range(96, 160)))
    status, figures, error = run("ramp", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "63 single-bit steps" in error

    write_ramp(tmp_path / "ramp.dat", [128] * 65)
    status, figures, error = run("ramp", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "0 single-bit steps" in error


def write_startup(folder, slow_line, wrong=None, slow=12e-6):
    time = np.arange(0, 110e-6, 0.1e-6)
    points = []
    for delay in (0, 20):
        arrival = delay * 1e-6
        words = np.where(time < arrival + 60e-6, measure.ideal_word(128), measure.ideal_word(32))
        if wrong == delay:
            words[time > arrival + 70e-6] = measure.ideal_word(33)
        lines = {}
        for name in ("vbn", "vbnc", "vbp", "vbpc"):
            settled = arrival + (slow if name == slow_line else 5e-6)
            lines[f"bias_{name}"] = np.interp(time, [arrival, settled], [0.0, 0.9]) + 0.0005
        write_wrdata(folder / f"startup_{delay}.dat", {"time": time, **bit_columns(words), "v(vdd)": VDD, **lines})
        points += [f"{delay} 128 {arrival:.6e} {arrival + 59.5e-6:.6e}", f"{delay} 32 {arrival:.6e} {arrival + 85.5e-6:.6e}"]
    (folder / "startup_points.txt").write_text("\n".join(points) + "\n")


@pytest.mark.parametrize("slow_line", ["vbn", "vbpc"])
def test_startup_figures(tmp_path, monkeypatch, capsys, slow_line):
    write_startup(tmp_path, slow_line)
    status, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["code_errors"] == "0"
    assert figures["word_late_32"] == str(measure.ideal_word(32))
    assert float(figures["bias_settle_present_us"]) == pytest.approx(12 * 0.899 / 0.9, rel=1e-3)
    assert float(figures["bias_settle_late_us"]) == pytest.approx(12 * 0.899 / 0.9, rel=1e-3)


def test_startup_read_too_soon_after_the_bias_lines(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, "vbp", slow=50e-6)
    status, _, error = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "before the read" in error


def test_startup_wrong_code(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, "vbp", wrong=20)
    status, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["code_errors"] == "1"
    assert figures["word_late_32"] == str(measure.ideal_word(33))
    assert figures["word_present_32"] == str(measure.ideal_word(32))


def test_startup_incomplete(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, "vbp")
    points = (tmp_path / "startup_points.txt").read_text().splitlines()
    (tmp_path / "startup_points.txt").write_text("\n".join(points[:3]) + "\n")
    status, figures, error = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "startup_points.txt" in error

    write_startup(tmp_path, "vbp")
    text = (tmp_path / "startup_20.dat").read_text().replace("bias_vbpc ", "vbpc      ", 1)
    (tmp_path / "startup_20.dat").write_text(text)
    status, figures, error = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bias_vbpc" in error


def test_power_through_command_line(tmp_path):
    write_wrdata(tmp_path / "power.dat", {"time": np.array([0.0, 10e-6, 20e-6]), "idd": np.array([1e-3, 1e-4, 2e-4])})
    (tmp_path / "power_points.txt").write_text("10e-6 20e-6\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "inufold.post", "power"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "idd_ua = 150\n"

    (tmp_path / "power_points.txt").write_text("10e-6\n")
    result = subprocess.run([sys.executable, "-m", "inufold.post", "power"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "power_points.txt" in result.stderr


def test_usage_errors(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["dc"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 2
