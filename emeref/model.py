# Monte Carlo model of the converter

import argparse
import json
import math
import sys
import time

import numpy as np
from scipy.stats import binom

SEGMENTS = 64
TAPS = 63
SLICES = 32
MSB_TRANSITION = 32
PARTS = 20000
MIN_TRIALS = 3000
TAP_TOLERANCE_V = 20e-6
REPORT_TAPS = (1, 8, 16, 31, 32, 33, 48, 63)
STANDARD_ERRORS = {"dnl_3sigma_lsb": "dnl_3sigma_se_lsb", "inl_3sigma_lsb": "inl_3sigma_se_lsb",
                   "missing_codes": "missing_codes_se", "dnl_part_lsb": "dnl_part_se_lsb",
                   "inl_part_lsb": "inl_part_se_lsb", "dnl_part_beyond_pct": "dnl_part_beyond_se_pct",
                   "inl_part_beyond_pct": "inl_part_beyond_se_pct"}

# Limits of an untrimmed part at its worst code
DNL_LIMIT_LSB = 0.9
INL_LIMIT_LSB = 0.75

# Tail points over parts and SNDR trials
PART_FRACTION = 0.99865
SNDR_FRACTION = 0.00135
CONFIDENCE = 0.95

# Nominal ladder, for the table points that a transition reads
NOMINAL_VREFN_V = 0.2
NOMINAL_LSB_V = 0.0125

SAMPLE_RATE_HZ = 20e6
SINE_POINTS = 4096
SINE_CYCLES = 227
SNDR_TRIALS = 10000
SNDR_CHUNK = 10
NOISE_WIDTH_SIGMA = 8.0
MIN_SINE_SAMPLES = 12
# Quartic in the level for both the static and the slope term, because the sampler's on-resistance peaks inside
# the range. Quadratics left 0.72 mV rms at tt and cubics 0.78 mV at ss_hot with vddh 3.0 V.
HELD_DEGREE = 4
SINE_TOLERANCE = 0.02
DUTY_RANGE = (0.45, 0.55)

# Slice of each transition, and the LSB slices that read 1 at it
SLICE_OF = np.array([k if k <= 31 else (0 if k == 32 else k - 32) for k in range(1, TAPS + 1)])
ONES_AT = np.array([k - 1 if k <= 31 else (k - 33 if k >= 33 else 0) for k in range(1, TAPS + 1)])
MSB_INDEX = 31


class ParameterError(ValueError):
    pass


# Parameter file

SCALARS = ("lsb_v", "vrefp_v", "vrefn_v", "source_ohm", "segment_sigma_rel", "slice0_residue_v",
           "settling_fraction", "clock_duty", "noise_v_rms")
TABLES = ("tap_v", "segment_ohm", "offset", "held_error", "kick", "swap_residue_v", "supply", "samples")
SINE_KEYS = ("frequency_hz", "amplitude_v", "centre_v", "level_v", "slope_v_per_s", "held_v")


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


def validate(params, sine=True):
    top = _table(params, "parameters", ("corner",) + TABLES + SCALARS + (("sine",) if sine else ()))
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

    # Swap residue and clock
    swap = _table(top["swap_residue_v"], "swap_residue_v", ("up", "down"))
    for key in ("up", "down"):
        _number(swap[key], f"swap_residue_v.{key}")
    low, high = DUTY_RANGE
    if not low <= top["clock_duty"] <= high:
        raise ParameterError(f"clock_duty: {top['clock_duty']} lies outside {low} to {high}")

    # Supply of the block decks
    supply = _table(top["supply"], "supply", ("vddh_v", "preamp_gain", "v_rl_v"))
    vddh, gain, output = (_number(supply[key], f"supply.{key}") for key in ("vddh_v", "preamp_gain", "v_rl_v"))
    if vddh <= 0 or gain <= 0 or not 0 < output < vddh:
        raise ParameterError("supply: vddh_v and preamp_gain must be positive, and v_rl_v must lie between 0 "
                             "and vddh_v")

    # Sampler run on a sine
    if "sine" in top:
        _validate_sine(top["sine"])

    # Sample counts
    samples = _table(top["samples"], "samples", ("preamp", "latch", "ladder"))
    if _count(samples["preamp"], "samples.preamp") != instances:
        raise ParameterError(f"samples.preamp: {samples['preamp']} against {instances} preamp samples")
    if _count(samples["latch"], "samples.latch") != len(latch):
        raise ParameterError(f"samples.latch: {samples['latch']} against {len(latch)} latch samples")
    _count(samples["ladder"], "samples.ladder")
    return params


