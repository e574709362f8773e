# Model tests

import copy
import json
import math
import pathlib

import numpy as np
import pytest
from scipy.optimize import least_squares
from scipy.stats import binom, norm

from emeref import model

CASES = pathlib.Path(__file__).parent / "cases"
IDEAL_SNDR_DB = 6.02 * 6 + 1.76
SIGMA_V = 1.5e-3
FEW = model.MIN_TRIALS


def ideal():
    return json.loads((CASES / "model_ideal.json").read_text())


def with_systematic(params):
    overlay = json.loads((CASES / "model_systematic.json").read_text())
    params = copy.deepcopy(params)
    params["held_error"] = overlay["held_error"]
    params["kick"] = overlay["kick"]
    params["slice0_residue_v"] = overlay["slice0_residue_v"]
    params["offset"]["nominal_v"] = overlay["offset_nominal_v"]
    return params


def end_point_lsb(params):
    taps = model.nominal_taps(params)
    return (taps[-1] - taps[0]) / 62


def exact_gaussian(count, sigma, seed):
    values = np.random.default_rng(seed).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1)
    return sigma * values


def with_offset_sigma(params, sigma, instances=60):
    params = copy.deepcopy(params)
    row = exact_gaussian(instances, sigma, 11).tolist()
    params["offset"]["preamp_v"] = [row] * len(params["offset"]["cm_v"])
    params["samples"]["preamp"] = instances
    return params


def with_held_sine(params, static, delay):
    """Sampler run whose held error is static(level) + slope * delay(level), both in volts and seconds."""
    params = copy.deepcopy(params)
    sine = params["sine"]
    level = np.array(sine["level_v"])
    slope = np.array(sine["slope_v_per_s"])
    sine["held_v"] = (level + static(level) + slope * delay(level)).tolist()
    return params


def dnl_inl(params, trials=4000, seed=1):
    dnl, inl = model.linearity(model.transitions(params, trials, seed))
    return model.worst_three_sigma(dnl), model.worst_three_sigma(inl)


def fake_sndr(params, trips, seed):
    return np.linspace(30.0, 40.0, trips.shape[0])


# Ideal converter

def test_ideal_converter_has_exact_figures():
    print("figures of an ideal ladder with zero offsets, kick, held error and noise")
    params = ideal()
    trips = model.transitions(params, 2000, 1)
    assert np.max(np.abs(trips - model.nominal_taps(params))) < 1e-12
    result = model.figures(params, trials=FEW, seed=1, resamples=2, sndr_count=FEW)
    print({name: result[name] for name in ("dnl_3sigma_lsb", "inl_3sigma_lsb", "missing_codes", "sndr_db",
                                           "dnl_part_lsb", "inl_part_lsb")})
    assert result["dnl_3sigma_lsb"] < 1e-9
    assert result["inl_3sigma_lsb"] < 1e-9
    assert result["dnl_part_lsb"] < 1e-9 and result["inl_part_high_lsb"] < 1e-9
    assert result["dnl_part_beyond_pct"] == 0 and result["inl_part_beyond_pct"] == 0
    assert result["missing_codes"] == 0
    assert abs(result["sndr_db"] - IDEAL_SNDR_DB) < 0.1
    assert result["sndr_low_db"] == result["sndr_db"] == result["sndr_high_db"]
    assert result["dnl_3sigma_se_lsb"] == 0 and result["dnl_part_se_lsb"] == 0
    assert result["held_sine_rms_mv"] == 0 and result["held_sine_error_rms_mv"] < 1e-9


# Offsets and linearity

def test_dnl_follows_offset_sigma():
    print(f"DNL at {SIGMA_V * 1e3} mV and twice that offset sigma")
    single, _ = dnl_inl(with_offset_sigma(ideal(), SIGMA_V))
    double, _ = dnl_inl(with_offset_sigma(ideal(), 2 * SIGMA_V))
    expected = 3 * math.sqrt(2) * SIGMA_V / end_point_lsb(ideal())
    print(f"DNL {single:.4f} and {double:.4f} LSB, hand figure {expected:.4f} LSB")
    assert abs(single / expected - 1) < 0.1
    assert 1.8 < double / single < 2.2


def test_inl_matches_hand_figure():
    print("INL of interior transitions with independent slice offsets")
    params = with_offset_sigma(ideal(), SIGMA_V)
    _, inl = dnl_inl(params)
    factor = math.sqrt(1 + (61 / 62) ** 2 + (1 / 62) ** 2)
    expected = 3 * factor * SIGMA_V / end_point_lsb(params)
    print(f"INL {inl:.4f} LSB, hand figure {expected:.4f} LSB (factor {factor:.3f})")
    assert abs(factor - 1.40) < 0.01
    assert abs(inl / expected - 1) < 0.1


