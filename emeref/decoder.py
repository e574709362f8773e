# Staircase decoder

import math
import os
import sys

import numpy as np

VREFN = 0.2
LSB = 0.0125
SLICES = 32
MSB_READ = 20e-9
LSB_READ = 20e-9
SUPPLIES = (
    ("v(vdd)", "vdd_supply#branch"),
    ("v(vddh)", "vddh_supply#branch"),
    ("v(vrefp_source)", "vrefp_supply#branch"),
    ("v(vrefn_source)", "vrefn_supply#branch"),
)


class DecodeError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise DecodeError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(header):
                raise DecodeError(f"{path}:{number}: {len(words)} values under {len(header)} names")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise DecodeError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not header or header[0] != "time":
        raise DecodeError(f"{path}: the first line does not name the columns, starting with time")
    if len(rows) < 2:
        raise DecodeError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise DecodeError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise DecodeError(f"the record has no column {name}")
    return table[name]


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_centre(code):
    return VREFN + (code + 0.5) * LSB


def ideal_code(voltage):
    return int(min(max(math.floor((voltage - VREFN) / LSB), 0), 2 * SLICES - 1))


def thermometer_count(bits):
    # Take the majority of each bit and its neighbours, as the encoder does, with 1 below d1 and 0 above d31
    padded = [1, *bits, 0]
    return sum(1 for j in range(1, len(padded) - 1) if padded[j - 1] + padded[j] + padded[j + 1] >= 2)


def decode(table):
    time = column(table, "time")
    clock = column(table, "v(clk)")
    level = 0.5 * (clock.max() + clock.min())
    falls = crossings(time, clock, level, rising=False)
    rises = crossings(time, clock, level, rising=True)
    if len(falls) < 2:
        raise DecodeError("fewer than two hold edges: no conversion after the warm-up")

    def read(name, at):
        if at > time[-1]:
            raise DecodeError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the read of {name} at {at * 1e9:.1f} ns")
        return float(np.interp(at, time, column(table, name)))

    conversions = []
    for hold in falls[1:]:
        later = rises[rises > hold]
        if not len(later):
            raise DecodeError(f"no rising clock edge after the hold edge at {hold * 1e9:.1f} ns")
        strobe = later[0]
        msb = int(read("v(d0)", hold + MSB_READ) > level)
        bits = [int(read(f"v(d{j})", strobe + LSB_READ) > level) for j in range(1, SLICES)]
        expected = ideal_code(read("v(vin_source)", hold))
        held = read("v(xdut.vhold)", strobe)
        conversions.append({
            "hold_ns": hold * 1e9,
            "expected": expected,
            "code": SLICES * msb + thermometer_count(bits),
            "hold_error_mv": (held - code_centre(expected)) * 1e3,
        })
    return conversions, falls


def power_mw(table, start, stop):
    time = column(table, "time")
    window = (time >= start) & (time <= stop)
    if stop <= start or window.sum() < 2:
        raise DecodeError("no time window for the power average")
    total = 0.0
    for voltage, current in SUPPLIES:
        delivered = -column(table, voltage) * column(table, current)
        total += np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0])
    return total * 1e3


def worst(values):
    return max(values, key=abs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "staircase.txt"
    folder = os.environ.get("SIGNOFF_DIR")
    path = os.path.join(folder, name) if folder and not os.path.isabs(name) else name
    try:
        print(f"decoding {path}")
        table = read_table(path)
        conversions, falls = decode(table)
        power = power_mw(table, falls[0], falls[-1])
    except DecodeError as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1

    for conversion in conversions:
        print("centre {expected:2d} reads {code:2d}, held input {hold_error_mv:+.2f} mV from the centre".format(**conversion))
    errors = [conversion["code"] - conversion["expected"] for conversion in conversions]
    print(f"codes_wrong = {sum(1 for error in errors if error)}")
    print(f"max_code_error = {abs(worst(errors))}")
    print(f"hold_error_mv = {abs(worst([c['hold_error_mv'] for c in conversions])):.3f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