def _validate_sine(sine):
    sine = _table(sine, "sine", SINE_KEYS)
    frequency = _number(sine["frequency_hz"], "sine.frequency_hz")
    amplitude = _number(sine["amplitude_v"], "sine.amplitude_v")
    centre = _number(sine["centre_v"], "sine.centre_v")
    if not 0 < frequency < SAMPLE_RATE_HZ / 2:
        raise ParameterError(f"sine.frequency_hz: {frequency} lies outside 0 to {SAMPLE_RATE_HZ / 2:.0f} Hz")
    if amplitude <= 0:
        raise ParameterError("sine.amplitude_v must be positive")
    levels = _numbers(sine["level_v"], "sine.level_v", minimum_length=MIN_SINE_SAMPLES)
    _numbers(sine["slope_v_per_s"], "sine.slope_v_per_s", len(levels))
    _numbers(sine["held_v"], "sine.held_v", len(levels))
    fitted = fit_sine(levels, frequency)
    if (fitted["rms_v"] > SINE_TOLERANCE * amplitude or abs(fitted["amplitude_v"] - amplitude) > SINE_TOLERANCE
            * amplitude or abs(fitted["centre_v"] - centre) > SINE_TOLERANCE * amplitude):
        raise ParameterError(f"sine.level_v: not a sine of {amplitude:g} V about {centre:g} V at {frequency:g} Hz "
                             f"over conversions at {SAMPLE_RATE_HZ / 1e6:.0f} MS/s (best fit {fitted['amplitude_v']:g} V "
                             f"about {fitted['centre_v']:g} V, {fitted['rms_v'] * 1e3:.3f} mV rms off)")
    held_fit(sine)


def load_parameters(path, sine=True):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return validate(params, sine)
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
        return nominal_offset(self.common_modes, self.nominal, level)


def nominal_offset(common_modes, nominal, level):
    return np.interp(level, np.asarray(common_modes, dtype=float), np.asarray(nominal, dtype=float))


# Systematic shift

def _check_transition(k):
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 1 <= k <= TAPS:
        raise ValueError(f"transition {k!r} is not one of 1 to {TAPS}")


def _systematic_at(params, taps, held=True, transitions=None):
    taps = np.asarray(taps, dtype=float)
    numbers = np.arange(1, TAPS + 1) if transitions is None else np.asarray(transitions)
    error = params["held_error"]
    kick = params["kick"]
    lsb = numbers != MSB_TRANSITION
    msb = ~lsb
    shift = np.empty_like(taps)

    # Kick of the LSB decisions, and the held error before the LSB strobe
    if lsb.any():
        shift[..., lsb] = -kick["share"] * np.interp(ONES_AT[numbers[lsb] - 1], kick["ones"], kick["step_v"])
        if held:
            shift[..., lsb] -= np.interp(taps[..., lsb], error["level_v"], error["lsb_v"])

    # Slice 0 sees the held error before the MSB strobe and its own residue of the hold step
    if msb.any():
        shift[..., msb] = params["slice0_residue_v"]
        if held:
            shift[..., msb] -= np.interp(taps[..., msb], error["level_v"], error["msb_v"])
    return shift


def systematic(params):
    return _systematic_at(params, nominal_taps(params))


def _bracket(value, points):
    points = np.asarray(points, dtype=float)
    if points.size == 0:
        raise ValueError("an empty table has no point to read")
    upper = int(np.searchsorted(points, value))
    if upper == points.size:
        return [upper - 1]
    if upper == 0 or points[upper] == value:
        return [upper]
    return [upper - 1, upper]


def needed_points(k, levels_v, ones, vrefn_v=NOMINAL_VREFN_V, lsb_v=NOMINAL_LSB_V):
    _check_transition(k)
    # Bracket the nominal tap, which lies within a millivolt of the real one, while the levels sit at code centres
    levels = _bracket(vrefn_v + k * lsb_v, levels_v)
    if k == MSB_TRANSITION:
        return levels, []
    return levels, _bracket(ONES_AT[k - 1], ones)


