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