@pytest.mark.parametrize("slice_number, moved", [(5, (5, 37)), (0, (32,)), (31, (31, 63))])
def test_slice_moves_its_own_transitions(slice_number, moved):
    print(f"slice {slice_number} drawn four sigma high, every other slice at its mean")
    params = with_offset_sigma(ideal(), SIGMA_V)
    normals = np.zeros((3, model.SLICES))
    normals[:, slice_number] = 4.0
    draws = model.Draws(np.zeros((3, model.SEGMENTS)), normals)
    shift = model.place(params, draws) - model.nominal_taps(params)
    expected = np.zeros(63)
    for k in moved:
        expected[k - 1] = 4 * SIGMA_V
    assert np.allclose(shift, expected, atol=1e-12)


def test_transitions_of_one_slice_are_correlated():
    print("correlation of transitions 5 and 37, and of 5 and 6")
    params = with_offset_sigma(ideal(), SIGMA_V)
    error = model.transitions(params, 4000, 2) - model.nominal_taps(params)
    assert np.corrcoef(error[:, 4], error[:, 36])[0, 1] > 0.999
    assert abs(np.corrcoef(error[:, 4], error[:, 5])[0, 1]) < 0.1


def test_worst_code_is_picked_in_both_orders():
    print("two codes of unequal spread, in both orders")
    generator = np.random.default_rng(4)
    narrow = 0.1 + 0.05 * generator.standard_normal(5000)
    wide = -0.2 + 0.2 * generator.standard_normal(5000)
    forward = model.worst_three_sigma(np.column_stack([narrow, wide]))
    backward = model.worst_three_sigma(np.column_stack([wide, narrow]))
    print(f"worst {forward:.4f} and {backward:.4f}")
    assert forward == backward
    assert abs(forward - 0.8) < 0.03


def test_missing_codes_count_noise_of_both_transitions():
    params = ideal()
    lsb = end_point_lsb(params)
    edge = lsb / (3 * math.sqrt(2))
    for noise, expected in ((0.97 * edge, 0), (1.03 * edge, 62)):
        params["noise_v_rms"] = noise
        trips = model.transitions(params, 2000, 1)
        found = model.missing_codes(trips, noise)
        print(f"noise {noise * 1e3:.3f} mV: {found} codes missing")
        assert found == expected


def test_missing_codes_from_offsets():
    for sigma, expected in ((2.5e-3, 0), (3.5e-3, 62)):
        trips = model.transitions(with_offset_sigma(ideal(), sigma), 4000, 1)
        found = model.missing_codes(trips, 0.0)
        print(f"offset sigma {sigma * 1e3} mV: {found} codes missing")
        assert found == expected


def test_latch_share_is_referred_through_gain():
    print("latch samples of 6 mV sigma over gains of 4, 6 and 8")
    offset = dict(ideal()["offset"])
    offset["latch_v"] = exact_gaussian(40, 6e-3, 3).tolist()
    offset["gain"] = [4.0, 6.0, 8.0]
    sigmas = model.Offset(offset).sigma_at_common_modes()
    assert np.allclose(sigmas, [1.5e-3, 1e-3, 0.75e-3])
    _, sigma = model.Offset(offset).at(np.array([0.4, 0.1, 1.1]))
    assert np.allclose(sigma, [6e-3 / 5, 1.5e-3, 0.75e-3])


def test_preamp_instances_interpolate_between_common_modes():
    print("preamp samples that change sign between common modes 0.2 and 0.6 V")
    offset = dict(ideal()["offset"])
    row = exact_gaussian(30, 2e-3, 5)
    offset["preamp_v"] = [row.tolist(), (-row).tolist(), (-row).tolist()]
    mean, sigma = model.Offset(offset).at(np.array([0.2, 0.4, 0.8]))
    assert np.allclose(sigma, [2e-3, 0.0, 2e-3], atol=1e-12)
    assert np.allclose(mean, 0.0, atol=1e-12)


# Systematic shift and nominal trip points

def test_held_error_moves_transitions_down():
    params = ideal()
    params["held_error"]["lsb_v"] = [0.8e-3, 0.8e-3]
    params["held_error"]["msb_v"] = [0.5e-3, 0.5e-3]
    shift = model.systematic(params)
    print(f"held error +0.8 mV at the LSB strobe, +0.5 mV at the MSB strobe: S_1 {shift[0] * 1e3:+.3f} mV, "
          f"S_32 {shift[31] * 1e3:+.3f} mV")
    assert np.allclose(np.delete(shift, 31), -0.8e-3)
    assert shift[31] == pytest.approx(-0.5e-3)
    trips = model.transitions(params, 2000, 1)
    assert np.allclose(trips.mean(axis=0) - model.nominal_taps(params), shift, atol=1e-12)


def test_held_error_follows_input_level():
    params = ideal()
    params["held_error"]["lsb_v"] = [0.0, -1.6e-3]
    taps = model.nominal_taps(params)
    shift = model.systematic(params)
    assert shift[15] == pytest.approx(1.6e-3 * (taps[15] - 0.2) / 0.8)