def nominal_trip(params, k):
    _check_transition(k)
    level = nominal_taps(params)[k - 1]
    offset = params["offset"]
    shift = _systematic_at(params, [level], transitions=[k])[0]
    return float(level + nominal_offset(offset["cm_v"], offset["nominal_v"], level) + shift)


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


def drawn_taps(params, draws):
    segments = np.array(params["segment_ohm"], dtype=float) * (1 + params["segment_sigma_rel"] * draws.segments)
    return ladder_taps(params, segments)


def _stack(taps, shift, offset, draws):
    mean, sigma = offset.at(taps)
    return taps + mean + sigma * draws.slices[:, SLICE_OF] + shift


def place(params, draws, offset=None, held=True):
    taps = drawn_taps(params, draws)
    return _stack(taps, _systematic_at(params, taps, held), offset or Offset(params["offset"]), draws)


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


def order_point(values, fraction, confidence=CONFIDENCE):
    """The fraction point of the values and the distribution-free interval of that order statistic."""
    values = np.sort(np.asarray(values, dtype=float))
    count = values.size
    # The point is the ceil(n p)-th smallest value, the first with at least a fraction p of the values at or below it
    rank = max(1, math.ceil(count * fraction - 1e-9))
    tail = (1 - confidence) / 2
    low = int(binom.ppf(tail, count, fraction))
    high = int(binom.ppf(1 - tail, count, fraction)) + 1
    if low < 1 or high > count:
        raise ValueError(f"{count} values are too few for a {confidence:.0%} interval of the {fraction:.3%} point")
    return float(values[rank - 1]), float(values[low - 1]), float(values[high - 1])


def part_figures(dnl, inl):
    result = {}
    for name, values, limit in (("dnl", dnl, DNL_LIMIT_LSB), ("inl", inl, INL_LIMIT_LSB)):
        worst = np.max(np.abs(values), axis=1)
        point, low, high = order_point(worst, PART_FRACTION)
        result.update({f"{name}_part_lsb": point, f"{name}_part_low_lsb": low, f"{name}_part_high_lsb": high,
                       f"{name}_part_beyond_pct": 100 * float(np.mean(worst > limit))})
    return result


# Held input of a sine

def fit_sine(values, frequency_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    values = np.asarray(values, dtype=float)
    phase = 2 * np.pi * frequency_hz * np.arange(values.size) / sample_rate_hz
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residue = values - basis @ coefficients
    return {"centre_v": float(coefficients[0]), "amplitude_v": float(np.hypot(*coefficients[1:])),
            "rms_v": float(np.sqrt(np.mean(residue ** 2)))}


def _held_basis(sine, level, slope):
    # Scale the level and slope of the run to about one, so the columns are of one size
    scaled = (np.asarray(level, dtype=float) - sine["centre_v"]) / sine["amplitude_v"]
    rate = np.asarray(slope, dtype=float) / (2 * np.pi * sine["frequency_hz"] * sine["amplitude_v"])
    static = np.stack([scaled ** power for power in range(HELD_DEGREE + 1)], axis=-1)
    return static, rate[..., None] * static


def held_fit(sine):
    level = np.array(sine["level_v"], dtype=float)
    held = np.array(sine["held_v"], dtype=float)
    basis = np.hstack(_held_basis(sine, level, sine["slope_v_per_s"]))
    singular = np.linalg.svd(basis, compute_uv=False)
    if singular[-1] <= 1e-9 * singular[0]:
        raise ParameterError(f"sine: the fit of the held error to the level and the slope is singular "
                             f"(singular values {singular[0]:.3g} to {singular[-1]:.3g})")

    # Fit and take the leverage of each sample for its leave-one-out residual
    coefficients, *_ = np.linalg.lstsq(basis, held - level, rcond=None)
    residue = held - level - basis @ coefficients
    orthonormal, _ = np.linalg.qr(basis)
    leverage = np.sum(orthonormal ** 2, axis=1)
    if leverage.max() > 1 - 1e-9:
        raise ParameterError(f"sine: sample {int(leverage.argmax())} alone fixes the held-error fit, "
                             "so its leave-one-out residual is undefined")
    return {"static": coefficients[:HELD_DEGREE + 1], "dynamic": coefficients[HELD_DEGREE + 1:],
            "rms_v": float(np.sqrt(np.mean(residue ** 2))),
            "loo_rms_v": float(np.sqrt(np.mean((residue / (1 - leverage)) ** 2))),
            "error_rms_v": fit_sine(held, sine["frequency_hz"])["rms_v"]}


# Conversions of a sine

def _sine(params):
    taps = nominal_taps(params)
    centre = (taps[0] + taps[-1]) / 2
    lsb = (taps[-1] - taps[0]) / (TAPS - 1)
    # Peaks at the centres of codes 0 and 63, the largest sine that the codes reproduce unclipped
    amplitude = 31.5 * lsb
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_POINTS) / SINE_POINTS
    rate = 2 * np.pi * SINE_CYCLES / SINE_POINTS * SAMPLE_RATE_HZ
    return centre + amplitude * np.sin(phase), amplitude * rate * np.cos(phase)


