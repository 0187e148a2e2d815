import pytest

from inufold import capture
from inufold.capture import CaptureError, Clock, Sample

# rising edges at 100, 1100, ... ps, released 250 ps after the edge at 1100
CLOCK = Clock(1000, 100, 8)
RESETS = [(0, 0), (1350, 1)]
APERTURE = 200
WINDOW = 8

# word of code 5 from the start and of code 6 from 3600 ps
CODE_5 = 0b01111000
CODE_6 = 0b01111010
WORDS = [(0, CODE_5), (3600, CODE_6)]

# d at the third edge past release reaches code after the fifth and stable rises a clock later
GOOD = [
    ("r", 1, "0", 0, "0"),
    ("c", 600, "0", 0, "0"),
    ("c", 1600, "1", 0, "0"),
    ("c", 2600, "1", 0, "0"),
    ("c", 3600, "1", 0, "0"),
    ("c", 4600, "1", 5, "0"),
    ("c", 5600, "1", 5, "1"),
    ("c", 6600, "1", 6, "0"),
    ("c", 7600, "1", 6, "1"),
]


def samples(rows):
    return [Sample(kind, time, reset, format(code, "08b") if isinstance(code, int) else code, stable)
            for kind, time, reset, code, stable in rows]


def replaced(time, code=None, stable=None):
    rows = []
    for row in GOOD:
        if row[1] == time:
            row = (row[0], row[1], row[2], row[3] if code is None else code, row[4] if stable is None else stable)
        rows.append(row)
    return samples(rows)


def run(rows, words=WORDS, resets=RESETS):
    return capture.check(CLOCK, words, resets, rows, APERTURE, WINDOW)


def sample_file(path, rows, count=None):
    lines = [f"{kind} {time} {reset} {code} {stable}\n" for kind, time, reset, code, stable in rows]
    path.write_text("".join(lines) + f"done {len(rows) if count is None else count}\n")
    return path


# words and codes

def test_gray_word_of_literal_codes():
    assert capture.gray_word(0) == 0x7F
    assert capture.gray_word(128) == 0xBF
    assert capture.gray_word(5) == CODE_5
    assert capture.gray_word(6) == CODE_6


# checks of the samples

def test_known_answer_has_no_failure():
    result = run(samples(GOOD))
    assert (result.failures, result.reset_unknowns, result.samples) == (0, 0, 9)


# the wrong code also leaves the next clock's stable without an agreement
def test_wrong_code_fails():
    assert run(replaced(6600, code=7)).failures == 2


def test_code_one_clock_early_fails():
    assert run(replaced(3600, code=5)).failures == 1


def test_stable_with_the_first_code_fails():
    assert run(replaced(4600, stable="1")).failures == 1
    assert run(replaced(3600, stable="1")).failures == 1


def test_stable_in_reset_fails():
    assert run(replaced(600, stable="1")).failures == 1
    assert run(replaced(1, stable="1")).failures == 1


def test_stable_missing_after_agreement_fails():
    assert run(replaced(7600, stable="0")).failures == 1
    assert run(replaced(5600, stable="0")).failures == 1


def test_stable_after_change_fails():
    assert run(replaced(6600, stable="1")).failures == 1


def test_edge_within_aperture_allows_either_word():
    words = [(0, CODE_5), (4100 - APERTURE, CODE_6)]
    new = run(samples(GOOD), words)
    old = run(samples(GOOD[:7] + [("c", 6600, "1", 5, "1"), ("c", 7600, "1", 6, "0")]), words)
    assert (new.failures, new.aperture_samples) == (0, 1)
    assert (old.failures, old.aperture_samples) == (0, 1)


def test_edge_outside_aperture_allows_new_word_only():
    words = [(0, CODE_5), (4100 - APERTURE - 1, CODE_6)]
    old = samples(GOOD[:7] + [("c", 6600, "1", 5, "1"), ("c", 7600, "1", 6, "0")])
    assert run(old, words).failures == 1
    assert run(samples(GOOD), words).failures == 0