def test_held_error_bow_enters_inl():
    print("held error bowed by 1 mV at mid-scale, with and without the held-error term")
    params = ideal()
    params["held_error"] = {"level_v": [0.2, 0.6, 1.0], "lsb_v": [0.0, 1e-3, 0.0], "msb_v": [0.0, 1e-3, 0.0]}
    taps = model.nominal_taps(params)
    draws = model.Draws(np.zeros((2, model.SEGMENTS)), np.zeros((2, model.SLICES)))
    _, inl = model.linearity(model.place(params, draws))
    _, flat = model.linearity(model.place(params, draws, held=False))
    end = 1e-3 * (taps[0] - 0.2) / 0.4
    expected = (1e-3 - end) / end_point_lsb(params)
    print(f"INL {model.worst_three_sigma(inl):.4f} LSB with the term, hand figure {expected:.4f} LSB")
    assert inl[0, 31] == pytest.approx(-expected)
    assert np.max(np.abs(flat)) < 1e-9


def test_kick_moves_transitions_by_its_share():
    params = ideal()
    params["kick"] = {"ones": [0, 10, 31], "step_v": [1.0e-3, 2.0e-3, 4.1e-3], "share": 0.5}
    shift = model.systematic(params)
    expected = {1: 1.0e-3, 6: 1.5e-3, 11: 2.0e-3, 31: 4.0e-3, 33: 1.0e-3, 43: 2.0e-3, 63: 4.0e-3}
    for k, step in expected.items():
        print(f"transition {k}: {shift[k - 1] * 1e3:+.3f} mV for a kick of {step * 1e3:.2f} mV")
        assert shift[k - 1] == pytest.approx(-0.5 * step)
    assert shift[31] == 0


def test_slice0_residue_moves_transition_32_up():
    params = ideal()
    params["slice0_residue_v"] = 0.3e-3
    shift = model.systematic(params)
    assert shift[31] == pytest.approx(0.3e-3)
    assert np.all(np.delete(shift, 31) == 0)


def test_nominal_trip_adds_nominal_offset_and_shift():
    params = ideal()
    params["offset"]["nominal_v"] = [0.1e-3, 0.3e-3, 0.5e-3]
    params["held_error"]["lsb_v"] = [0.2e-3, 0.2e-3]
    taps = model.nominal_taps(params)
    for k in (1, 16, 32, 48, 63):
        nominal = 0.1e-3 + 0.2e-3 * (taps[k - 1] - 0.2) / 0.4 if taps[k - 1] < 0.6 else \
            0.3e-3 + 0.2e-3 * (taps[k - 1] - 0.6) / 0.4
        held = 0.0 if k == 32 else -0.2e-3
        trip = model.nominal_trip(params, k)
        print(f"transition {k}: trip {trip:.6f} V, tap {taps[k - 1]:.6f} V")
        assert trip == pytest.approx(taps[k - 1] + nominal + held, abs=1e-12)
    with pytest.raises(ValueError):
        model.nominal_trip(params, 64)


def test_nominal_trip_equals_the_full_model_term():
    print("nominal trip against the tap, the nominal offset and the systematic term of the whole row")
    params = with_systematic(ideal())
    taps = model.nominal_taps(params)
    shift = model.systematic(params)
    offset = model.Offset(params["offset"])
    for k in range(1, 64):
        assert model.nominal_trip(params, k) == float(taps[k - 1] + offset.nominal_at(taps[k - 1]) + shift[k - 1])


def partial(params, k):
    levels, ones = model.needed_points(k, params["held_error"]["level_v"], params["kick"]["ones"])
    held, kick = params["held_error"], params["kick"]
    return {
        **{key: params[key] for key in ("lsb_v", "vrefp_v", "vrefn_v", "source_ohm", "segment_ohm",
                                        "slice0_residue_v")},
        "offset": {key: params["offset"][key] for key in ("cm_v", "nominal_v")},
        "held_error": {key: [held[key][index] for index in levels] for key in ("level_v", "lsb_v", "msb_v")},
        "kick": {"ones": [kick["ones"][index] for index in ones], "step_v": [kick["step_v"][index] for index in ones],
                 "share": kick["share"]},
    }


def test_nominal_trip_reads_only_its_needed_points(monkeypatch):
    print("nominal trip from the bracketing table points alone, at all 63 transitions")
    params = with_systematic(ideal())
    full = [model.nominal_trip(params, k) for k in range(1, 64)]
    # A call of validate would fail on the partial dict, so refuse it outright
    monkeypatch.setattr(model, "validate", lambda params: pytest.fail("nominal_trip called validate"))
    for k in range(1, 64):
        small = partial(params, k)
        assert len(small["held_error"]["level_v"]) <= 2 and len(small["kick"]["ones"]) <= 2
        assert model.nominal_trip(small, k) == full[k - 1], f"transition {k}"
    print(f"trips {full[0]:.6f} to {full[-1]:.6f} V agree exactly")

    # One bracketing point moved a place lower gives another trip point
    for k in (8, 32, 48):
        small = partial(params, k)
        levels, _ = model.needed_points(k, params["held_error"]["level_v"], params["kick"]["ones"])
        shifted = [index - 1 for index in levels]
        for key in ("level_v", "lsb_v", "msb_v"):
            small["held_error"][key] = [params["held_error"][key][index] for index in shifted]
        assert model.nominal_trip(small, k) != full[k - 1]