def sine_inputs(params):
    return _sine(params)[0]


def held_sine(params):
    inputs, slopes = _sine(params)
    _, dynamic = _held_basis(params["sine"], inputs, slopes)
    # Add only the slope term, because the held-error table of the transitions already carries the static held error
    return inputs + dynamic @ held_fit(params["sine"])["dynamic"]


def _add_noise(margin, noise_v, generator):
    if noise_v <= 0:
        return
    # Draw noise only for decisions within 8 sigma of their threshold. A decision farther off flips with a
    # probability below 1e-15, and skipping it saves all but a few draws a conversion.
    near = np.flatnonzero(np.abs(margin) < NOISE_WIDTH_SIGMA * noise_v)
    margin.flat[near] -= noise_v * generator.standard_normal(near.size)


def convert(trips, held, swap_residue_v=None, noise_v=0.0, generator=None):
    trips = np.atleast_2d(np.asarray(trips, dtype=float))
    held = np.asarray(held, dtype=float)
    swap = swap_residue_v or {"up": 0.0, "down": 0.0}
    if noise_v > 0 and generator is None:
        raise ValueError("noise needs a random generator")

    # Decide the MSB
    margin = held[None, :] - trips[:, MSB_INDEX, None]
    _add_noise(margin, noise_v, generator)
    msb = margin > 0

    # Move the LSB thresholds by -up where the MSB rose and by -down where it fell. The sine is coherent,
    # so the last conversion precedes the first.
    before = np.roll(msb, 1, axis=1)
    shift = np.where(msb & ~before, swap["up"], 0.0) + np.where(before & ~msb, swap["down"], 0.0)
    thresholds = np.where(msb[:, :, None], trips[:, None, MSB_INDEX + 1:], trips[:, None, :MSB_INDEX])
    margin = (held[None, :] + shift)[:, :, None] - thresholds
    _add_noise(margin, noise_v, generator)

    # Pack the 31 LSB decisions into one word, so the bubble filter is three word operations
    word = np.packbits(margin > 0, axis=2, bitorder="little").view("<u4")[..., 0]
    below = (word << 1) | 1
    above = word >> 1
    majority = ((below & word) | (word & above) | (below & above)) & np.uint32(2 ** (SLICES - 1) - 1)
    return SLICES * msb.astype(int) + np.bitwise_count(majority).astype(int)


def sndr(codes, cycles=SINE_CYCLES):
    codes = np.atleast_2d(np.asarray(codes, dtype=float))
    points = codes.shape[1]
    power = np.abs(np.fft.rfft(codes, axis=1)) ** 2

    # Count every bin but DC and Nyquist twice, for the half of the spectrum that rfft leaves out
    weight = np.full(power.shape[1], 2.0)
    weight[0] = 0.0
    if points % 2 == 0:
        weight[-1] = 1.0
    signal = 2 * power[:, cycles]
    rest = (power * weight).sum(axis=1) - signal
    return 10 * np.log10(signal / rest)


