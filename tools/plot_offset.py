#!/usr/bin/env python3
"""Offset histogram of the slice."""

import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROW = "offset_sigma"
VREFN = 0.2
LSB = 0.0125
WHERE = re.compile(r"^(?P<corner>\S+) vref=(?P<vref>[0-9.]+), sigma of (?P<samples>\d+) samples$")
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class RunError(Exception):
    pass


def sigma_rows(values, corner):
    if not values.is_file():
        raise RunError(f"{values}: no such file")
    rows = []
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != ROW:
                continue
            where = WHERE.match(row["where"])
            if not where:
                raise RunError(f"{values}: {ROW} row at {row['where']!r} not understood")
            if where["corner"] == corner:
                rows.append({"vref": where["vref"], "samples": int(where["samples"]), "sigma_mv": float(row["value"])})
    if not rows:
        raise RunError(f"{values}: no {ROW} row at {corner}")
    return sorted(rows, key=lambda row: float(row["vref"]))


def read_samples(folder, corner, row):
    prefix = f"{corner}_vref_{row['vref']}_sample_"
    runs = sorted(folder.glob(prefix + "*"), key=lambda path: int(path.name[len(prefix):]))
    numbers = [int(run.name[len(prefix):]) for run in runs]
    if numbers != list(range(1, row["samples"] + 1)):
        raise RunError(f"{folder}: {len(runs)} runs {prefix}N in place of samples 1 to {row['samples']}")
    samples = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise RunError(f"{log}: no such file")
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise RunError(f"{log}: {len(found)} offset_mv lines in place of one")
        samples.append(float(found[0]))
    return np.array(samples)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_offset.py", description="Slice offset histogram at one corner")
    parser.add_argument("run", metavar="RUN", help="folder that holds spec/ of a sign-off run or of signoff sim --out")
    parser.add_argument("out", metavar="OUT.png")
    parser.add_argument("--corner", default="ff_hot")
    arguments = parser.parse_args(argv)
    spec = pathlib.Path(arguments.run) / "spec"

    # Read the sigma rows and the samples behind them
    taps = []
    try:
        print(f"reading {spec / 'values.csv'}")
        rows = sigma_rows(spec / "values.csv", arguments.corner)
        for row in rows:
            print(f"reading {row['samples']} runs of {arguments.corner} at vref {row['vref']} V under {spec / 'offset'}")
            samples = read_samples(spec / "offset", arguments.corner, row)
            sigma = samples.std(ddof=1)
            # Hold the samples to the row, so the plot shows what was judged
            if not math.isclose(sigma, row["sigma_mv"], rel_tol=1e-9, abs_tol=1e-12):
                raise RunError(f"sigma {sigma:.6f} mV of the runs at vref {row['vref']} V against "
                               f"{row['sigma_mv']:.6f} mV in values.csv")
            taps.append((row, samples))
    except RunError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    # Draw one histogram with the taps side by side in each bin
    reach = max(np.abs(samples).max() for _, samples in taps)
    edge = math.ceil(reach + 0.5)
    bins = np.arange(-edge, edge + 0.5, 1.0)
    labels = []
    for row, samples in taps:
        tap = round((float(row["vref"]) - VREFN) / LSB)
        labels.append(f"vref {row['vref']} V (T{tap}), mean {samples.mean():+.2f} mV, sigma {samples.std(ddof=1):.2f} mV")
    figure, axis = plt.subplots(figsize=(7.5, 4.5))
    axis.hist([samples for _, samples in taps], bins=bins, label=labels, color=["tab:blue", "tab:orange", "tab:green"],
              edgecolor="white", linewidth=0.5)
    axis.set_xlabel("slice input-referred offset (mV)")
    axis.set_ylabel("samples per 1 mV bin")
    counts = {row["samples"] for row, _ in taps}
    each = f", {counts.pop()} samples at each tap" if len(counts) == 1 else ""
    axis.set_title(f"Slice offset at {arguments.corner}{each}")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.grid(axis="y", color="0.9")
    axis.set_axisbelow(True)
    axis.legend(loc="upper left", fontsize="small")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=100)
    plt.close(figure)

    for label in labels:
        print(label)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