def test_needed_points_bracket_the_nominal_tap():
    levels = [0.20625, 0.30625, 0.40625, 0.59375, 0.60625, 0.99375]
    ones = [0, 7, 15, 16, 31]
    cases = {1: ([0, 1], [0]), 8: ([0, 1], [1]), 9: ([1, 2], [1, 2]), 16: ([1, 2], [2]), 31: ([2, 3], [3, 4]),
             32: ([3, 4], []), 33: ([4, 5], [0]), 41: ([4, 5], [1, 2]), 63: ([4, 5], [3, 4])}
    for k, expected in cases.items():
        found = model.needed_points(k, levels, ones)
        print(f"transition {k}: levels {found[0]}, kick points {found[1]}")
        assert (list(found[0]), list(found[1])) == expected
    assert model.needed_points(1, [0.25, 0.6], ones)[0] == [0]
    assert model.needed_points(63, [0.25, 0.6], ones)[0] == [1]
    with pytest.raises(ValueError):
        model.needed_points(0, levels, ones)


def test_flipped_held_error_moves_trip_by_twice_the_error(tmp_path):
    print("a parameter file with the held error of both strobes flipped in sign")
    params = with_systematic(ideal())
    flipped = copy.deepcopy(params)
    for key in ("lsb_v", "msb_v"):
        flipped["held_error"][key] = [-value for value in params["held_error"][key]]
    paths = []
    for name, table in (("held.json", params), ("flipped.json", flipped)):
        paths.append(tmp_path / name)
        paths[-1].write_text(json.dumps(table))
    before, after = (model.load_parameters(path) for path in paths)

    taps = model.nominal_taps(params)
    held = params["held_error"]
    for k in model.REPORT_TAPS:
        error = np.interp(taps[k - 1], held["level_v"], held["msb_v" if k == 32 else "lsb_v"])
        moved = model.nominal_trip(after, k) - model.nominal_trip(before, k)
        print(f"transition {k}: moved {moved * 1e3:+.4f} mV, held error {error * 1e3:+.4f} mV")
        assert abs(error) > 1e-5
        assert moved == pytest.approx(2 * error, abs=1e-12)


# Parts at their worst code

def test_order_point_takes_its_rank_and_binomial_interval():
    count, fraction = 10000, model.SNDR_FRACTION
    values = np.random.default_rng(3).permutation(np.arange(1.0, count + 1))
    point, low, high = model.order_point(values, fraction)
    print(f"0.135 % point of 1 to {count}: {point:.0f}, interval {low:.0f} to {high:.0f}")
    assert point == 14
    assert model.order_point(values[::-1], fraction) == (point, low, high)

    # The interval is the narrowest one whose tails each hold at most 2.5 %
    low, high = int(low), int(high)
    assert binom.cdf(low - 1, count, fraction) <= 0.025 < binom.cdf(low, count, fraction)
    assert binom.sf(high - 1, count, fraction) <= 0.025 < binom.sf(high - 2, count, fraction)
    assert model.order_point(np.arange(1.0, 20001), model.PART_FRACTION)[0] == 19973
    with pytest.raises(ValueError, match="too few"):
        model.order_point(np.arange(2000.0), model.PART_FRACTION)


def test_order_point_interval_covers_the_true_point():
    print("coverage of the 99.865 % point's interval over 2000 sets of 3000 normal values")
    generator = np.random.default_rng(8)
    truth = norm.ppf(model.PART_FRACTION)
    covered = 0
    for _ in range(2000):
        _, low, high = model.order_point(generator.standard_normal(3000), model.PART_FRACTION)
        covered += low <= truth <= high
    print(f"covered {covered / 20:.1f} %")
    assert 0.94 < covered / 2000 < 0.99


def test_part_figures_take_each_part_at_its_worst_code():
    print("parts with one transition moved up and its neighbour down, at codes 5 and 50 in turn")
    params = ideal()
    parts = 4000
    lsb = end_point_lsb(params)
    generator = np.random.default_rng(6)
    moved = 0.8 * generator.random(parts) * np.where(np.arange(parts) % 2, 1, -1)
    trips = np.tile(model.nominal_taps(params), (parts, 1))
    for part, k in enumerate(np.where(np.arange(parts) % 3, 5, 50)):
        trips[part, k - 1] += moved[part] * lsb
        trips[part, k] -= moved[part] * lsb
        trips[part, k + 19 if k < 30 else k - 21] += moved[part] * lsb / 4
    result = model.part_figures(*model.linearity(trips))

    # Moving transition k by d and k + 1 by -d gives a DNL of -2d and an INL of d, above the d / 4 of a third one
    rank = math.ceil(parts * model.PART_FRACTION) - 1
    for name, worst, limit in (("dnl", 2 * np.abs(moved), 0.9), ("inl", np.abs(moved), 0.75)):
        expected = np.sort(worst)[rank]
        beyond = 100 * np.mean(worst > limit)
        print(f"{name}: {result[f'{name}_part_lsb']:.4f} LSB against {expected:.4f}, "
              f"{result[f'{name}_part_beyond_pct']:.2f} % beyond {limit} LSB against {beyond:.2f} %")
        assert result[f"{name}_part_lsb"] == pytest.approx(expected, abs=1e-9)
        assert result[f"{name}_part_low_lsb"] < expected < result[f"{name}_part_high_lsb"]
        assert result[f"{name}_part_beyond_pct"] == pytest.approx(beyond, abs=1e-9)
        assert 0 < beyond < 100


