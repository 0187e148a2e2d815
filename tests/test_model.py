import math

import numpy as np
import pytest

from inufold import measure, model
from inufold.measure import LSB, DataError

CODES = np.arange(1, 256)
REFERENCE = 10e-6


def mirror(gain=1.0, standing=0.0):
    current = np.linspace(0, 10.6e-6, 54)
    return model.Table(current, 2 * gain * current + standing)


def fold():
    difference = np.linspace(-11e-6, 11e-6, 45)
    return model.Table(difference, np.abs(difference))


def chain_with(index=None, **changes):
    cells = [model.Cell.ideal() for _ in range(model.CELLS)]
    if index is not None:
        cells[index] = model.Cell(changes.get("reference", REFERENCE), mirror(changes.get("gain", 1.0)), fold(),
                                  changes.get("offset", 0.0))
    return model.Chain(cells, fixed_delay=model.IDEAL_DELAY)


# records of ideal blocks, with the bank leg of each sample given
def write_records(folder, banks=(10e-6, 10.01e-6, 9.99e-6, 10e-6)):
    current = np.linspace(0, 10.6e-6, 54)
    difference = np.linspace(-11e-6, 11e-6, 45)

    def table(name, columns):
        names = list(columns)
        rows = np.column_stack([np.broadcast_to(np.asarray(columns[key], dtype=float), (len(columns[names[0]]),))
                                for key in names])
        lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")

    for index, bank in enumerate(banks):
        tag = "nominal" if index == 0 else f"sample_{index:02d}"
        table(f"mirrors_{tag}.dat", {"input_current": current,
                                     **{f"doubled_{cell}": 2 * current for cell in range(1, 9)},
                                     **{f"node_{cell}": 0.5 + 1e4 * current for cell in range(1, 9)}})
        table(f"fold_{tag}.dat", {"difference": difference,
                                  **{f"passed_{cell}": np.abs(difference) for cell in range(1, 9)}})
        table(f"cells_{tag}.dat", {"cell": np.arange(1, 9), "reference": np.full(8, REFERENCE),
                                   "offset": np.zeros(8), "bank_leg": np.full(8, bank)})
    table("input.dat", {"input_current": current, "buffered": current, "node_iin": 0.6 + 7e4 * current})
    levels = np.array([0, 1e-6, 10.5e-6])
    table("capacitance.dat", {"input_current": levels, "iin": np.full(3, 3e-12), "grade_a": np.full(3, 50e-12),
                              "grade_b": np.full(3, 25e-12), "grade_c": np.full(3, 4e-12)})
    steps = np.array([1e-9, 1e-7, 1e-5])
    table("delay.dat", {"difference": steps, **{f"rise_{cell}": 1e-14 / steps + 1e-7 for cell in range(1, 9)},
                        **{f"fall_{cell}": 1e-14 / steps + 1e-7 for cell in range(1, 9)}})
    table("noise.dat", {"cell": np.arange(1, 9), "noise": np.full(8, 2e-9), "low_hz": np.ones(8),
                        "high_hz": np.full(8, 1e6)})
    kinds = [(0, 0)] + [(cell, kind) for cell in range(1, 9) for kind in (1, 2, 3)]
    table("groups.dat", {"cell": [cell for cell, _ in kinds], "kind": [kind for _, kind in kinds],
                         "area_um2": [1000.0] * len(kinds), "gm_id": [5.0] * len(kinds)})
    return folder


def test_ideal_chain_has_edges_at_whole_lsb():
    transitions = model.Chain.ideal().transitions()
    assert transitions.shape == (255,)
    assert np.allclose(transitions / LSB, CODES, atol=1e-9)


def test_ideal_chain_reads_ideal_words_at_code_centres():
    chain = model.Chain.ideal()
    words = chain.word((CODES + 0.5) * LSB)
    assert np.array_equal(words, measure.ideal_word(CODES))
    assert chain.word(0.5 * LSB) == 0x7F
    assert chain.missing_codes() == []


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_gain_error_of_cell_1_scales_every_edge(error):
    transitions = chain_with(0, gain=1 + error).transitions()
    assert np.allclose(transitions / LSB, CODES / (1 + error), atol=1e-9)