def test_unknown_about_reset_counts_apart_from_failures():
    result = run(replaced(2600, code="0000x000"))
    assert (result.failures, result.reset_unknowns) == (0, 1)
    result = run(replaced(1, stable="z"))
    assert (result.failures, result.reset_unknowns) == (0, 1)


def test_unknown_after_window_is_a_failure():
    result = capture.check(CLOCK, WORDS, RESETS, replaced(7600, code="xxxxxxxx"), APERTURE, 4)
    assert (result.failures, result.reset_unknowns) == (1, 0)


def test_release_on_a_rising_edge_is_refused():
    with pytest.raises(CaptureError, match="aperture"):
        run(samples(GOOD), resets=[(0, 0), (1100 + APERTURE, 1)])


def test_stimulus_must_start_in_reset():
    with pytest.raises(CaptureError, match="start with reset"):
        run(samples(GOOD), resets=[(0, 1)])


def test_unknown_input_after_release_is_refused():
    with pytest.raises(CaptureError, match="unknown"):
        run(samples(GOOD), words=[(0, "xxxxxxxx")])


def test_missing_clock_sample_is_refused():
    with pytest.raises(CaptureError, match="7 clock samples for 8 clocks"):
        run(samples(GOOD[:-1]))


def test_sample_off_the_falling_edge_is_refused():
    with pytest.raises(CaptureError, match="falling edge"):
        run(samples(GOOD[:3] + [("c", 2601, "1", 0, "0")] + GOOD[4:]))


# stimulus

def test_span_words_fold_earlier_edges_into_the_first_word():
    events = [(1e-6, 1), (2e-6, 3), (3.5e-6, 2)]
    assert capture.span_words(events, 0, 2.5e-6, 4e-6) == [(0, 3), (1000000, 2)]
    assert capture.span_words(events, 0, 0.0, 3e-6) == [(0, 0), (1000000, 1), (2000000, 3)]


def test_span_words_refuse_edges_out_of_order():
    with pytest.raises(CaptureError, match="order"):
        capture.span_words([(2e-6, 1), (1e-6, 3)], 0, 0.0, 3e-6)


def test_stimulus_file(tmp_path):
    path = tmp_path / "stimulus.txt"
    capture.write_stimulus(path, [(0, "xxxxzzzz"), (700, 0x7F)], [(0, 0), (700, 1)])
    assert path.read_text() == "0 1 0\n0 0 xxxxzzzz\n700 1 1\n700 0 01111111\n"


def test_stimulus_refuses_a_wide_word(tmp_path):
    with pytest.raises(CaptureError):
        capture.write_stimulus(tmp_path / "stimulus.txt", [(0, 256)], [(0, 0)])


# icarus samples

def test_read_samples(tmp_path):
    path = sample_file(tmp_path / "samples.txt", [("r", 1, 0, "00000000", 0), ("c", 600, 1, "0000x101", "z")])
    rows = capture.read_samples(path)
    assert rows[1] == Sample("c", 600, "1", "0000x101", "z")
    assert not rows[0].unknown and rows[1].unknown


def test_missing_samples_fail(tmp_path):
    with pytest.raises(CaptureError, match="cannot be read"):
        capture.read_samples(tmp_path / "none.txt")


def test_empty_run_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("")
    with pytest.raises(CaptureError, match="closing count"):
        capture.read_samples(path)
    path.write_text("done 0\n")
    with pytest.raises(CaptureError, match="0 samples"):
        capture.read_samples(path)


def test_cut_off_run_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("c 600 1 00000000 0\n")
    with pytest.raises(CaptureError, match="closing count"):
        capture.read_samples(path)
    with pytest.raises(CaptureError, match="closing count of 3"):
        capture.read_samples(sample_file(path, [("c", 600, 1, "00000000", 0)], count=3))


@pytest.mark.parametrize("line", ["c 600 1 0000000 0", "c 600 1 00000000", "c six 1 00000000 0",
                                  "q 600 1 00000000 0", "c 600 1 00000002 0"])
def test_garbled_sample_fails(tmp_path, line):
    path = tmp_path / "samples.txt"
    path.write_text(f"{line}\ndone 1\n")
    with pytest.raises(CaptureError, match="garbled"):
        capture.read_samples(path)