def test_parts_beyond_carry_the_binomial_error(monkeypatch):
    print("ladder spread alone, so the bootstrap over the block samples gives no spread")
    monkeypatch.setattr(model, "sndr_trials", fake_sndr)
    params = ideal()
    params["segment_sigma_rel"] = 0.25
    result = model.figures(params, trials=FEW, seed=2, resamples=3, sndr_count=FEW)
    for name in ("dnl", "inl"):
        share = result[f"{name}_part_beyond_pct"] / 100
        expected = 100 * math.sqrt(share * (1 - share) / FEW)
        print(f"{name}: {share * 100:.2f} % beyond, standard error {result[f'{name}_part_beyond_se_pct']:.3f} %")
        assert 0 < share < 1
        assert result[f"{name}_part_se_lsb"] == 0
        assert result[f"{name}_part_beyond_se_pct"] == pytest.approx(expected, rel=1e-9)


def test_parts_beyond_add_the_bootstrap_error(monkeypatch):
    print("slice offsets of 3 mV sigma, with the bootstrap over their samples done again by hand")
    monkeypatch.setattr(model, "sndr_trials", fake_sndr)
    params = with_offset_sigma(ideal(), 3e-3)
    params["offset"]["latch_v"] = exact_gaussian(40, 6e-3, 3).tolist()
    seed, resamples = 3, 4
    result = model.figures(params, trials=FEW, seed=seed, resamples=resamples, sndr_count=FEW)

    draws = model.Draws.normal(FEW, seed)
    generator = np.random.default_rng([seed, 1])
    again = []
    for _ in range(resamples):
        offset = model.Offset(params["offset"], generator.integers(0, 60, 60), generator.integers(0, 40, 40))
        again.append(model.part_figures(*model.linearity(model.place(params, draws, offset))))
    for name in ("dnl", "inl"):
        spread = np.std([figures[f"{name}_part_beyond_pct"] for figures in again], ddof=1)
        share = result[f"{name}_part_beyond_pct"] / 100
        drawn = 100 * math.sqrt(share * (1 - share) / FEW)
        print(f"{name}: {share * 100:.2f} % beyond, binomial {drawn:.3f} %, bootstrap {spread:.3f} %")
        assert spread > 0.1 * drawn
        assert result[f"{name}_part_beyond_se_pct"] == pytest.approx(math.hypot(drawn, spread), rel=1e-9)
        assert result[f"{name}_part_se_lsb"] == pytest.approx(
            np.std([figures[f"{name}_part_lsb"] for figures in again], ddof=1), rel=1e-9)


# Held input of the sine

def test_held_fit_recovers_the_static_and_slope_terms():
    print("sampler run with a 0.5 mV static held error and a delay that grows with the level")

    def static(level):
        return 0.5e-3 - 0.4e-3 * (level - 0.6) + 2e-3 * (level - 0.6) ** 2

    def delay(level):
        return 0.3e-9 + 0.5e-9 * (level - 0.6) - 1e-9 * (level - 0.6) ** 2

    params = with_held_sine(ideal(), static, delay)
    model.validate(params)
    fit = model.held_fit(params["sine"])
    print(f"held_sine_rms_mv {fit['rms_v'] * 1e3:.2e}, about a sine {fit['error_rms_v'] * 1e3:.4f} mV")
    assert fit["rms_v"] < 1e-12 and fit["loo_rms_v"] < 1e-12

    # The model's sine takes the slope term alone
    inputs = model.sine_inputs(params)
    slope = (31.5 * end_point_lsb(params) * 2 * np.pi * model.SINE_CYCLES / model.SINE_POINTS
             * model.SAMPLE_RATE_HZ * np.cos(2 * np.pi * model.SINE_CYCLES * np.arange(4096) / 4096))
    assert np.allclose(model.held_sine(params), inputs + slope * delay(inputs), rtol=0, atol=1e-12)


