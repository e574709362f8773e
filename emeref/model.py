# Monte Carlo model of the converter

import argparse
import json
import math
import sys

import numpy as np
from scipy.signal import lfilter

SEGMENTS = 64
TAPS = 63
SLICES = 32
MIN_TRIALS = 2000
TAP_TOLERANCE_V = 20e-6
REPORT_TAPS = (1, 8, 16, 31, 32, 33, 48, 63)
STANDARD_ERRORS = {"dnl_3sigma_lsb": "dnl_3sigma_se_lsb", "inl_3sigma_lsb": "inl_3sigma_se_lsb",
                   "missing_codes": "missing_codes_se", "sndr_db": "sndr_se_db"}

SAMPLE_RATE_HZ = 20e6
SINE_POINTS = 4096
SINE_CYCLES = 227
SNDR_TRIALS = 100
SNDR_CHUNK = 20

# Slice of each transition, and the LSB slices that read 1 at it
SLICE_OF = np.array([k if k <= 31 else (0 if k == 32 else k - 32) for k in range(1, TAPS + 1)])
ONES_AT = np.array([k - 1 if k <= 31 else (k - 33 if k >= 33 else 0) for k in range(1, TAPS + 1)])
MSB_INDEX = 31


class ParameterError(ValueError):
    pass


# Parameter file

SCALARS = ("lsb_v", "vrefp_v", "vrefn_v", "source_ohm", "segment_sigma_rel", "slice0_residue_v",
           "settling_fraction", "swap_residue_v", "noise_v_rms")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    return float(value)


