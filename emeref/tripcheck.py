# Converter trip check

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from emeref import blocks, model

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "tripcheck.sp"
TAPS = (1, 8, 16, 31, 32, 33, 48, 63)
FIGURES = ("trip_mv", "tap_node_mv", "held_msb_mv", "held_lsb_mv", "kick_mv", "ones")
SLICE0_FIGURES = ("slice0_out_mv", "slice0_in_mv")
FAILED_TRIP_MV = 1000.0

ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such vector|is not a valid .* line, ignored|^undefined parameter|"
    r"unable to open input file|^too (few|many) parameters for subcircuit|\bmeas(ure)?\b.*\bfailed|"
    r"^\s*\w+\s*=\s*failed\s*$",
    re.IGNORECASE)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PROGRESS = ("warm-up:", "step ", "conversion ", "tap ", "no trip point")


class TripCheckError(RuntimeError):
    pass


def parse(text):
    """The figures of a trip-check log, or TripCheckError for an error, a missing or garbled value or a failed search."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise TripCheckError("ngspice reported: " + "; ".join(errors[:3]))

    # last printed value of each figure
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in FIGURES + SLICE0_FIGURES:
            found[match[1].lower()] = match[2]

    figures = {}
    for name in FIGURES:
        if name not in found:
            raise TripCheckError(f"{name} is missing from the log")
        if not NUMBER.fullmatch(found[name]) or not math.isfinite(float(found[name])):
            raise TripCheckError(f"{name} is not a number: {found[name]!r}")
        figures[name] = float(found[name])

    # slice 0's view of the hold step, printed at tap 32 only
    for name in SLICE0_FIGURES:
        if name in found:
            if not NUMBER.fullmatch(found[name]) or not math.isfinite(float(found[name])):
                raise TripCheckError(f"{name} is not a number: {found[name]!r}")
            figures[name] = float(found[name])

    if figures["trip_mv"] >= FAILED_TRIP_MV:
        raise TripCheckError("the bisection found no trip point (trip_mv = 1000)")
    if figures["ones"] != round(figures["ones"]) or not 0 <= figures["ones"] <= 31:
        raise TripCheckError(f"ones is not a count of LSB slices: {found['ones']}")
    return figures


def compose(tap, header, netlist, step_max=None):
    """The bench deck with the corner's header and cells, its includes made absolute and the tap set."""
    lines = BENCH.read_text().splitlines()
    title, body = lines[0], lines[1:]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]

    deck = [title, f".include {pathlib.Path(header).resolve()}", f".include {pathlib.Path(netlist).resolve()}"]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(BENCH.parent / words[1]).resolve()}"
        deck.append(line)

    # Later .param lines win, as in the decks that signoff writes
    deck.append(f".param tap={tap}")
    if step_max is not None:
        deck.append(f".param step_max={step_max}")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run(tap, header, netlist, folder, step_max=None, progress=sys.stderr):
    """Run the trip check at one tap in folder; return its figures and the CPU minutes of ngspice."""
    if tap not in TAPS:
        raise TripCheckError(f"tap {tap} is not one of {TAPS}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"tripcheck_tap{tap}.sp"
    log = folder / f"tripcheck_tap{tap}.log"
    deck.write_text(compose(tap, header, netlist, step_max))

    # run ngspice on one thread, its output straight into the log, and pass its progress on
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as record, open(log) as reader:
        # Without stdbuf ngspice holds its output back until it ends
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=record,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        status = None
        pending = ""
        while status is None:
            status = process.poll()
            lines = (pending + reader.read()).split("\n")
            pending = lines.pop()
            for line in lines:
                if line.startswith(PROGRESS):
                    print(f"tap {tap}: {line.rstrip()}", file=progress, flush=True)
            if status is None:
                time.sleep(1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"tap {tap}: ngspice took {cpu_minutes:.2f} CPU minutes in {(time.monotonic() - start) / 60:.2f} minutes, "
          f"log {log}", file=progress, flush=True)

    text = log.read_text()
    if status != 0:
        raise TripCheckError(f"ngspice exited with {status}; see {log}")
    return parse(text), cpu_minutes


def level_codes(tap):
    """The model's level conversions that its trip point at the tap reads."""
    codes = sorted(blocks.LEVEL_CODES)
    levels = [blocks.VREFN + code * blocks.LSB for code in codes]
    ones = sorted({blocks.ones_of(code) for code in codes})
    level_points, ones_points = model.needed_points(tap, levels, ones)
    wanted = {ones[index] for index in ones_points}
    return sorted({codes[index] for index in level_points} | {code for code in codes if blocks.ones_of(code) in wanted})


def model_trip(tap, header, netlist, folder):
    """The model's trip point at the tap against the ideal tap (mV), its systematic term (mV), the kick
    share, the preamp gains and the CPU minutes of its block simulations.

    Every term comes from the model's own block simulations without mismatch, run here at only the
    levels that the model reads at this tap, and goes through the model's own function.
    """
    runner = blocks.Runner(folder, header, netlist, seed=1)
    try:
        segments, _ = blocks.ladder_nominal(runner)
        _, gains, *_ = blocks.preamp_nominal(runner, float(os.environ.get("SIGNOFF_TEMP", "25")))
        nominal, share = blocks.offset_nominal(runner)
        codes = level_codes(tap)
        print(f"tap {tap}: the model reads the conversions at codes {', '.join(f'{code:g}' for code in codes)}",
              file=sys.stderr, flush=True)
        results = blocks.conversions(runner, gains[blocks.OFFSET_CM.index(0.6)], codes, step=False)
        held, kick, residue = blocks.systematic_tables(results, share)
    except blocks.BlockError as error:
        raise TripCheckError(f"model block simulation: {error}") from None
    if tap == 32 and residue is None:
        raise TripCheckError("no conversion next to the midpoint for slice 0's residue at tap 32")

    params = {"lsb_v": blocks.LSB, "vrefp_v": blocks.VREFP, "vrefn_v": blocks.VREFN, "source_ohm": blocks.SOURCE_OHM,
              "segment_ohm": segments.tolist(), "offset": {"cm_v": blocks.OFFSET_CM, "nominal_v": nominal},
              "held_error": held, "kick": kick, "slice0_residue_v": residue}
    level = float(model.nominal_taps(params)[tap - 1])
    trip = model.nominal_trip(params, tap)
    offset = float(model.nominal_offset(blocks.OFFSET_CM, nominal, level))
    ideal = blocks.VREFN + tap * blocks.LSB
    cpu = sum(runner.cpu.values()) / 60
    return (trip - ideal) * 1e3, (trip - level - offset) * 1e3, share, gains, cpu


def same_run_systematic_mv(tap, figures, share, gains):
    """The systematic term formed from the converter transient itself, printed as a diagnostic only."""
    if tap != 32:
        return -figures["held_lsb_mv"] - share * figures["kick_mv"]
    missing = [name for name in SLICE0_FIGURES if name not in figures]
    if missing:
        raise TripCheckError(f"{', '.join(missing)} missing from the log at tap 32")
    gain = float(np.interp(blocks.VREFN + tap * blocks.LSB, blocks.OFFSET_CM, gains))
    # the part of the input step since the hold edge that slice 0's preamp has not passed at its strobe
    return -figures["held_msb_mv"] + figures["slice0_in_mv"] - figures["slice0_out_mv"] / gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip point of the converter at one tap against the model's")
    parser.add_argument("--tap", type=float, default=os.environ.get("SIGNOFF_TAP"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step-max", default=None)
    args = parser.parse_args(argv)
    for name in ("tap", "header", "netlist", "folder"):
        if getattr(args, name) is None:
            parser.error(f"no {name}: give --{name} or run under signoff")
    if args.tap != round(args.tap):
        parser.error(f"tap {args.tap} is not a whole number")
    tap = int(args.tap)

    try:
        figures, converter_cpu = run(tap, args.header, args.netlist, args.folder, args.step_max)
    except TripCheckError as error:
        print(f"tap {tap}: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")

    # model's trip point against the converter's
    try:
        model_mv, systematic_mv, share, gains, model_cpu = model_trip(tap, args.header, args.netlist, args.folder)
        diagnostic_mv = same_run_systematic_mv(tap, figures, share, gains)
    except TripCheckError as error:
        print(f"tap {tap}: {error}", file=sys.stderr)
        return 1
    print(f"systematic_mv = {systematic_mv:.6g}")
    print(f"same_run_systematic_mv = {diagnostic_mv:.6g}")
    print(f"model_trip_mv = {model_mv:.6g}")
    print(f"trip_error_mv = {abs(figures['trip_mv'] - model_mv):.6g}")
    print(f"tap {tap}: CPU minutes {converter_cpu:.2f} in the converter's transient and {model_cpu:.2f} in the "
          f"model's block simulations", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
