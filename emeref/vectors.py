# Logic bench vectors

import argparse
import os
import sys

import numpy as np

from emeref.decoder import LSB, VREFN, code_centre
from emeref.model import MSB_INDEX, SEGMENTS, SINE_POINTS, SLICE_OF, SLICES, Draws, ladder_taps, sine_inputs

SETS = ("staircase", "sine", "bubbles", "testmode")
SEED = 5
# Offset sigma of the slice at its worst corner, and a segment spread that keeps the tap sigma within 0.05 LSB
OFFSET_SIGMA_V = 2.0e-3
SEGMENT_SIGMA_REL = 0.01
STAIRCASE_HOLD = 2
BUBBLE_WORDS = 200
BUBBLE_READS = 2
# Test-mode reads: held input (code centre) and msb_force_pin
READS = ((12, 0), (12, 1), (45, 0), (45, 1))
WORD_BITS = SLICES
IDEAL = {"vrefn_v": VREFN, "vrefp_v": VREFN + SEGMENTS * LSB, "source_ohm": 0.0, "segment_ohm": [1.0] * SEGMENTS}


# Transfer

def ideal_transitions():
    return ladder_taps(IDEAL, IDEAL["segment_ohm"])


def drawn_transitions(seed=SEED):
    draws = Draws.normal(1, seed)
    segments = np.array(IDEAL["segment_ohm"]) * (1 + SEGMENT_SIGMA_REL * draws.segments[0])
    return ladder_taps(IDEAL, segments) + OFFSET_SIGMA_V * draws.slices[0, SLICE_OF]


def raw_word(level, trips, force=None):
    """Bits of one conversion, d0 in bit 0; force selects the LSB half in test mode."""
    msb = int(level > trips[MSB_INDEX])
    half = msb if force is None else int(force)
    word = msb
    for j in range(1, SLICES):
        if level > trips[j - 1 + SLICES * half]:
            word |= 1 << j
    return word


