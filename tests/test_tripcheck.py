# Trip check log and deck tests

import pathlib

import numpy as np
import pytest

from emeref import tripcheck

CASES = pathlib.Path(__file__).parent / "cases"
KNOWN = {"trip_mv": 0.5, "tap_node_mv": 0.6054, "held_msb_mv": -0.219, "held_lsb_mv": -0.2148, "kick_mv": 2.0782, "ones": 0}


def known_log():
    return (CASES / "tripcheck_known.log").read_text()


def test_known_log_gives_its_figures():
    figures = tripcheck.parse(known_log())
    assert figures == pytest.approx(KNOWN, abs=1e-9)


def test_missing_figure_raises():
    text = "".join(line for line in known_log().splitlines(keepends=True) if not line.startswith("kick_mv"))
    with pytest.raises(tripcheck.TripCheckError, match="kick_mv is missing"):
        tripcheck.parse(text)


def test_garbled_number_raises():
    text = known_log().replace("held_lsb_mv = ", "held_lsb_mv = 0.2x")
    with pytest.raises(tripcheck.TripCheckError, match="held_lsb_mv is not a number"):
        tripcheck.parse(text)


def test_failed_bisection_raises():
    with pytest.raises(tripcheck.TripCheckError, match="no trip point"):
        tripcheck.parse((CASES / "tripcheck_no_trip.log").read_text())


def test_ngspice_error_raises():
    text = known_log().replace("Using KLU", "Error: no such vector v(xdut.t99)\nUsing KLU")
    with pytest.raises(tripcheck.TripCheckError, match="ngspice reported"):
        tripcheck.parse(text)


def test_failed_measure_raises():
    text = known_log().replace("Using KLU", " meas tran t_lsb when v(xdut.stb_lsb)=half rise=1 td=3e-08 failed!\nUsing KLU")
    with pytest.raises(tripcheck.TripCheckError, match="ngspice reported"):
        tripcheck.parse(text)


def test_count_of_ones_out_of_range_raises():
    text = known_log().replace("ones = 0", "ones = 32")
    with pytest.raises(tripcheck.TripCheckError, match="ones"):
        tripcheck.parse(text)


