# Synthetic staircase records

import numpy as np

from emeref.decoder import LSB, SLICES, VREFN

PERIOD = 50e-9
FIRST_HOLD = 30.1e-9
VDD = 1.2


def write_record(path, codes, errors=None, duty=0.5, hold_errors_mv=None, flip_after_strobe=True, bits_override=None,
                 currents=(-1e-3, -0.5e-3, -125e-6, 125e-6), columns=None):
    """Write a wrdata-style record of an ideal converter fed the centres of codes, warm-up first."""
    errors = errors or {}
    hold_errors_mv = hold_errors_mv or [0.0] * len(codes)
    bits_override = bits_override or {}
    conversions = len(codes)
    falls = FIRST_HOLD + PERIOD * np.arange(conversions + 1)
    rises = falls + (1 - duty) * PERIOD
    time = np.arange(0.0, rises[-1] + 25e-9, 0.25e-9)

    clock = np.full_like(time, VDD)
    for fall, rise in zip(falls, rises):
        clock[(time >= fall) & (time < rise)] = 0.0

    inputs = [codes[0]] + list(codes)
    vin = np.empty_like(time)
    vhold = np.empty_like(time)
    for n, code in enumerate(inputs):
        start = -1.0 if n == 0 else falls[n - 1] + 5e-9
        window = time >= start
        vin[window] = VREFN + (code + 0.5) * LSB
        held = time >= (falls[n] if n else -1.0)
        vhold[held] = VREFN + (code + 0.5) * LSB + 1e-3 * (hold_errors_mv[n - 1] if n else 0.0)

    bits = np.zeros((SLICES, len(time)))
    for n, code in enumerate(inputs):
        read = code + errors.get(n - 1, 0) if n else code
        msb, count = divmod(read, SLICES)
        lsb = bits_override.get(n - 1, [1 if j <= count else 0 for j in range(1, SLICES)]) if n else [1 if j <= count else 0 for j in range(1, SLICES)]
        msb_from = falls[n] + 5e-9
        lsb_from = rises[n] + 3e-9
        bits[0, time >= msb_from] = msb
        if flip_after_strobe:
            bits[0, time >= rises[n] + 10e-9] = 1 - msb
        for j in range(1, SLICES):
            bits[j, time >= lsb_from] = lsb[j - 1]

    table = {"time": time, "v(clk)": clock, "v(vin_source)": vin, "v(xdut.vhold)": vhold}
    for j in range(SLICES):
        table[f"v(d{j})"] = VDD * bits[j]
    for name, voltage, current in zip(("vdd", "vddh", "vrefp", "vrefn"), (VDD, 3.3, 1.0, 0.2), currents):
        table[f"v({name})" if name in ("vdd", "vddh") else f"v({name}_source)"] = np.full_like(time, voltage)
        table[f"{name}_supply#branch"] = np.full_like(time, current)

    names = columns or list(table)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path
