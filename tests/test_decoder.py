# Staircase decoder tests

import pathlib

import pytest

from emeref import decoder
from staircase_records import write_record

CASES = pathlib.Path(__file__).parent / "cases"


def run(path, capsys):
    status = decoder.main([str(path)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, output


def test_ideal_staircase_reads_every_centre(tmp_path, capsys):
    codes = list(range(8, 16))
    status, figures, output = run(write_record(tmp_path / "record.txt", codes), capsys)
    assert status == 0
    assert figures["codes_wrong"] == 0
    assert figures["max_code_error"] == 0
    for code in codes:
        assert f"centre {code:2d} reads {code:2d}" in output


def test_wrong_codes_are_counted(tmp_path, capsys):
    codes = list(range(16, 24))
    status, figures, output = run(write_record(tmp_path / "record.txt", codes, errors={2: 1, 5: -1}), capsys)
    assert status == 0
    assert figures["codes_wrong"] == 2
    assert "centre 18 reads 19" in output
    assert "centre 21 reads 20" in output


@pytest.mark.parametrize("errors", [{1: 1, 4: -2}, {1: -2, 4: 1}])
def test_largest_code_error_in_both_orders(tmp_path, capsys, errors):
    status, figures, _ = run(write_record(tmp_path / "record.txt", list(range(24, 32)), errors=errors), capsys)
    assert figures["max_code_error"] == 2


@pytest.mark.parametrize("held", [[0.4, -0.9, 0, 0, 0, 0, 0, 0], [-0.9, 0.4, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0.9, -0.4]])
def test_largest_hold_error_in_both_orders(tmp_path, capsys, held):
    _, figures, _ = run(write_record(tmp_path / "record.txt", list(range(40, 48)), hold_errors_mv=held), capsys)
    assert figures["hold_error_mv"] == pytest.approx(0.9, abs=1e-3)


def test_msb_is_read_after_the_hold_edge(tmp_path, capsys):
    # d0 is flipped 10 ns after the rising edge, so a read after the wrong edge gets every MSB wrong
    codes = list(range(28, 36))
    status, figures, output = run(write_record(tmp_path / "record.txt", codes), capsys)
    assert figures["codes_wrong"] == 0
    assert "centre 35 reads 35" in output


def test_lsb_bits_are_read_after_the_rising_edge(tmp_path, capsys):
    # 20 ns after the hold edge the LSB slices still show the previous conversion
    status, figures, output = run(write_record(tmp_path / "record.txt", list(range(0, 8))), capsys)
    assert figures["codes_wrong"] == 0
    assert "centre  7 reads  7" in output


def test_longer_track_phase_moves_the_reads(tmp_path, capsys):
    status, figures, _ = run(write_record(tmp_path / "record.txt", list(range(48, 56)), duty=0.55), capsys)
    assert figures["codes_wrong"] == 0


def test_msb_comes_from_d0_not_d31(tmp_path, capsys):
    # Above mid-scale d0 is 1 while d31 is 0 for codes 32 to 62
    status, figures, output = run(write_record(tmp_path / "record.txt", list(range(32, 40))), capsys)
    assert figures["codes_wrong"] == 0
    assert "centre 32 reads 32" in output


def test_bubble_is_corrected_in_thermometer_order(tmp_path, capsys):
    # A stuck top slice over code 2 is voted out only when d1 is taken as the lowest tap
    bubbled = [1, 1] + [0] * 28 + [1]
    record = write_record(tmp_path / "record.txt", list(range(0, 8)), bits_override={2: bubbled})
    status, figures, output = run(record, capsys)
    assert "centre  2 reads  2" in output
    assert decoder.thermometer_count(bubbled) == 2
    assert decoder.thermometer_count(bubbled[::-1]) == 3


def test_columns_are_found_by_name(tmp_path, capsys):
    record = write_record(tmp_path / "straight.txt", list(range(56, 64)))
    names = open(record).readline().split()
    shuffled = [names[0]] + names[:0:-1]
    status, figures, output = run(write_record(tmp_path / "shuffled.txt", list(range(56, 64)), columns=shuffled), capsys)
    assert figures["codes_wrong"] == 0
    assert "centre 63 reads 63" in output


def test_power_adds_both_supplies_and_the_ladder(tmp_path, capsys):
    # 1.2 V at 1 mA, 3.3 V at 0.5 mA, 1.0 V at 125 uA out and 0.2 V at 125 uA in
    _, figures, _ = run(write_record(tmp_path / "record.txt", list(range(8, 16))), capsys)
    assert figures["power_mw"] == pytest.approx(1.2 + 1.65 + 0.125 - 0.025, rel=1e-6)


def test_missing_record_fails(tmp_path, capsys):
    status, figures, _ = run(tmp_path / "absent.txt", capsys)
    assert status != 0
    assert not figures


@pytest.mark.parametrize("case", ["garbled_value.txt", "short_row.txt", "no_header.txt", "no_clock.txt", "backwards.txt"])
def test_garbled_record_fails(capsys, case):
    status, figures, _ = run(CASES / case, capsys)
    assert status != 0
    assert not figures


def test_record_cut_before_the_last_read_fails(tmp_path, capsys):
    record = write_record(tmp_path / "record.txt", list(range(8, 16)))
    lines = open(record).read().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[: len(lines) - 120]) + "\n")
    status, figures, _ = run(tmp_path / "cut.txt", capsys)
    assert status != 0
    assert not figures
