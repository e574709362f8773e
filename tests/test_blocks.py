# Model block output tests

import pathlib

import numpy as np
import pytest

from emeref import blocks

CASES = pathlib.Path(__file__).parent / "cases"


def test_operating_point_raw_is_read():
    plots = blocks.read_raw(CASES / "blocks_op_raw.txt")
    assert len(plots) == 1
    name, vectors = plots[0]
    assert name == "Operating Point"
    assert blocks.node(vectors, "l0_t1") == pytest.approx(0.213125)
    assert blocks.node(vectors, "vrefp_source") == pytest.approx(1.0)


def test_sweep_raw_keeps_points_in_order():
    _, vectors = blocks.read_raw(CASES / "blocks_sweep_raw.txt")[0]
    assert list(vectors["v(xs0.pre_p)"]) == pytest.approx([0.44, 0.43])
    assert list(vectors["v(xs0.pre_m)"]) == pytest.approx([0.45, 0.46])


@pytest.mark.parametrize("case", ["blocks_truncated_raw.txt", "blocks_garbled_raw.txt", "no_such_raw.txt"])
def test_broken_raw_fails(case):
    with pytest.raises(blocks.BlockError):
        blocks.read_raw(CASES / case)


def test_missing_node_fails():
    _, vectors = blocks.read_raw(CASES / "blocks_op_raw.txt")[0]
    with pytest.raises(blocks.BlockError):
        blocks.node(vectors, "l0_t2")


def test_figures_are_read_from_a_log():
    figures = blocks.read_figures((CASES / "blocks_search_log.txt").read_text(), "search")
    assert figures["kick_step"] == pytest.approx(0.00265)
    assert blocks.bisection_result(figures, "o0", 0.2075, 0.2175, 11) == pytest.approx(0.2125)
    with pytest.raises(blocks.BlockError):
        blocks.need(figures, "o1_lo")


@pytest.mark.parametrize("text", ["search o0_lo = 0.21x", "search o0_lo = "])
def test_garbled_figure_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.need(blocks.read_figures(text, "search"), "o0_lo")


def test_nan_figure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.need(blocks.read_figures("conv hold_msb_0 = nan", "conv"), "hold_msb_0")


@pytest.mark.parametrize("lo, hi, highs", [(0.2075, 0.2076, 5), (0.2174, 0.2175, 5), (0.21, 0.211, 0), (0.21, 0.211, 11)])
def test_dead_search_fails(lo, hi, highs):
    figures = {"o0_lo": lo, "o0_hi": hi, "o0_highs": highs}
    with pytest.raises(blocks.BlockError):
        blocks.bisection_result(figures, "o0", 0.2075, 0.2175, 11)