def thermometer(code):
    return (code // SLICES) | (((1 << (code % SLICES)) - 1) << 1)


# Encoder reference

def encode(word):
    """Majority of three neighbours over d1..d31, 1 below d1 and 0 above d31, then 32*d0 plus the ones."""
    padded = [1] + [(word >> j) & 1 for j in range(1, SLICES)] + [0]
    ones = sum(1 for j in range(1, SLICES) if padded[j - 1] + padded[j] + padded[j + 1] >= 2)
    return SLICES * (word & 1) + ones


# Cycle reference

def expect(rows):
    """Outputs of each clock for rows of (test_mode, msb_force_pin, shift_en, word).

    Row n is the conversion held at falling edge n. test_mode and msb_force_pin are taken at that edge,
    shift_en at the rising edge that follows. The result of row n holds from that rising edge to the next
    one (code, scan_out) and from falling edge n to the next (test_en, msb_force). None is not known.
    """
    results = []
    scan = [None] * WORD_BITS
    previous = None
    for test_mode, pin, shift, word in rows:
        # Present the last conversion and load or shift its raw bits
        code = None if previous is None else encode(previous)
        if shift:
            scan = scan[1:] + [None]
        elif previous is None:
            scan = [None] * WORD_BITS
        else:
            scan = [(previous >> bit) & 1 for bit in range(WORD_BITS)]
        results.append((code, scan[0], test_mode, test_mode & pin))
        previous = word
    return results


# Sets

def staircase_rows(trips):
    levels = [code_centre(code) for code in range(2 * SLICES)]
    levels += levels[::-1]
    return [(0, 0, 0, raw_word(level, trips)) for level in levels for _ in range(STAIRCASE_HOLD)]


def sine_rows(trips):
    return [(0, 0, 0, raw_word(level, trips)) for level in sine_inputs(IDEAL)]


def bubble_words(seed=SEED, count=BUBBLE_WORDS):
    """Pairs of a clean code and its thermometer word with bubbles put in."""
    generator = np.random.default_rng([seed, 3])
    words = []

    # Flip one bit of a clean thermometer
    for _ in range(count):
        code = int(generator.integers(0, 2 * SLICES))
        words.append((code, thermometer(code) ^ (1 << int(generator.integers(1, SLICES)))))

    # Flip two bits, every other pair adjacent
    for index in range(count):
        code = int(generator.integers(0, 2 * SLICES))
        if index % 2:
            first = int(generator.integers(1, SLICES - 1))
            second = first + 1
        else:
            first, second = (int(bit) for bit in generator.choice(np.arange(1, SLICES), 2, replace=False))
        words.append((code, thermometer(code) ^ (1 << first) ^ (1 << second)))
    return words


def read(normal, forced, pin):
    """Enter test mode with the input held, load the forced conversion and shift it out."""
    # The pin must not reach msb_force outside test mode
    rows = [(0, 1, 0, normal), (0, 1, 0, normal)]

    # Load, then 32 bits d0 first, 33 clocks in test mode
    rows += [(1, pin, 0, forced), (1, pin, 0, forced)]
    rows += [(1, pin, 1, forced)] * (WORD_BITS - 1)

    # Leave test mode
    rows += [(0, pin, 0, normal), (0, 0, 0, normal), (0, 0, 0, normal)]
    return rows


def bubble_rows(seed=SEED):
    words = bubble_words(seed)
    rows = [(0, 0, 0, word) for _, word in words]

    # Read bubbled words through the scan too, which must give them raw
    for _, word in words[-BUBBLE_READS:]:
        rows += read(word, word, word & 1)
    return rows


def read_rows(trips, code, pin):
    level = code_centre(code)
    return read(raw_word(level, trips), raw_word(level, trips, pin), pin)


def testmode_rows(trips):
    rows = []
    for code, pin in READS:
        rows += read_rows(trips, code, pin)
    return rows


# Files

def format_row(row, result):
    test_mode, pin, shift, word = row
    code, scan, test_en, msb_force = result
    code_text = "xx" if code is None else f"{code:02x}"
    scan_text = "x" if scan is None else f"{scan:x}"
    return f"{test_mode:x} {pin:x} {shift:x} {word:08x} {code_text} {scan_text} {test_en:x} {msb_force:x}\n"


def build_sets(trips, seed=SEED):
    return {
        "staircase": staircase_rows(trips),
        "sine": sine_rows(trips),
        "bubbles": bubble_rows(seed),
        "testmode": testmode_rows(trips),
    }


def write_vectors(folder, seed=SEED, log=print):
    os.makedirs(folder, exist_ok=True)
    trips = drawn_transitions(seed)
    ideal = ideal_transitions()
    log(f"transitions: seed {seed}, slice offset sigma {OFFSET_SIGMA_V * 1e3:.1f} mV, "
        f"largest error {np.abs(trips - ideal).max() * 1e3:.2f} mV")

    counts = {}
    for name, rows in build_sets(trips, seed).items():
        path = os.path.join(folder, f"{name}.hex")
        with open(path, "w") as handle:
            for row, result in zip(rows, expect(rows)):
                handle.write(format_row(row, result))
        counts[name] = len(rows)
        log(f"{name}: {len(rows)} rows in {path}")

    # Show what the mismatch and the bubbles do to the codes
    levels = sine_inputs(IDEAL)
    wrong = sum(encode(raw_word(level, trips)) != encode(raw_word(level, ideal)) for level in levels)
    log(f"sine: {wrong} of {SINE_POINTS} codes differ from the ideal transfer")
    bubbles = bubble_words(seed)
    kept = sum(encode(word) == code for code, word in bubbles)
    log(f"bubbles: the encoder keeps the clean code of {kept} of {len(bubbles)} bubbled words")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emeref.vectors", description="Vectors of the logic bench")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    write_vectors(arguments.folder, arguments.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
