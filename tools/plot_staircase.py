#!/usr/bin/env python3
"""Staircase plot."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from emeref import decoder  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print("usage: plot_staircase.py OUT.png RECORD...", file=sys.stderr)
        return 2
    out, records = argv[0], argv[1:]
    centres, codes, errors = [], [], []

    # decode every segment record
    for record in records:
        print(f"reading {record}")
        conversions, _ = decoder.decode(decoder.read_table(record))
        for conversion in conversions:
            centres.append(conversion["expected"])
            codes.append(conversion["code"])
            errors.append(conversion["hold_error_mv"])

    # draw codes and held-input error against the centre
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.step(range(64), range(64), where="mid", color="0.7", label="ideal")
    top.plot(centres, codes, "o", markersize=3, label="transistors")
    top.set_ylabel("code")
    top.legend(loc="upper left")
    bottom.plot(centres, errors, "o", markersize=3)
    bottom.set_ylabel("vhold - centre (mV)")
    bottom.set_xlabel("code centre")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    wrong = sum(1 for centre, code in zip(centres, codes) if centre != code)
    print(f"{len(codes)} centres, {wrong} wrong, plot in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