# the last cell's input moves at 128 times the converter input, falling through edge 1 from full
# range and rising through edge 3
@pytest.mark.parametrize("error", [0.1, -0.1])
def test_gain_error_of_cell_8_moves_its_own_edges(error):
    transitions = chain_with(7, gain=1 + error).transitions() / LSB
    shift = transitions - CODES
    assert np.allclose(shift[CODES % 2 == 0], 0, atol=1e-9)
    odd = CODES[CODES % 2 == 1]
    falling = ((odd - 1) // 2) % 2 == 0
    expected = np.where(falling, 1, -1) * error / (1 + error)
    assert np.allclose(shift[CODES % 2 == 1], expected, atol=1e-9)


@pytest.mark.parametrize("offset", [5e-9, -5e-9])
def test_offset_of_cell_1_moves_the_mid_scale_edge_alone(offset):
    transitions = chain_with(0, offset=offset).transitions()
    shift = transitions - CODES * LSB
    assert shift[127] == pytest.approx(-offset / 2, abs=1e-15)
    assert np.allclose(np.delete(shift, 127), 0, atol=1e-15)


def test_reference_error_of_cell_1_moves_edges_by_known_amounts():
    transitions = chain_with(0, reference=REFERENCE + 39.0625e-9).transitions() / LSB
    assert transitions[127] == pytest.approx(128.5, abs=1e-9)
    assert transitions[0] == pytest.approx(1.5, abs=1e-9)
    assert transitions[254] == pytest.approx(255.5, abs=1e-9)


def test_slow_ramp_changes_one_bit_at_a_time():
    chain = model.Chain.ideal()
    time = np.linspace(0, 2.0, 40001)
    current = 10e-6 - np.abs(10e-6 - 10e-6 * time)
    events = chain.events(time, current)
    words = [chain.word(current[0])] + [word for _, word in events]
    changed = [bin(before ^ after).count("1") for before, after in zip(words, words[1:])]
    assert changed == [1] * 510
    indices = measure.index_from_word(np.array(words))
    assert np.array_equal(indices[:256], np.arange(256))
    assert np.array_equal(indices[255:], np.arange(255, -1, -1))


def test_event_is_the_crossing_plus_the_delay():
    chain = model.Chain.ideal(delay=2e-6)
    time = np.array([0.0, 100e-6])
    current = np.array([127.5, 128.5]) * LSB
    events = chain.events(time, current)
    assert len(events) == 1
    instant, word = events[0]
    assert instant == pytest.approx(50e-6 + 2e-6)
    assert word == measure.ideal_word(128)


def test_input_that_returns_before_the_decision_leaves_the_bit():
    chain = model.Chain.ideal(delay=2e-6)
    time = np.array([0.0, 1e-6, 2e-6])
    current = np.array([127.5, 128.5, 127.5]) * LSB
    assert chain.events(time, current) == []


def test_events_refuse_a_bad_waveform():
    chain = model.Chain.ideal()
    with pytest.raises(DataError):
        chain.events(np.array([0.0, 1.0, 1.0]), np.zeros(3))
    with pytest.raises(DataError):
        chain.events(np.array([0.0, 1.0]), np.array([0.0, math.nan]))


def test_paper_slew_limit_known_answer():
    limit, through = model.paper_slew_limit(model.Chain.ideal(delay=1e-6), 1e-3)
    assert through == pytest.approx(1e-6)
    assert limit == pytest.approx(LSB / 1e-6)


def test_capture_error_counts_codes_behind_the_input():
    time = np.linspace(0, 1e-3, 10001)
    current = np.linspace(0, 10e-6, 10001)
    assert model.capture_error(model.Chain.ideal(delay=1e-9), time, current)[0] == 1
    slow = model.Chain.ideal(delay=10e-6)
    error, instant = model.capture_error(slow, time, current)
    assert error == 3
    assert 0 < instant < 1e-3


def test_noise_referred_to_the_input_known_answer():
    cells = [model.Cell.ideal() for _ in range(model.CELLS)]
    cells[0].noise = 4 * LSB
    cells[1].noise = 8 * LSB
    noise, referred = model.noise_lsb(model.Chain(cells))
    assert noise == pytest.approx(math.sqrt(2 ** 2 + 2 ** 2))
    assert referred[0] == pytest.approx(2 * LSB)


def test_agreement_picks_the_worst_in_both_orders():
    edges = np.concatenate(([np.nan], CODES * LSB))
    measured = edges.copy()
    measured[10] += 0.2 * LSB
    measured[200] -= 0.3 * LSB
    assert model.agreement(edges, measured)[:2] == (pytest.approx(0.3), 200)
    measured[10] += 0.2 * LSB
    assert model.agreement(edges, measured)[:2] == (pytest.approx(0.4), 10)
    with pytest.raises(DataError):
        model.agreement(edges, np.full(256, np.nan))


def test_spread_figures_count_missing_codes():
    edges = np.tile(CODES * LSB, (4, 1))
    edges[1, 254] = 10.1e-6
    edges[2, 100] = edges[2, 99] - 0.1 * LSB
    figures = model.spread_figures(edges, samples=20)
    assert figures["miss_likelihood"] == pytest.approx(0.5)
    assert figures["miss_likelihood_20"] == pytest.approx(1 - 0.5 ** 20)
    assert figures["missing_255_likelihood"] == pytest.approx(0.25)
    assert figures["edge_254_sigma_lsb"] == pytest.approx(0.0)


# edge 51 moves in one draw of four, edge 201 by more in another, then the other way round
@pytest.mark.parametrize("first, second, code", [(0.2, 0.4, 200), (0.4, 0.2, 50)])
def test_spread_figures_pick_the_worst_dnl(first, second, code):
    edges = np.tile(CODES * LSB, (4, 1))
    edges[0, 50] += first * LSB
    edges[1, 200] += second * LSB
    figures = model.spread_figures(edges)
    assert figures["dnl_3sigma_code"] == code
    deviation = np.array([1, 0, 0, 0]) * max(first, second)
    assert figures["dnl_3sigma_lsb"] == pytest.approx(deviation.mean() + 3 * deviation.std())


def test_records_of_ideal_blocks_give_ideal_edges(tmp_path):
    records = model.Records(write_records(tmp_path))
    transitions = records.chain().transitions()
    assert np.allclose(transitions / LSB, CODES, atol=1e-9)
    assert records.samples() == ["sample_01", "sample_02", "sample_03"]


def test_bank_samples_spread_every_edge_in_proportion(tmp_path):
    banks = (10e-6, 10.01e-6, 9.99e-6, 10.005e-6, 9.995e-6)
    monte_carlo = model.MonteCarlo(model.Records(write_records(tmp_path, banks)), draws=20000)
    relative = np.array(banks[1:]) / banks[0] - 1
    spread = monte_carlo.edges()
    assert spread[:, 253].std() / LSB == pytest.approx(254 * relative.std(ddof=1), rel=0.03)
    assert spread[:, 127].std() / LSB == pytest.approx(128 * relative.std(ddof=1), rel=0.03)
    assert monte_carlo.variances(254)[0] == pytest.approx((254 * relative.std(ddof=1)) ** 2, rel=1e-6)
    assert np.all(monte_carlo.variances(254)[1:] == 0)


@pytest.mark.parametrize("name", ["fold_sample_02.dat", "cells_nominal.dat", "delay.dat"])
def test_missing_record_fails(tmp_path, name):
    records = model.Records(write_records(tmp_path))
    (tmp_path / name).unlink()
    with pytest.raises(DataError):
        records.chain("sample_02" if "sample" in name else "nominal")


@pytest.mark.parametrize("name, old, new", [
    ("mirrors_nominal.dat", "doubled_3", "doubled_x"),
    ("fold_nominal.dat", "0.0", "0.0 junk"),
    ("cells_nominal.dat", "1.000000000000e-05", "nan"),
    ("input.dat", "input_current", "input_current input_current"),
])
def test_garbled_record_fails(tmp_path, name, old, new):
    write_records(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DataError):
        model.Records(tmp_path).chain()


def test_cells_record_must_list_every_cell(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "cells_nominal.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError):
        model.Records(tmp_path).chain(dynamics=False)


def test_monte_carlo_needs_three_samples(tmp_path):
    with pytest.raises(DataError):
        model.MonteCarlo(model.Records(write_records(tmp_path, banks=(10e-6, 10.01e-6, 9.99e-6))))


def test_step_to_code_1_settles_after_one_decision():
    settle, words = model.Chain.ideal(delay=1e-6).step_response(np.array([1, 64]))
    assert words[0] == measure.ideal_word(1)
    assert settle[0] == pytest.approx(1e-6, abs=model.STEP_PHASES[0][1])


def test_inversion_coefficient_round_trip():
    for gm_id in (5.0, 12.6, 25.0):
        assert model.gm_id_at(model.inversion_coefficient(gm_id)) == pytest.approx(gm_id)
    assert model.gm_id_at(4 * model.inversion_coefficient(12.6)) < 12.6
    with pytest.raises(DataError):
        model.inversion_coefficient(60.0)


def test_drawn_chain_matches_its_drawn_edges(tmp_path):
    banks = (10e-6, 10.01e-6, 9.99e-6, 10.005e-6)
    monte_carlo = model.MonteCarlo(model.Records(write_records(tmp_path, banks)), draws=5)
    spread = monte_carlo.edges()
    for draw in range(5):
        chain = monte_carlo.chain(draw)
        assert np.allclose(chain.transitions(), spread[draw], rtol=0, atol=1e-6 * LSB)


# only the bank spreads the edges, at gm/Id 5 already, so its sigma must scale by target / spread
def test_allocation_grows_the_only_group_that_spreads(tmp_path):
    banks = (10e-6, 10.004e-6, 9.996e-6, 10.002e-6, 9.998e-6)
    records = model.Records(write_records(tmp_path, banks))
    monte_carlo = model.MonteCarlo(records, draws=1000)
    allocation = model.Allocation(monte_carlo, model.read_groups(records))
    spread = math.sqrt(monte_carlo.variances(254).sum())
    plan = {name: row for name, *row in allocation.solve(0.3 * spread)}
    area, inversion, rho, scale = plan["bank"][1:]
    assert (area, inversion, rho) == (1000.0, 5.0, 1.0)
    assert scale == pytest.approx(0.3, rel=1e-6)
    assert all(row[-1] == pytest.approx(row[-2]) for name, row in plan.items() if name != "bank")


def test_allocation_needs_every_group_record(tmp_path):
    records = model.Records(write_records(tmp_path))
    path = tmp_path / "groups.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError):
        model.read_groups(records)