def test_deck_sets_tap_after_the_bench_default(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    deck = tripcheck.compose(33, header, netlist, step_max="20p").splitlines()
    assert deck[0] == tripcheck.BENCH.read_text().splitlines()[0]
    assert deck[1] == f".include {header.resolve()}"
    assert deck[2] == f".include {netlist.resolve()}"
    assert deck.index(".param tap=33") > deck.index(".param tap=32")
    assert deck.index(".param step_max=20p") > deck.index(".param step_max=1n")
    assert deck[-1] == ".end"
    assert deck.count(".end") == 1

    # every include of the bench resolves from anywhere
    for line in deck[3:]:
        if line.startswith(".include"):
            assert pathlib.Path(line.split()[1]).is_file()


def test_tap_outside_the_row_is_refused(tmp_path):
    with pytest.raises(tripcheck.TripCheckError, match="tap 2"):
        tripcheck.run(2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_main_fails_when_the_model_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tripcheck, "run", lambda *args, **options: (dict(KNOWN), 1.0))

    def broken(*args, **options):
        raise tripcheck.blocks.BlockError("ladder_nominal.sp failed")

    monkeypatch.setattr(tripcheck.blocks.Runner, "run", broken)
    status = tripcheck.main(["--tap", "1.0", "--header", "h", "--netlist", "n", "--folder", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 1
    assert f"trip_mv = {KNOWN['trip_mv']:.6g}" in output.out.splitlines()
    assert "trip_error_mv" not in output.out
    assert "model block simulation" in output.err


def test_main_forms_the_error_from_the_model(tmp_path, monkeypatch, capsys):
    print("trip error from the model's own trip point, with the same-run term beside it")
    monkeypatch.setattr(tripcheck, "run", lambda *args, **options: (dict(KNOWN), 1.0))
    monkeypatch.setattr(tripcheck, "model_trip", lambda *args: (KNOWN["trip_mv"] + 0.4, -0.25, 0.1, [6.6] * 3, 2.0))
    status = tripcheck.main(["--tap", "1", "--header", "h", "--netlist", "n", "--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "trip_error_mv = 0.4" in lines
    assert "systematic_mv = -0.25" in lines
    assert f"same_run_systematic_mv = {-KNOWN['held_lsb_mv'] - 0.1 * KNOWN['kick_mv']:.6g}" in lines


def test_same_run_term_at_tap_32_needs_slice_0():
    with pytest.raises(tripcheck.TripCheckError, match="slice0_out_mv"):
        tripcheck.same_run_systematic_mv(32, dict(KNOWN), 0.005, [6.6] * 3)


@pytest.mark.parametrize("tap, codes", [(1, [0.5, 16.5, 32.5]), (8, [0.5, 16.5, 32.5, 47.5]), (16, [0.5, 16.5, 47.5]),
                                        (31, [16.5, 31.5, 63.5]), (32, [31.5, 32.5]), (33, [0.5, 32.5, 47.5]),
                                        (48, [47.5, 63.5]), (63, [16.5, 31.5, 47.5, 63.5])])
def test_level_codes_bracket_the_tap(tap, codes):
    print(f"levels that the model reads at tap {tap}")
    assert tripcheck.level_codes(tap) == codes


def fake_blocks(monkeypatch, sign):
    """Block results without ngspice: a ladder of equal segments, fixed offsets and a held error of 1 mV per volt."""
    segments = np.full(64, 100.0)
    monkeypatch.setattr(tripcheck.blocks, "ladder_nominal", lambda runner: (segments, None))
    monkeypatch.setattr(tripcheck.blocks, "preamp_nominal", lambda runner, temperature: (None, [6.6] * 3, None, None, None, 3.3))
    monkeypatch.setattr(tripcheck.blocks, "offset_nominal", lambda runner: ([0.1e-3, 0.2e-3, 0.3e-3], 0.05))

    def conversions(runner, gain, codes, step):
        assert not step
        results = {}
        for code in codes:
            level = tripcheck.blocks.VREFN + code * tripcheck.blocks.LSB
            results[(tripcheck.blocks.level_name(code), 0)] = {
                "code": code, "read": int(code), "ones": tripcheck.blocks.ones_of(code), "level": level,
                "lsb": sign * 1e-3 * level, "msb": sign * 0.5e-3 * level, "kick": 2e-3, "residue": 0.1e-3}
        return results

    monkeypatch.setattr(tripcheck.blocks, "conversions", conversions)


@pytest.mark.parametrize("tap", [1, 31, 32, 63])
def test_sign_flipped_held_error_moves_the_model_trip_point(tmp_path, monkeypatch, tap):
    print(f"model trip point at tap {tap} with the held-error table as run and with its sign flipped")
    fake_blocks(monkeypatch, 1)
    kept, *_ = tripcheck.model_trip(tap, tmp_path / "h", tmp_path / "n", tmp_path)
    fake_blocks(monkeypatch, -1)
    flipped, *_ = tripcheck.model_trip(tap, tmp_path / "h", tmp_path / "n", tmp_path)
    level = tripcheck.blocks.VREFN + tap * tripcheck.blocks.LSB
    expected = 2 * (0.5e-3 if tap == 32 else 1e-3) * level * 1e3
    print(f"{kept:+.4f} mV as run, {flipped:+.4f} mV flipped, {flipped - kept:+.4f} mV against {expected:+.4f} mV")
    assert flipped - kept == pytest.approx(expected, rel=0.01)


def test_main_needs_a_tap(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TAP", raising=False)
    with pytest.raises(SystemExit):
        tripcheck.main(["--header", "h", "--netlist", "n", "--folder", str(tmp_path)])
