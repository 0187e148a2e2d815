import pytest

from inufold import chain_staircase


def test_stair_factor_from_header():
    assert chain_staircase.stair_factor("* tt stair_factor=2.0\n.temp 27\n.param stair_factor=2.0\n") == 2.0


def test_stair_factor_absent():
    assert chain_staircase.stair_factor("* tt\n.temp 27\n.param vdd=1.8\n") == 1.0


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_stair_factor_refused(value):
    with pytest.raises(ValueError):
        chain_staircase.stair_factor(f".param stair_factor={value}\n")


def test_deck_holds_supply_stair_and_record(tmp_path):
    text = chain_staircase.deck(tmp_path / "header.spice", tmp_path / "cells.spice", "1.62", 160e-6, "supply_1.62.dat")
    assert "vsupply supply 0 1.62" in text
    assert f"tran 0.00016 {chain_staircase.STAIRS * 160e-6}" in text
    assert "wrdata supply_1.62.dat input_current" in text
    assert text.splitlines()[0].startswith("*")


def test_segments_cover_the_sweep_once():
    parts = chain_staircase.segments(3)
    assert parts[0][0] == 0
    assert sum(count for _, count in parts) == chain_staircase.STAIRS
    for (first, count), (following, _) in zip(parts, parts[1:]):
        assert first + count == following


def test_segment_reads_its_own_stairs(tmp_path):
    text = chain_staircase.deck(tmp_path / "h", tmp_path / "n", 1.8, 1e-4, "part.dat", 2000, 1000)
    start = chain_staircase.WARM_STAIRS * 1e-4
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    step, stop, first = (float(word) for word in tran[0].split()[1:])
    assert first == pytest.approx(start + chain_staircase.OVERLAP * 1e-4)
    assert round((stop - first) / step) + 1 == 1000
    assert f"{2000 - chain_staircase.OVERLAP} * min(1, time /" in text


def test_segment_below_the_overlap_refused(tmp_path):
    with pytest.raises(ValueError):
        chain_staircase.deck(tmp_path / "h", tmp_path / "n", 1.8, 1e-4, "part.dat", 8, 100)
