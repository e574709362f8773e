# Logic bench vector tests

import numpy as np
import pytest

from emeref import logic, model, vectors
from emeref.decoder import code_centre


def flipped(word, *bits):
    for bit in bits:
        word ^= 1 << bit
    return word


def test_clean_thermometer_gives_its_code():
    for code in range(64):
        assert vectors.encode(vectors.thermometer(code)) == code


def test_isolated_single_bubble_is_corrected():
    for code in range(64):
        clean = vectors.thermometer(code)
        padded = [1, 1] + [(clean >> j) & 1 for j in range(1, 32)] + [0, 0]
        # A bubble next to the step joins it, so only bits two or more from the step count
        for bit in range(1, 32):
            if len(set(padded[bit - 1:bit + 4])) == 1:
                assert vectors.encode(flipped(clean, bit)) == code


def test_padding_and_double_bubble():
    # d1 alone sees the 1 below it, d31 alone the 0 above it
    assert vectors.encode(flipped(0, 1)) == 1
    assert vectors.encode(flipped(0, 31)) == 0
    # Two zeros side by side among ten ones stay, and the count drops by two
    assert vectors.encode(flipped(vectors.thermometer(10), 4, 5)) == 8


def test_every_staircase_centre_gives_its_own_code():
    ideal = vectors.ideal_transitions()
    assert ideal == pytest.approx([0.2 + k * 0.0125 for k in range(1, 64)], abs=1e-12)
    for code in range(64):
        word = vectors.raw_word(code_centre(code), ideal)
        assert word == vectors.thermometer(code)
        assert vectors.encode(word) == code


def test_forced_half_sets_the_lsb_bits():
    ideal = vectors.ideal_transitions()
    level = code_centre(45)
    assert vectors.raw_word(level, ideal, 0) == 0xFFFFFFFF
    assert vectors.raw_word(level, ideal, 1) == vectors.thermometer(45)
    assert vectors.raw_word(code_centre(12), ideal, 1) == 0


def test_encoder_agrees_with_the_model_on_the_sine():
    trips = vectors.drawn_transitions()
    levels = model.sine_inputs(vectors.IDEAL)
    codes = model.convert(trips[None, :], levels)[0]
    assert [vectors.encode(vectors.raw_word(level, trips)) for level in levels] == list(codes)


def test_mismatch_leaves_some_sine_codes_wrong():
    trips = vectors.drawn_transitions()
    ideal = vectors.ideal_transitions()
    levels = model.sine_inputs(vectors.IDEAL)
    wrong = sum(vectors.encode(vectors.raw_word(level, trips)) != vectors.encode(vectors.raw_word(level, ideal))
                for level in levels)
    assert 0 < wrong < len(levels) // 4
    assert np.abs(trips - ideal).max() < 0.5 * 0.0125


def test_read_shifts_the_forced_word_out_d0_first():
    ideal = vectors.ideal_transitions()
    rows = vectors.read_rows(ideal, 45, 1)
    results = vectors.expect(rows)
    forced = vectors.thermometer(45)
    load = next(index for index, row in enumerate(rows) if row[0]) + 1
    assert [results[load + bit][1] for bit in range(32)] == [(forced >> bit) & 1 for bit in range(32)]
    assert sum(1 for row in rows if row[0]) == 33


def test_msb_force_needs_test_mode():
    rows = [(0, 1, 0, 0), (1, 1, 0, 0), (1, 0, 0, 0), (0, 1, 0, 0)]
    assert [result[2:] for result in vectors.expect(rows)] == [(0, 0), (1, 1), (1, 0), (0, 0)]


def test_writer_rows_and_dont_cares(tmp_path):
    counts = vectors.write_vectors(str(tmp_path), log=lambda text: None)
    assert set(counts) == set(vectors.SETS)
    for name, count in counts.items():
        lines = (tmp_path / f"{name}.hex").read_text().splitlines()
        assert len(lines) == count
        assert all(len(line.split()) == 8 for line in lines)
        assert lines[0].split()[4:6] == ["xx", "x"]
        assert "x" not in "".join(line.split()[4] for line in lines[1:])


def test_bench_log_without_its_count_fails():
    with pytest.raises(logic.LogicError, match="no failures"):
        logic.parse("rows = 10\nchecks = 80\nread_errors = 0\n", ("read_errors", "rows", "checks", "failures"))
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.parse("checks = 8\nunknown_outputs = x\n", ("checks", "unknown_outputs"))
    with pytest.raises(logic.LogicError, match="cannot open"):
        logic.parse("error: cannot open sine.hex\nchecks = 8\nunknown_outputs = 0\n", ("checks", "unknown_outputs"))