def test_held_fit_rms_figures_against_direct_fits():
    print("sampler run with a ripple the polynomials cannot follow, against refits without each sample")
    params = with_held_sine(ideal(), lambda level: 0.2e-3 * np.sin(40 * level),
                            lambda level: 0.2e-9 + 0.1e-9 * level)
    sine = params["sine"]
    level, slope, held = (np.array(sine[key]) for key in ("level_v", "slope_v_per_s", "held_v"))
    fit = model.held_fit(sine)

    # Fit in volts and seconds, without the model's scaling
    powers = np.column_stack([level ** power for power in range(model.HELD_DEGREE + 1)])
    basis = np.hstack([powers, slope[:, None] * powers])
    coefficients, *_ = np.linalg.lstsq(basis, held - level, rcond=None)
    direct = np.sqrt(np.mean((held - level - basis @ coefficients) ** 2))
    left_out = []
    for index in range(level.size):
        keep = np.arange(level.size) != index
        others, *_ = np.linalg.lstsq(basis[keep], (held - level)[keep], rcond=None)
        left_out.append(held[index] - level[index] - basis[index] @ others)
    loo = np.sqrt(np.mean(np.square(left_out)))

    # Best-fit sine with its offset, amplitude and phase free
    time = np.arange(level.size) / model.SAMPLE_RATE_HZ
    omega = 2 * np.pi * sine["frequency_hz"]

    def away(x):
        return x[0] + x[1] * np.sin(omega * time + x[2]) - held

    sine_fit = least_squares(away, [0.6, 0.39, 0.3], xtol=1e-15, ftol=1e-15, gtol=1e-15)
    about = np.sqrt(np.mean(sine_fit.fun ** 2))
    print(f"rms {fit['rms_v'] * 1e3:.5f} against {direct * 1e3:.5f} mV, leave-one-out {fit['loo_rms_v'] * 1e3:.5f} "
          f"against {loo * 1e3:.5f} mV, about a sine {fit['error_rms_v'] * 1e3:.5f} against {about * 1e3:.5f} mV")
    assert direct > 1e-6 and loo > 1.1 * direct
    assert fit["rms_v"] == pytest.approx(direct, rel=1e-6)
    assert fit["loo_rms_v"] == pytest.approx(loo, rel=1e-6)
    assert fit["error_rms_v"] == pytest.approx(about, rel=1e-6)


def test_singular_held_fit_fails():
    print("a sine at a quarter of the clock, which visits four points")
    params = ideal()
    phase = np.pi / 2 * np.arange(16)
    params["sine"].update(frequency_hz=model.SAMPLE_RATE_HZ / 4, level_v=(0.6 + 0.39375 * np.sin(phase)).tolist(),
                          slope_v_per_s=(0.39375 * np.pi * 1e7 * np.cos(phase)).tolist())
    params["sine"]["held_v"] = params["sine"]["level_v"]
    with pytest.raises(model.ParameterError, match="singular"):
        model.validate(params)


# Conversions

def test_conversion_reads_transitions_of_its_trial():
    print("codes of a sine against a count of the transitions below the held input")
    params = with_offset_sigma(ideal(), SIGMA_V)
    trips = model.transitions(params, 3, 7)
    held = model.held_sine(params)
    codes = model.convert(trips, held)
    assert np.array_equal(codes, np.sum(held[None, :, None] > trips[:, None, :], axis=2))


def test_swap_residue_follows_the_msb_change():
    trips = 0.2 + 0.0125 * np.arange(1, 64)
    held = np.array([0.6115, 0.6115, 0.2635, 0.2635])
    assert model.convert(trips, held)[0].tolist() == [32, 32, 5, 5]
    codes = model.convert(trips, held, {"up": 2e-3, "down": -2e-3})[0].tolist()
    print(f"codes with a 2 mV swap residue {codes}")
    assert codes == [33, 32, 4, 5]