def sndr_trials(params, trips, seed):
    held = held_sine(params)
    noise_v = params["noise_v_rms"]
    results = []
    for first in range(0, trips.shape[0], SNDR_CHUNK):
        generator = np.random.default_rng([seed, 2, first])
        codes = convert(trips[first:first + SNDR_CHUNK], held, params["swap_residue_v"], noise_v, generator)
        results.append(sndr(codes))
    return np.concatenate(results)


# Figures

def _evaluate(params, draws, offset, taps, shift):
    trips = _stack(taps, shift, offset, draws)
    dnl, inl = linearity(trips)
    result = {
        "dnl_3sigma_lsb": worst_three_sigma(dnl),
        "inl_3sigma_lsb": worst_three_sigma(inl),
        "missing_codes": missing_codes(trips, params["noise_v_rms"]),
    }
    result.update(part_figures(dnl, inl))
    return result, trips


def figures(params, trials=PARTS, seed=1, resamples=50, sndr_count=SNDR_TRIALS, log=None, sine=True):
    validate(params, sine)
    if trials < MIN_TRIALS:
        raise ValueError(f"{trials} trials, at least {MIN_TRIALS} needed")
    sndr_count = min(sndr_count, trials)
    if sndr_count < MIN_TRIALS:
        raise ValueError(f"{sndr_count} SNDR trials, at least {MIN_TRIALS} needed")
    if resamples < 2:
        raise ValueError(f"{resamples} resamples, at least 2 needed for a standard error")
    log = log or (lambda text: None)
    draws = Draws.normal(trials, seed)

    # Draw the transitions
    log(f"drawing {trials} trials with seed {seed}")
    start = time.perf_counter()
    taps = drawn_taps(params, draws)
    shift = _systematic_at(params, taps)
    offset = Offset(params["offset"])
    result, trips = _evaluate(params, draws, offset, taps, shift)
    _, inl = linearity(_stack(taps, _systematic_at(params, taps, held=False), offset, draws))
    result["inl_3sigma_without_held_lsb"] = worst_three_sigma(inl)
    log(f"transitions took {time.perf_counter() - start:.1f} s")

    # Convert the sine in the first parts
    if sine:
        log(f"SNDR of the first {sndr_count} parts, {SINE_POINTS} conversions each")
        start = time.perf_counter()
        spread = sndr_trials(params, trips[:sndr_count], seed)
        # sndr_db is the ceil(n x 0.135 %)-th lowest trial, the 14th lowest of 10,000
        result["sndr_db"], result["sndr_low_db"], result["sndr_high_db"] = order_point(spread, SNDR_FRACTION)
        result["sndr_mean_db"] = float(spread.mean())
        log(f"SNDR trials took {time.perf_counter() - start:.1f} s")
        held = held_fit(params["sine"])
        result.update(sndr_trials=sndr_count, sine_samples=len(params["sine"]["level_v"]),
                      held_sine_rms_mv=held["rms_v"] * 1e3, held_sine_loo_rms_mv=held["loo_rms_v"] * 1e3,
                      held_sine_error_rms_mv=held["error_rms_v"] * 1e3)

    # Bootstrap the block samples
    log(f"bootstrap of {resamples} resamples over the block samples")
    start = time.perf_counter()
    instances = params["samples"]["preamp"]
    latches = params["samples"]["latch"]
    generator = np.random.default_rng([seed, 1])
    spread = {name: [] for name in STANDARD_ERRORS}
    for _ in range(resamples):
        offset = Offset(params["offset"], generator.integers(0, instances, instances),
                        generator.integers(0, latches, latches))
        again, _ = _evaluate(params, draws, offset, taps, shift)
        for name in spread:
            spread[name].append(again[name])
    for name, values in spread.items():
        result[STANDARD_ERRORS[name]] = float(np.std(values, ddof=1))
    log(f"bootstrap took {time.perf_counter() - start:.1f} s")

    # Add the binomial error of the parts drawn to the bootstrap error of the parts beyond the limits
    for name in ("dnl_part_beyond_pct", "inl_part_beyond_pct"):
        share = result[name] / 100
        drawn = 100 * math.sqrt(share * (1 - share) / trials)
        result[STANDARD_ERRORS[name]] = math.hypot(drawn, result[STANDARD_ERRORS[name]])

    result.update(trials=trials, parts=trials, resamples=resamples, preamp_samples=instances, latch_samples=latches,
                  ladder_samples=params["samples"]["ladder"], noise_estimate_uv=params["noise_v_rms"] * 1e6)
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
    sine = "sndr_db" in result
    frequency = SINE_CYCLES / SINE_POINTS * SAMPLE_RATE_HZ
    if sine:
        print(f"sine of {SINE_CYCLES} cycles in {SINE_POINTS} conversions, {frequency / 1e6:.4f} MHz at "
              f"{SAMPLE_RATE_HZ / 1e6:.0f} MS/s, SNDR at its {SNDR_FRACTION:.3%} point over {result['sndr_trials']} "
              f"trials, held input fitted to a sampler run of {result['sine_samples']} conversions at "
              f"{params['sine']['frequency_hz'] / 1e6:.4f} MHz")
    else:
        print("no sampler run on a sine in this run, so neither the SNDR nor the held-input agreement is computed")
    print(f"parts at their worst code, {PART_FRACTION:.3%} point over {result['parts']} parts, "
          f"{CONFIDENCE:.0%} interval, beyond {DNL_LIMIT_LSB} LSB of DNL and {INL_LIMIT_LSB} LSB of INL")

    counts = ("trials", "parts", "preamp_samples", "latch_samples", "ladder_samples", "resamples")
    for name in counts + (("sine_samples", "sndr_trials") if sine else ()):
        print(f"{name} = {result[name]}")

    # Block decks
    supply = params["supply"]
    print(f"vddh_v = {supply['vddh_v']:.4g}")
    print(f"preamp_gain = {supply['preamp_gain']:.4f}")
    print(f"v_rl_v = {supply['v_rl_v']:.4f}")
    print(f"clock_duty = {params['clock_duty']:.3f}")
    print(f"swap_residue_up_mv = {params['swap_residue_v']['up'] * 1e3:.4f}")
    print(f"swap_residue_down_mv = {params['swap_residue_v']['down'] * 1e3:.4f}")
    print("# settling_fraction is what a full-scale step leaves at the hold after the shortest track, for diagnosis")
    print(f"settling_fraction = {params['settling_fraction']:.4e}")
    for name in ("held_sine_rms_mv", "held_sine_loo_rms_mv", "held_sine_error_rms_mv") if sine else ():
        print(f"{name} = {result[name]:.4f}")

    # Linearity
    for name in ("dnl_3sigma_lsb", "dnl_3sigma_se_lsb", "inl_3sigma_lsb", "inl_3sigma_se_lsb",
                 "inl_3sigma_without_held_lsb"):
        print(f"{name} = {result[name]:.4f}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"missing_codes_se = {result['missing_codes_se']:.3f}")
    for name in ("dnl", "inl"):
        for figure in ("part_lsb", "part_low_lsb", "part_high_lsb", "part_se_lsb"):
            print(f"{name}_{figure} = {result[f'{name}_{figure}']:.4f}")
        for figure in ("part_beyond_pct", "part_beyond_se_pct"):
            print(f"{name}_{figure} = {result[f'{name}_{figure}']:.4f}")

    # SNDR
    for name in ("sndr_db", "sndr_low_db", "sndr_high_db", "sndr_mean_db") if sine else ():
        print(f"{name} = {result[name]:.3f}")
    print("# comparator noise, input-referred, an estimate from .noise")
    print(f"noise_estimate_uv = {result['noise_estimate_uv']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emeref.model", description="Monte Carlo model of emeref")
    parser.add_argument("parameters", help="model_parameters.json from the block simulations")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trials", type=int, default=PARTS, help="parts drawn")
    parser.add_argument("--sndr-trials", type=int, default=SNDR_TRIALS, help="parts of those that convert the sine")
    parser.add_argument("--resamples", type=int, default=50)
    parser.add_argument("--no-sine", action="store_true", help="linearity only, from block runs without the sine")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        print(f"reading {arguments.parameters}")
        params = load_parameters(arguments.parameters, not arguments.no_sine)
        result = figures(params, arguments.trials, arguments.seed, arguments.resamples, arguments.sndr_trials,
                         log=print, sine=not arguments.no_sine)
        report(params, result)
    except (ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
