# Staircase centre table tests

import pathlib

from emeref import centres
from staircase_records import write_record

CASES = pathlib.Path(__file__).parent / "cases"
ERRORS = {2: {3: 1}, 6: {0: -1}}
HELD_MV = {1: [0.25, -0.5, 0, 0, 0, 0, 0, 1.125], 7: [0, 0, 0, 0, -2.0, 0, 0, 0]}


def write_segments(folder, segments=range(8)):
    for segment in segments:
        codes = list(range(8 * segment, 8 * segment + 8))
        path = folder / f"tt_segment_{segment}.0" / "staircase.txt"
        path.parent.mkdir(parents=True)
        write_record(path, codes, errors=ERRORS.get(segment), hold_errors_mv=HELD_MV.get(segment))


def test_table_matches_the_known_answer(tmp_path, capsys):
    print("writing eight synthetic segment records")
    write_segments(tmp_path)
    status = centres.main([str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0
    expected = (CASES / "centres_known.txt").read_text()
    assert expected in output
    assert "2 of 64 centres read wrong" in output


def test_missing_record_fails(tmp_path, capsys):
    print("writing seven of eight segment records")
    write_segments(tmp_path, [0, 1, 2, 3, 5, 6, 7])
    status = centres.main([str(tmp_path)])
    captured = capsys.readouterr()
    assert status != 0
    assert "segment 4" in captured.err
    assert "centre  input" not in captured.out


def test_record_of_the_wrong_segment_fails(tmp_path, capsys):
    print("writing a record of segment 1 in the folder of segment 0")
    write_segments(tmp_path, range(1, 8))
    path = tmp_path / "tt_segment_0.0" / "staircase.txt"
    path.parent.mkdir()
    write_record(path, list(range(8, 16)))
    status = centres.main([str(tmp_path)])
    assert status != 0
    assert "in place of" in capsys.readouterr().err


def test_watch_reports_each_segment_once(tmp_path, capsys):
    print("writing eight post logs, segment 2 with a wrong code")
    for segment in range(8):
        folder = tmp_path / f"tt_segment_{segment}.0"
        folder.mkdir()
        (folder / "post.log").write_text(f"codes_wrong = {int(segment == 2)}\nhold_error_mv = 1.0\npower_mw = 5.49\n")
    assert centres.watch(str(tmp_path), "tt", poll_seconds=0) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("segment")]
    assert len(lines) == 8
    assert any(line.startswith("segment 2 ") and "codes_wrong 1" in line for line in lines)


def test_watch_reports_a_missing_segment_once_the_run_is_done(tmp_path, capsys):
    print("writing seven post logs and the done file")
    for segment in range(8):
        if segment == 3:
            continue
        folder = tmp_path / f"tt_segment_{segment}.0"
        folder.mkdir()
        (folder / "post.log").write_text("codes_wrong = 0\n")
    done = tmp_path / "done"
    done.write_text("")
    assert centres.watch(str(tmp_path), "tt", poll_seconds=0, done_file=str(done)) == 1
    output = capsys.readouterr().out
    assert "segment 3 at tt: no post log" in output
    assert output.count(" ended after ") == 7