@pytest.mark.parametrize("up, down", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_swap_residue_of_each_direction_keeps_its_sign(up, down):
    print(f"residue {up * 1e3:+.0f} mV where the MSB rose and {down * 1e3:+.0f} mV where it fell")
    trips = 0.2 + 0.0125 * np.arange(1, 64)
    # Pairs of conversions above T32 (at T40) and below it (at T8), so each pair starts with an MSB change
    distances = (-2.5e-3, -1.5e-3, 1.5e-3, 2.5e-3)
    held, expected = [], []
    for distance in distances:
        for tap, base, moved in ((40, 39, -up), (40, 39, 0.0), (8, 7, -down), (8, 7, 0.0)):
            held.append(trips[tap - 1] + distance)
            expected.append(base + (distance > moved))
    codes = model.convert(trips, np.array(held), {"up": up, "down": down})[0].tolist()
    print(f"codes {codes}")
    assert codes == expected


def test_bubble_is_filtered():
    trips = 0.2 + 0.0125 * np.arange(1, 64)
    trips[2] += 0.03
    assert model.convert(trips, np.array([0.265]))[0].tolist() == [5]


def test_bubble_filter_is_a_majority_of_three():
    print("transitions with 12 mV offsets, against a majority of each decision and its neighbours")
    generator = np.random.default_rng(9)
    trips = 0.2 + 0.0125 * np.arange(1, 64) + 12e-3 * generator.standard_normal((4, 63))
    held = generator.uniform(0.19, 1.01, 500)
    codes = model.convert(trips, held)
    bubbles = 0
    for trial in range(4):
        for index, level in enumerate(held):
            msb = level > trips[trial, 31]
            side = trips[trial, 32:] if msb else trips[trial, :31]
            bits = [1] + [int(level > threshold) for threshold in side] + [0]
            bubbles += bits != sorted(bits, reverse=True)
            count = sum(bits[j - 1] + bits[j] + bits[j + 1] >= 2 for j in range(1, 32))
            assert codes[trial, index] == 32 * msb + count
    print(f"{bubbles} conversions with bubbles")
    assert bubbles > 50


def test_noise_flips_decisions_by_its_sigma():
    print("held input one and two sigma of noise from a threshold")
    trips = 0.2 + 0.0125 * np.arange(1, 64)
    sigma = 0.4e-3
    generator = np.random.default_rng(10)
    for distance, expected in ((sigma, norm.sf(1)), (-sigma, norm.sf(1)), (2 * sigma, norm.sf(2))):
        held = np.full(40000, trips[9] + distance)
        codes = model.convert(trips, held, None, sigma, generator)[0]
        flipped = np.mean(codes != (10 if distance > 0 else 9))
        print(f"{distance * 1e3:+.1f} mV from T10: {flipped:.4f} flipped, expected {expected:.4f}")
        assert abs(flipped - expected) < 0.006
        held = np.full(40000, trips[31] + distance)
        codes = model.convert(trips, held, None, sigma, generator)[0]
        assert abs(np.mean((codes >= 32) != (distance > 0)) - expected) < 0.006


def test_settling_and_noise_lower_sndr():
    params = ideal()
    trips = model.transitions(params, 2, 1)
    clean = model.sndr_trials(params, trips, 1)
    delayed = model.sndr_trials(with_held_sine(params, lambda level: 0 * level, lambda level: 2e-9 + 0 * level),
                                trips, 1)
    bent = model.sndr_trials(with_held_sine(params, lambda level: 0 * level, lambda level: 5e-9 * (level - 0.6)),
                             trips, 1)
    params["noise_v_rms"] = 6.25e-3
    noisy = model.sndr_trials(params, trips, 1)
    print(f"SNDR {clean.mean():.2f} dB clean, {delayed.mean():.2f} dB with a 2 ns delay, {bent.mean():.2f} dB with a "
          f"delay that grows with the level, {noisy.mean():.2f} dB with 0.5 LSB of noise")
    assert np.all(np.abs(delayed - clean) < 0.2)
    assert np.all(bent < clean - 0.5)
    assert np.all(noisy < clean - 1)


def test_sndr_is_the_low_order_statistic_of_the_first_parts(monkeypatch):
    print("SNDR of the first 3000 of 4000 parts, from a stand-in for the conversions")
    seen = {}

    def stand_in(params, trips, seed):
        seen["trips"], seen["seed"] = trips, seed
        return np.random.default_rng(5).permutation(np.linspace(30.0, 40.0, trips.shape[0]))

    monkeypatch.setattr(model, "sndr_trials", stand_in)
    params = with_offset_sigma(ideal(), SIGMA_V)
    result = model.figures(params, trials=4000, seed=4, resamples=2, sndr_count=FEW)
    values = np.linspace(30.0, 40.0, FEW)
    low, high = (int(rank) for rank in (binom.ppf(0.025, FEW, 0.00135), binom.ppf(0.975, FEW, 0.00135) + 1))
    print(f"sndr_db {result['sndr_db']:.4f} dB, interval {result['sndr_low_db']:.4f} to {result['sndr_high_db']:.4f}")
    assert np.array_equal(seen["trips"], model.transitions(params, 4000, 4)[:FEW]) and seen["seed"] == 4
    assert result["sndr_db"] == values[4]
    assert (result["sndr_low_db"], result["sndr_high_db"]) == (values[low - 1], values[high - 1])
    assert result["sndr_mean_db"] == pytest.approx(35.0)
    assert result["sndr_trials"] == FEW and "sndr_se_db" not in result


def test_too_few_sndr_trials_fail():
    with pytest.raises(ValueError, match="SNDR trials"):
        model.figures(ideal(), trials=FEW, resamples=2, sndr_count=100)


# Parameter file and command

def test_bad_parameter_files_fail(tmp_path):
    print("a missing file, a garbled file and wrong parameter sets")
    with pytest.raises(model.ParameterError, match="No such file"):
        model.load_parameters(tmp_path / "absent.json")
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load_parameters(CASES / "model_garbled.json")

    def broken(change):
        params = ideal()
        change(params)
        path = tmp_path / "params.json"
        path.write_text(json.dumps(params))
        return path

    def shorten(params):
        for key in ("level_v", "slope_v_per_s", "held_v"):
            params["sine"][key] = params["sine"][key][:11]

    cases = {
        "missing noise_v_rms": lambda params: params.pop("noise_v_rms"),
        "63 values in place of 64": lambda params: params["segment_ohm"].pop(),
        "is not a number": lambda params: params["offset"]["gain"].__setitem__(1, "6"),
        "2 values in place of 3": lambda params: params["offset"]["nominal_v"].pop(),
        "differ from tap_v": lambda params: params["tap_v"].__setitem__(10, params["tap_v"][10] + 25e-6),
        "29 values in place of 30": lambda params: params["offset"]["preamp_v"][2].pop(),
        "against 40 latch samples": lambda params: params["samples"].__setitem__("latch", 41),
        "swap_residue_v.up: nan is not finite": lambda params: params["swap_residue_v"].__setitem__("up", math.nan),
        "swap_residue_v: expected a table": lambda params: params.__setitem__("swap_residue_v", 0.5e-3),
        "swap_residue_v: missing down": lambda params: params["swap_residue_v"].pop("down"),
        "missing clock_duty": lambda params: params.pop("clock_duty"),
        "clock_duty: 0.6 lies outside": lambda params: params.__setitem__("clock_duty", 0.6),
        "supply: missing v_rl_v": lambda params: params["supply"].pop("v_rl_v"),
        "v_rl_v must lie between": lambda params: params["supply"].__setitem__("v_rl_v", 4.0),
        "supply.preamp_gain: '6' is not": lambda params: params["supply"].__setitem__("preamp_gain", "6"),
        "missing sine": lambda params: params.pop("sine"),
        "sine: missing held_v": lambda params: params["sine"].pop("held_v"),
        "sine.held_v: 31 values in place of 32": lambda params: params["sine"]["held_v"].pop(),
        "sine.slope_v_per_s: 33 values in place of 32": lambda params: params["sine"]["slope_v_per_s"].append(0.0),
        "sine.level_v: 11 values, at least 12 needed": shorten,
        "sine.held_v\\[5\\]: inf is not finite": lambda params: params["sine"]["held_v"].__setitem__(5, math.inf),
        "sine.level_v: not a sine": lambda params: params["sine"].__setitem__("frequency_hz", 2.2e6),
        "sine.level_v: not a sine of 0.2": lambda params: params["sine"].__setitem__("amplitude_v", 0.2),
        "sine.amplitude_v must be positive": lambda params: params["sine"].__setitem__("amplitude_v", -0.39375),
    }
    for message, change in cases.items():
        with pytest.raises(model.ParameterError, match=message):
            model.load_parameters(broken(change))
    assert model.load_parameters(CASES / "model_ideal.json")["corner"] == "tt"


def test_command_prints_figures(tmp_path, capsys):
    print("the command on the ideal parameter file, then on a missing one")
    status = model.main([str(CASES / "model_ideal.json"), "--trials", str(FEW), "--sndr-trials", str(FEW),
                         "--resamples", "2"])
    output = capsys.readouterr().out
    assert status == 0
    printed = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    for name in ("dnl_3sigma_lsb", "dnl_3sigma_se_lsb", "inl_3sigma_lsb", "inl_3sigma_se_lsb", "missing_codes",
                 "missing_codes_se", "sndr_db", "sndr_low_db", "sndr_high_db", "sndr_mean_db", "trials", "parts",
                 "sndr_trials", "resamples", "preamp_samples", "latch_samples", "ladder_samples", "sine_samples",
                 "noise_estimate_uv", "inl_3sigma_without_held_lsb", "vddh_v", "preamp_gain", "v_rl_v",
                 "clock_duty", "settling_fraction", "swap_residue_up_mv", "swap_residue_down_mv",
                 "held_sine_rms_mv", "held_sine_loo_rms_mv", "held_sine_error_rms_mv"):
        assert name in printed, name
    for name in ("dnl", "inl"):
        for figure in ("part_lsb", "part_low_lsb", "part_high_lsb", "part_se_lsb", "part_beyond_pct",
                       "part_beyond_se_pct"):
            assert f"{name}_{figure}" in printed, f"{name}_{figure}"
    assert "sndr_se_db" not in printed
    assert printed["trials"] == printed["parts"] == printed["sndr_trials"] == FEW
    assert (printed["vddh_v"], printed["preamp_gain"], printed["v_rl_v"]) == (3.3, 6.0, 0.44)
    assert "an estimate" in output.split("noise_estimate_uv")[0].splitlines()[-1]

    assert model.main([str(tmp_path / "absent.json")]) != 0
    assert model.main([str(CASES / "model_ideal.json"), "--trials", "100"]) != 0


def test_linearity_run_without_sine(tmp_path, capsys):
    print("a parameter file without its sine run: refused by the full model, read by the linearity-only one")
    params = ideal()
    del params["sine"]
    path = tmp_path / "no_sine.json"
    path.write_text(json.dumps(params))
    assert model.main([str(path), "--trials", str(FEW), "--sndr-trials", str(FEW), "--resamples", "2"]) == 1
    assert "sine" in capsys.readouterr().err
    assert model.main([str(path), "--trials", str(FEW), "--resamples", "2", "--no-sine"]) == 0
    output = capsys.readouterr().out
    printed = [line.split(" = ")[0] for line in output.splitlines() if " = " in line]
    assert "dnl_3sigma_lsb" in printed and "inl_part_lsb" in printed
    assert not [name for name in printed if name.startswith(("sndr", "held_sine"))]
