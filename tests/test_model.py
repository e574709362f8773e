# Model tests

import copy
import json
import math
import pathlib

import numpy as np
import pytest

from emeref import model

CASES = pathlib.Path(__file__).parent / "cases"
IDEAL_SNDR_DB = 6.02 * 6 + 1.76
SIGMA_V = 1.5e-3


def ideal():
    return json.loads((CASES / "model_ideal.json").read_text())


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


def dnl_inl(params, trials=4000, seed=1):
    dnl, inl = model.linearity(model.transitions(params, trials, seed))
    return model.worst_three_sigma(dnl), model.worst_three_sigma(inl)


def test_ideal_converter_has_exact_figures():
    print("figures of an ideal ladder with zero offsets, kick, held error and noise")
    params = ideal()
    trips = model.transitions(params, 2000, 1)
    assert np.max(np.abs(trips - model.nominal_taps(params))) < 1e-12
    result = model.figures(params, trials=2000, seed=1, resamples=2, sndr_count=2)
    print({name: result[name] for name in ("dnl_3sigma_lsb", "inl_3sigma_lsb", "missing_codes", "sndr_db")})
    assert result["dnl_3sigma_lsb"] < 1e-9
    assert result["inl_3sigma_lsb"] < 1e-9
    assert result["missing_codes"] == 0
    assert abs(result["sndr_db"] - IDEAL_SNDR_DB) < 0.1
    assert result["dnl_3sigma_se_lsb"] == 0 and result["sndr_se_db"] == 0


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


def test_tracking_keeps_fraction_of_previous_difference():
    held = model.track([0.0, 1.0, 1.0, 1.0], 0.25)
    print(f"step response {held}")
    assert np.allclose(held, [0.0, 0.75, 0.9375, 0.984375])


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
    assert model.convert(trips, held, 0.0)[0].tolist() == [32, 32, 5, 5]
    codes = model.convert(trips, held, 2e-3)[0].tolist()
    print(f"codes with a 2 mV swap residue {codes}")
    assert codes == [33, 32, 4, 5]


def test_bubble_is_filtered():
    trips = 0.2 + 0.0125 * np.arange(1, 64)
    trips[2] += 0.03
    assert model.convert(trips, np.array([0.265]))[0].tolist() == [5]


def test_settling_and_noise_lower_sndr():
    params = ideal()
    trips = model.transitions(params, 2, 1)
    clean = model.sndr_trials(params, trips, 1)
    params["noise_v_rms"] = 6.25e-3
    noisy = model.sndr_trials(params, trips, 1)
    print(f"SNDR {clean.mean():.2f} dB without noise, {noisy.mean():.2f} dB with 0.5 LSB of noise")
    assert np.all(noisy < clean - 1)


def test_bad_parameter_files_fail(tmp_path):
    print("a missing file, a garbled file and six wrong parameter sets")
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

    cases = {
        "missing noise_v_rms": lambda params: params.pop("noise_v_rms"),
        "63 values in place of 64": lambda params: params["segment_ohm"].pop(),
        "is not a number": lambda params: params["offset"]["gain"].__setitem__(1, "6"),
        "2 values in place of 3": lambda params: params["offset"]["nominal_v"].pop(),
        "differ from tap_v": lambda params: params["tap_v"].__setitem__(10, params["tap_v"][10] + 25e-6),
        "29 values in place of 30": lambda params: params["offset"]["preamp_v"][2].pop(),
        "against 40 latch samples": lambda params: params["samples"].__setitem__("latch", 41),
        "not finite": lambda params: params.__setitem__("swap_residue_v", float("nan")),
    }
    for message, change in cases.items():
        with pytest.raises(model.ParameterError, match=message):
            model.load_parameters(broken(change))
    assert model.load_parameters(CASES / "model_ideal.json")["corner"] == "tt"


def test_command_prints_figures(tmp_path, capsys):
    print("the command on the ideal parameter file, then on a missing one")
    status = model.main([str(CASES / "model_ideal.json"), "--trials", "2000", "--resamples", "2"])
    output = capsys.readouterr().out
    assert status == 0
    printed = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    for name in ("dnl_3sigma_lsb", "dnl_3sigma_se_lsb", "inl_3sigma_lsb", "inl_3sigma_se_lsb", "missing_codes",
                 "sndr_db", "sndr_se_db", "trials", "noise_estimate_uv", "inl_3sigma_without_held_lsb"):
        assert name in printed
    assert printed["trials"] == 2000
    assert "an estimate" in output.split("noise_estimate_uv")[0].splitlines()[-1]

    assert model.main([str(tmp_path / "absent.json")]) != 0
    assert model.main([str(CASES / "model_ideal.json"), "--trials", "100"]) != 0
