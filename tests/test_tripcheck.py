# Trip check log and deck tests

import pathlib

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
    monkeypatch.setattr(tripcheck, "run", lambda *args, **options: (dict(KNOWN), 1.0))
    monkeypatch.setattr(tripcheck, "model_trip_mv", lambda *args: (KNOWN["trip_mv"] + 0.4, -0.25))
    status = tripcheck.main(["--tap", "1", "--header", "h", "--netlist", "n", "--folder", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "trip_error_mv = 0.4" in lines
    assert "systematic_mv = -0.25" in lines


def test_model_at_tap_32_needs_slice_0(tmp_path):
    with pytest.raises(tripcheck.TripCheckError, match="slice0_out_mv"):
        tripcheck.model_trip_mv(32, tmp_path / "h", tmp_path / "n", tmp_path, dict(KNOWN))


def test_main_needs_a_tap(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TAP", raising=False)
    with pytest.raises(SystemExit):
        tripcheck.main(["--header", "h", "--netlist", "n", "--folder", str(tmp_path)])