def test_mismatch_header_swaps_sections_and_sets_seed(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n.LIB dio_tt\n.ENDL dio_tt\n")
    header = f"* tt\n.lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1 rshunt=1e12\n.temp 25\n"
    text = blocks.mismatch_header(header, 7)
    assert f".lib {library} mos_tt_mismatch" in text
    assert f".lib {library} dio_tt\n" in text
    assert "seed=1" not in text
    assert "rshunt=1e12" in text
    assert text.strip().endswith(".option seed=7")


SLICE = """.subckt slice vhold tlo thi sel selb stb stbb vbias d vdd vddh vss
X0 x2_tail vhold pre_m vddh sg13_hv_pmos ad=1p w=5.5u l=0.5u
X11 pre_m net_12 vss rppd l=73u w=1u
X30 tlo sel ref_main vss sg13_lv_nmos w=2u l=0.5u
X40 x4_tail pre_p x4_nodem vdd sg13_lv_pmos w=3u l=0.5u
X56 x4_tail pre_m x4_nodep vdd sg13_lv_pmos w=3u l=0.5u
X72 vdd stbb x4_tail vdd sg13_lv_pmos w=4u l=0.13u
Cw1 pre_p x2_tail 16f
Cw2 pre_p pre_m 11f
Cw3 net_12 vhold 1f
Rfloat0 net_12 0 1e15
.ends slice
"""


def test_latch_cell_keeps_the_latch_alone():
    cell = blocks.latch_cell(SLICE)
    lines = cell.splitlines()
    assert lines[0] == ".subckt latch_alone pre_p pre_m stb stbb d vdd vss"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X40", "X56", "X72"]
    assert "Cw1 pre_p vss 16f" in lines
    assert "Cw2 pre_p pre_m 11f" in lines
    assert not any(line.startswith(("Cw3", "Rfloat")) for line in lines)


def test_latch_cell_without_its_input_pair_fails():
    with pytest.raises(blocks.BlockError):
        blocks.latch_cell(SLICE.replace("pre_p x4_nodem", "inp x4_nodem"))


def test_preamp_share_has_the_sign_of_the_trip_point():
    # Slice 0 has +2 mV of output at the tap, slice 1 -1 mV, both with a gain of 5, so slice 0 trips
    # 0.4 mV below its tap and slice 1 0.2 mV above.
    count = len(blocks.OFFSET_CM)
    vectors = {}
    for k, (offset_out, gain) in enumerate([(2e-3, 5.0), (-1e-3, 4.0)]):
        out = np.array([offset_out] * count + [offset_out + gain * 1e-3] * count)
        vectors[f"v(xs{k}.pre_p)"] = 0.45 + out / 2
        vectors[f"v(xs{k}.pre_m)"] = 0.45 - out / 2
    shares, gains, common = blocks.preamp_figures(vectors, 2, "s", quiet=True)
    assert shares[0] == pytest.approx([-0.4e-3, 0.25e-3])
    assert gains[0] == pytest.approx(4.5)
    assert common[0] == pytest.approx(0.45)


def test_preamp_sweep_with_missing_points_fails():
    vectors = {"v(xs0.pre_p)": np.array([0.45, 0.44]), "v(xs0.pre_m)": np.array([0.45, 0.46])}
    with pytest.raises(blocks.BlockError):
        blocks.preamp_figures(vectors, 1, "s", quiet=True)


def test_conversion_input_moves_after_the_lsb_decisions():
    text = blocks.conversion_input([0.5, 63.5], 0.45)
    values = [float(word) for word in text.split()]
    assert values[:2] == [0, pytest.approx(0.20625)]
    assert values[2:4] == [pytest.approx(40.5e-9), pytest.approx(0.20625)]
    assert values[4:6] == [pytest.approx(40.7e-9), pytest.approx(0.99375)]


@pytest.mark.parametrize("code, ones", [(0.5, 0), (16.5, 16), (31.5, 31), (32.5, 0), (47.5, 15), (63.5, 31)])
def test_latch_start_matches_the_code(code, ones):
    # Each line is an .ic of the 32 d outputs or of their complements
    first, second = blocks.conversion_start(code).splitlines()
    high = [word.split("=")[0] for word in first.split()[1:] if word.endswith("{vdd}")]
    assert ("v(d0)" in high) == (code >= 32)
    assert len(high) == ones + (code >= 32)
    assert second.count("=0") == ones + (code >= 32)


def test_load_cell_keeps_the_hold_node_load():
    print("hold-node load of a slice: preamp, loads and selector, parallel units merged")
    twin = SLICE.replace("X11 pre_m", "X9 x2_tail vhold pre_m vddh sg13_hv_pmos ad=1p w=5.5u l=0.5u\nX11 pre_m")
    lines = blocks.load_cell(twin).splitlines()
    assert lines[0] == ".subckt slice_load vhold tlo thi sel selb vbias vdd vddh vss"
    devices = [line for line in lines if line.startswith("X")]
    assert [line.split()[0] for line in devices] == ["X0", "X11", "X30"]
    assert devices[0].endswith("m=2") and devices[1].endswith("m=1")
    assert "Cw1 vss x2_tail 16f" in lines
    assert "Cw2 vss pre_m 11f" in lines
    assert "Cw3 net_12 vhold 1f" in lines


def test_load_cell_refuses_a_slice_without_its_pair_or_with_m():
    with pytest.raises(blocks.BlockError, match="input devices"):
        blocks.load_cell(SLICE.replace("x2_tail vhold pre_m", "x2_tail inp pre_m"))
    with pytest.raises(blocks.BlockError, match="with m"):
        blocks.load_cell(SLICE.replace("l=73u w=1u", "l=73u w=1u m=2"))


def test_supply_header_sets_the_row_supply_last(tmp_path):
    print("header of a row at vddh 3.0 V on a corner whose own vddh is 3.6 V")
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.08\n.param vddh=3.6\n")
    assert blocks.supply_header(tmp_path, header, None) == header
    lines = blocks.supply_header(tmp_path, header, "3.0").read_text().splitlines()
    assert lines[-1] == ".param vddh=3.0" and ".param vddh=3.6" in lines[:-1]


def test_blocks_refuse_a_supply_that_is_not_the_preamp_supply(tmp_path, monkeypatch, capsys):
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("CORNER", "ss_hot"), ("TEMP", "125")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("SIGNOFF_VDDH", "1.2")
    assert blocks.main([]) == 1
    assert "not a preamp supply" in capsys.readouterr().err