def _numbers(value, where, length=None, minimum_length=1):
    if not isinstance(value, (list, tuple)):
        raise ParameterError(f"{where}: expected a list of numbers, found {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where}: {len(value)} values in place of {length}")
    if len(value) < minimum_length:
        raise ParameterError(f"{where}: {len(value)} values, at least {minimum_length} needed")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def _table(value, where, keys):
    if not isinstance(value, dict):
        raise ParameterError(f"{where}: expected a table, found {type(value).__name__}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    return value


def _ascending(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{where}: values must be strictly ascending")


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{where}: {value!r} is not a positive whole number")
    return value


def validate(params):
    top = _table(params, "parameters", ("corner", "tap_v", "segment_ohm", "offset", "held_error", "kick", "samples")
                 + SCALARS)
    if not isinstance(top["corner"], str) or not top["corner"]:
        raise ParameterError(f"corner: {top['corner']!r} is not a corner name")
    for key in SCALARS:
        _number(top[key], key)

    # Ladder
    segments = _numbers(top["segment_ohm"], "segment_ohm", SEGMENTS)
    if min(segments) <= 0:
        raise ParameterError("segment_ohm: every segment must be positive")
    _numbers(top["tap_v"], "tap_v", TAPS)
    if top["vrefp_v"] <= top["vrefn_v"]:
        raise ParameterError("vrefp_v must lie above vrefn_v")
    if top["source_ohm"] < 0 or top["segment_sigma_rel"] < 0 or top["noise_v_rms"] < 0 or top["lsb_v"] <= 0:
        raise ParameterError("source_ohm, segment_sigma_rel and noise_v_rms must not be negative, "
                             "and lsb_v must be positive")
    if not 0 <= top["settling_fraction"] < 1:
        raise ParameterError(f"settling_fraction: {top['settling_fraction']} lies outside 0 to 1")
    error = np.max(np.abs(nominal_taps(top) - np.array(top["tap_v"], dtype=float)))
    if error > TAP_TOLERANCE_V:
        raise ParameterError(f"tap_v: taps from segment_ohm and source_ohm differ from tap_v by {error * 1e6:.1f} uV, "
                             f"more than {TAP_TOLERANCE_V * 1e6:.0f} uV")

    # Offset samples
    offset = _table(top["offset"], "offset", ("cm_v", "preamp_v", "gain", "latch_v", "nominal_v"))
    common_modes = _numbers(offset["cm_v"], "offset.cm_v", minimum_length=3)
    _ascending(common_modes, "offset.cm_v")
    points = len(common_modes)
    gains = _numbers(offset["gain"], "offset.gain", points)
    if min(gains) <= 0:
        raise ParameterError("offset.gain: every gain must be positive")
    _numbers(offset["nominal_v"], "offset.nominal_v", points)
    rows = offset["preamp_v"]
    if not isinstance(rows, (list, tuple)) or len(rows) != points:
        raise ParameterError(f"offset.preamp_v: expected {points} rows, one for each common mode")
    instances = len(rows[0]) if isinstance(rows[0], (list, tuple)) else 0
    for index, row in enumerate(rows):
        _numbers(row, f"offset.preamp_v[{index}]", instances, minimum_length=2)
    latch = _numbers(offset["latch_v"], "offset.latch_v", minimum_length=2)

    # Systematic terms
    held = _table(top["held_error"], "held_error", ("level_v", "lsb_v", "msb_v"))
    levels = _numbers(held["level_v"], "held_error.level_v", minimum_length=2)
    _ascending(levels, "held_error.level_v")
    _numbers(held["lsb_v"], "held_error.lsb_v", len(levels))
    _numbers(held["msb_v"], "held_error.msb_v", len(levels))
    kick = _table(top["kick"], "kick", ("ones", "step_v", "share"))
    ones = _numbers(kick["ones"], "kick.ones", minimum_length=2)
    _ascending(ones, "kick.ones")
    _numbers(kick["step_v"], "kick.step_v", len(ones))
    share = _number(kick["share"], "kick.share")
    if not 0 <= share <= 1:
        raise ParameterError(f"kick.share: {share} lies outside 0 to 1")

    # Sample counts
    samples = _table(top["samples"], "samples", ("preamp", "latch", "ladder"))
    if _count(samples["preamp"], "samples.preamp") != instances:
        raise ParameterError(f"samples.preamp: {samples['preamp']} against {instances} preamp samples")
    if _count(samples["latch"], "samples.latch") != len(latch):
        raise ParameterError(f"samples.latch: {samples['latch']} against {len(latch)} latch samples")
    _count(samples["ladder"], "samples.ladder")
    return params


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return validate(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# Ladder

def ladder_taps(params, segments):
    segments = np.asarray(segments, dtype=float)
    source = params["source_ohm"]
    current = (params["vrefp_v"] - params["vrefn_v"]) / (segments.sum(axis=-1, keepdims=True) + 2 * source)
    below = np.cumsum(segments, axis=-1)[..., :TAPS]
    return params["vrefn_v"] + current * (source + below)


def nominal_taps(params):
    return ladder_taps(params, params["segment_ohm"])


# Slice offset

class Offset:
    def __init__(self, offset, preamp_pick=None, latch_pick=None):
        preamp = np.array(offset["preamp_v"], dtype=float)
        latch = np.array(offset["latch_v"], dtype=float)
        if preamp_pick is not None:
            preamp = preamp[:, preamp_pick]
        if latch_pick is not None:
            latch = latch[latch_pick]
        self.common_modes = np.array(offset["cm_v"], dtype=float)
        self.gain = np.array(offset["gain"], dtype=float)
        self.nominal = np.array(offset["nominal_v"], dtype=float)
        self.preamp_mean = preamp.mean(axis=1)
        self.preamp_var = preamp.var(axis=1, ddof=1)
        centred = preamp - self.preamp_mean[:, None]
        self.preamp_cov = (centred[:-1] * centred[1:]).sum(axis=1) / (preamp.shape[1] - 1)
        self.latch_mean = latch.mean()
        self.latch_var = latch.var(ddof=1)

    def _place(self, level):
        level = np.asarray(level, dtype=float)
        lower = np.clip(np.searchsorted(self.common_modes, level) - 1, 0, len(self.common_modes) - 2)
        span = self.common_modes[lower + 1] - self.common_modes[lower]
        weight = np.clip((level - self.common_modes[lower]) / span, 0.0, 1.0)
        return lower, weight

    # Interpolate each preamp instance linearly, so the sigma keeps the correlation between common modes
    def at(self, level):
        lower, weight = self._place(level)
        upper = lower + 1
        gain = (1 - weight) * self.gain[lower] + weight * self.gain[upper]
        mean = ((1 - weight) * self.preamp_mean[lower] + weight * self.preamp_mean[upper]
                + self.latch_mean / gain)
        variance = ((1 - weight) ** 2 * self.preamp_var[lower] + weight ** 2 * self.preamp_var[upper]
                    + 2 * weight * (1 - weight) * self.preamp_cov[lower] + self.latch_var / gain ** 2)
        return mean, np.sqrt(np.maximum(variance, 0.0))

    def sigma_at_common_modes(self):
        return np.sqrt(self.preamp_var + self.latch_var / self.gain ** 2)

    def mean_at_common_modes(self):
        return self.preamp_mean + self.latch_mean / self.gain

    def nominal_at(self, level):
        return np.interp(level, self.common_modes, self.nominal)


# Systematic shift

def _systematic_at(params, taps, held=True):
    taps = np.asarray(taps, dtype=float)
    error = params["held_error"]
    kick = params["kick"]

    # Kick of the LSB decisions, and the held error before the LSB strobe
    shift = -kick["share"] * np.interp(ONES_AT, kick["ones"], kick["step_v"]) + np.zeros_like(taps)
    if held:
        shift -= np.interp(taps, error["level_v"], error["lsb_v"])

    # Slice 0 sees the held error before the MSB strobe and its own residue of the hold step
    shift[..., MSB_INDEX] = params["slice0_residue_v"]
    if held:
        shift[..., MSB_INDEX] -= np.interp(taps[..., MSB_INDEX], error["level_v"], error["msb_v"])
    return shift


def systematic(params):
    return _systematic_at(params, nominal_taps(params))


def nominal_trip(params, k):
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 1 <= k <= TAPS:
        raise ValueError(f"transition {k!r} is not one of 1 to {TAPS}")
    taps = nominal_taps(params)
    level = taps[k - 1]
    return float(level + Offset(params["offset"]).nominal_at(level) + systematic(params)[k - 1])


# Transitions

class Draws:
    def __init__(self, segments, slices):
        self.segments = np.asarray(segments, dtype=float)
        self.slices = np.asarray(slices, dtype=float)

    @classmethod
    def normal(cls, trials, seed):
        generator = np.random.default_rng(seed)
        segments = generator.standard_normal((trials, SEGMENTS))
        slices = generator.standard_normal((trials, SLICES))
        return cls(segments, slices)


def place(params, draws, offset=None, held=True):
    offset = offset or Offset(params["offset"])
    segments = np.array(params["segment_ohm"], dtype=float) * (1 + params["segment_sigma_rel"] * draws.segments)
    taps = ladder_taps(params, segments)
    mean, sigma = offset.at(taps)
    return taps + mean + sigma * draws.slices[:, SLICE_OF] + _systematic_at(params, taps, held)


def transitions(params, trials=4000, seed=1):
    return place(params, Draws.normal(trials, seed))


# Linearity

def worst_three_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.max(np.abs(values.mean(axis=0)) + 3 * values.std(axis=0, ddof=1)))


def linearity(trips):
    lsb = (trips[:, -1] - trips[:, 0]) / (TAPS - 1)
    dnl = np.diff(trips, axis=1) / lsb[:, None] - 1
    line = trips[:, :1] + lsb[:, None] * np.arange(TAPS)
    inl = (trips - line) / lsb[:, None]
    return dnl, inl


def missing_codes(trips, noise_v_rms):
    widths = np.diff(trips, axis=1)
    sigma = np.sqrt(widths.var(axis=0, ddof=1) + 2 * noise_v_rms ** 2)
    return int(np.sum(widths.mean(axis=0) - 3 * sigma <= 0))


# Conversions of a sine

def track(inputs, fraction):
    inputs = np.asarray(inputs, dtype=float)
    return lfilter([1 - fraction], [1, -fraction], inputs, zi=[fraction * inputs[0]])[0]


def sine_inputs(params):
    taps = nominal_taps(params)
    centre = (taps[0] + taps[-1]) / 2
    lsb = (taps[-1] - taps[0]) / (TAPS - 1)
    # Peaks at the centres of codes 0 and 63, the largest sine that the codes reproduce unclipped
    amplitude = 31.5 * lsb
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS
    return centre + amplitude * np.sin(phase)


def held_sine(params):
    inputs = sine_inputs(params)
    # Run two periods and keep the second, so tracking starts in its steady state
    held = track(np.concatenate([inputs, inputs]), params["settling_fraction"])
    return held[SINE_POINTS:]


def convert(trips, held, swap_residue_v=0.0, noise=None):
    trips = np.atleast_2d(np.asarray(trips, dtype=float))
    held = np.asarray(held, dtype=float)
    if noise is None:
        noise = np.zeros((trips.shape[0], held.size, SLICES))

    # Decide the MSB
    msb = held[None, :] > trips[:, None, MSB_INDEX] + noise[:, :, 0]

    # Select the taps, with the swap residue where the MSB changed
    lower = trips[:, None, :MSB_INDEX]
    upper = trips[:, None, MSB_INDEX + 1:]
    thresholds = np.where(msb[:, :, None], upper, lower)
    # A rising MSB leaves the preamps leaning towards 1, so the LSB transitions move down, and a falling one up
    change = msb.astype(float) - np.roll(msb, 1, axis=1)
    thresholds = thresholds - swap_residue_v * change[:, :, None] + noise[:, :, 1:]
    bits = held[None, :, None] > thresholds

    # Filter bubbles and count ones
    padded = np.concatenate([np.ones(bits.shape[:2] + (1,), bool), bits, np.zeros(bits.shape[:2] + (1,), bool)],
                            axis=2)
    majority = (padded[:, :, :-2].astype(int) + padded[:, :, 1:-1] + padded[:, :, 2:]) >= 2
    return SLICES * msb.astype(int) + majority.sum(axis=2)


def sndr(codes, cycles=SINE_CYCLES):
    codes = np.atleast_2d(np.asarray(codes, dtype=float))
    points = codes.shape[1]
    power = np.abs(np.fft.fft(codes, axis=1)) ** 2
    signal = power[:, cycles] + power[:, points - cycles]
    rest = power[:, 1:].sum(axis=1) - signal
    return 10 * np.log10(signal / rest)


def sndr_trials(params, trips, seed):
    held = held_sine(params)
    noise_v = params["noise_v_rms"]
    results = []
    for first in range(0, trips.shape[0], SNDR_CHUNK):
        chunk = trips[first:first + SNDR_CHUNK]
        noise = None
        if noise_v > 0:
            generator = np.random.default_rng([seed, 2, first])
            noise = noise_v * generator.standard_normal((chunk.shape[0], SINE_POINTS, SLICES), dtype=np.float32)
        results.append(sndr(convert(chunk, held, params["swap_residue_v"], noise)))
    return np.concatenate(results)


# Figures

def _evaluate(params, draws, offset, seed, sndr_count):
    trips = place(params, draws, offset)
    dnl, inl = linearity(trips)
    spread = sndr_trials(params, trips[:sndr_count], seed)
    sndr_sigma = spread.std(ddof=1) if spread.size > 1 else 0.0
    return {
        "dnl_3sigma_lsb": worst_three_sigma(dnl),
        "inl_3sigma_lsb": worst_three_sigma(inl),
        "missing_codes": missing_codes(trips, params["noise_v_rms"]),
        "sndr_db": float(spread.mean() - 3 * sndr_sigma),
        "sndr_mean_db": float(spread.mean()),
    }


def figures(params, trials=4000, seed=1, resamples=50, sndr_count=SNDR_TRIALS, log=None):
    validate(params)
    if trials < MIN_TRIALS:
        raise ValueError(f"{trials} trials, at least {MIN_TRIALS} needed")
    if resamples < 2:
        raise ValueError(f"{resamples} resamples, at least 2 needed for a standard error")
    log = log or (lambda text: None)
    draws = Draws.normal(trials, seed)
    sndr_count = min(sndr_count, trials)

    # Draw the transitions
    log(f"drawing {trials} trials with seed {seed}")
    result = _evaluate(params, draws, Offset(params["offset"]), seed, sndr_count)
    trips = place(params, draws, held=False)
    _, inl = linearity(trips)
    result["inl_3sigma_without_held_lsb"] = worst_three_sigma(inl)

    # Bootstrap the block samples
    log(f"bootstrap of {resamples} resamples over the block samples")
    instances = params["samples"]["preamp"]
    latches = params["samples"]["latch"]
    generator = np.random.default_rng([seed, 1])
    spread = {name: [] for name in STANDARD_ERRORS}
    for _ in range(resamples):
        offset = Offset(params["offset"], generator.integers(0, instances, instances),
                        generator.integers(0, latches, latches))
        again = _evaluate(params, draws, offset, seed, sndr_count)
        for name in spread:
            spread[name].append(again[name])
    for name, values in spread.items():
        result[STANDARD_ERRORS[name]] = float(np.std(values, ddof=1))

    result.update(trials=trials, sndr_trials=sndr_count, resamples=resamples,
                  preamp_samples=instances, latch_samples=latches, ladder_samples=params["samples"]["ladder"],
                  noise_estimate_uv=params["noise_v_rms"] * 1e6)
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"figures not finite: {', '.join(bad)}")
    return result


# Command line

def report(params, result):
    offset = Offset(params["offset"])
    print(f"corner {params['corner']}")
    print("common mode (V)  offset mean (mV)  offset sigma (mV)  preamp gain")
    for level, mean, sigma, gain in zip(offset.common_modes, offset.mean_at_common_modes(),
                                        offset.sigma_at_common_modes(), offset.gain):
        print(f"{level:15.4f}  {mean * 1e3:16.3f}  {sigma * 1e3:17.3f}  {gain:11.2f}")
    taps = nominal_taps(params)
    shift = systematic(params)
    print("transition  tap (V)  systematic shift (mV)  nominal trip (V)")
    for k in REPORT_TAPS:
        print(f"{k:10d}  {taps[k - 1]:7.5f}  {shift[k - 1] * 1e3:21.3f}  {nominal_trip(params, k):16.6f}")
    frequency = SINE_CYCLES / SINE_POINTS * SAMPLE_RATE_HZ
    print(f"sine of {SINE_CYCLES} cycles in {SINE_POINTS} conversions, {frequency / 1e6:.4f} MHz at "
          f"{SAMPLE_RATE_HZ / 1e6:.0f} MS/s, SNDR three sigma below its mean over {result['sndr_trials']} trials")

    for name in ("trials", "preamp_samples", "latch_samples", "ladder_samples", "resamples", "sndr_trials"):
        print(f"{name} = {result[name]}")
    for name in ("dnl_3sigma_lsb", "dnl_3sigma_se_lsb", "inl_3sigma_lsb", "inl_3sigma_se_lsb",
                 "inl_3sigma_without_held_lsb"):
        print(f"{name} = {result[name]:.4f}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"missing_codes_se = {result['missing_codes_se']:.3f}")
    for name in ("sndr_db", "sndr_se_db", "sndr_mean_db"):
        print(f"{name} = {result[name]:.3f}")
    print("# comparator noise, input-referred, an estimate from .noise")
    print(f"noise_estimate_uv = {result['noise_estimate_uv']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emeref.model", description="Monte Carlo model of emeref")
    parser.add_argument("parameters", help="model_parameters.json from the block simulations")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trials", type=int, default=4000)
    parser.add_argument("--resamples", type=int, default=50)
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        print(f"reading {arguments.parameters}")
        params = load_parameters(arguments.parameters)
        result = figures(params, arguments.trials, arguments.seed, arguments.resamples, log=print)
        report(params, result)
    except (ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
