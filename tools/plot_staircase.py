#!/usr/bin/env python3
"""Staircase plot."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from emeref import decoder  # noqa: E402

CODES = 2 * decoder.SLICES


def corner_of(records):
    names = {re.sub(r"_segment_\d+(\.0)?$", "", pathlib.Path(record).parent.name) for record in records}
    return names.pop() if len(names) == 1 else None


def read_centres(records):
    centres = {}
    for record in records:
        print(f"reading {record}")
        table = decoder.read_table(record)
        conversions, _ = decoder.decode(table)
        for conversion in conversions:
            centre = conversion["expected"]
            if centre in centres:
                raise decoder.DecodeError(f"{record}: centre {centre} again, first read in {centres[centre]['record']}")
            hold = conversion["hold_ns"] * 1e-9
            conversion["input_v"] = float(np.interp(hold, table["time"], decoder.column(table, "v(vin_source)")))
            conversion["record"] = record
            centres[centre] = conversion
    return [centres[centre] for centre in sorted(centres)]


def draw(centres, out, corner):
    inputs = np.array([conversion["input_v"] for conversion in centres])
    codes = np.array([conversion["code"] for conversion in centres])
    errors = np.array([conversion["hold_error_mv"] for conversion in centres])
    numbers = np.array([conversion["expected"] for conversion in centres])
    wrong = codes != numbers

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})

    # Draw the ideal transfer and the codes read
    edges = decoder.VREFN + decoder.LSB * np.arange(CODES + 1)
    top.stairs(np.arange(CODES), edges, baseline=None, color="0.6", label="ideal")
    top.plot(inputs[~wrong], codes[~wrong], "o", markersize=3, color="tab:blue", label="code read")
    if wrong.any():
        top.plot(inputs[wrong], codes[wrong], "x", markersize=6, color="tab:red", label="code read, wrong")
    top.set_ylabel("output code")
    top.set_ylim(-2, CODES + 1)
    top.set_yticks(range(0, CODES + 1, 8))
    top.grid(color="0.9")
    top.legend(loc="upper left")
    if corner:
        top.set_title(f"Staircase at the code centres, {corner}")

    # Draw the held error below, with a break where centres are missing
    gaps = np.nonzero(np.diff(numbers) > 1)[0] + 1
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.plot(np.insert(inputs, gaps, np.nan), np.insert(errors, gaps, np.nan), "o-", markersize=3, linewidth=0.8,
                color="tab:blue")
    bottom.set_ylabel("vhold - vin\nat LSB strobe (mV)")
    bottom.set_xlabel("input vin (V)")
    bottom.set_xlim(decoder.VREFN - decoder.LSB, decoder.VREFN + (CODES + 1) * decoder.LSB)
    bottom.grid(color="0.9")

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_staircase.py", description="Staircase transfer and held error")
    parser.add_argument("out", metavar="OUT.png")
    parser.add_argument("records", metavar="RECORD", nargs="+", help="staircase.txt of each segment of one corner")
    parser.add_argument("--partial", action="store_true", help="plot even when some of the 64 centres are missing")
    arguments = parser.parse_args(argv)

    try:
        centres = read_centres(arguments.records)
    except decoder.DecodeError as error:
        print(f"plot_staircase: {error}", file=sys.stderr)
        return 1

    # Refuse a plot with centres missing unless asked for
    missing = sorted(set(range(CODES)) - {conversion["expected"] for conversion in centres})
    if missing:
        print(f"{len(centres)} of {CODES} centres, {len(missing)} missing")
        if not arguments.partial:
            print("plot_staircase: centres missing, give every segment record or --partial", file=sys.stderr)
            return 1

    corner = corner_of(arguments.records)
    draw(centres, arguments.out, corner)
    wrong = sum(1 for conversion in centres if conversion["code"] != conversion["expected"])
    worst = decoder.worst([conversion["hold_error_mv"] for conversion in centres])
    print(f"corner {corner or 'not named by the folders'}")
    print(f"{len(centres)} centres, {wrong} read wrong, held error {min(c['hold_error_mv'] for c in centres):+.3f} "
          f"to {max(c['hold_error_mv'] for c in centres):+.3f} mV, largest {abs(worst):.3f} mV")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
