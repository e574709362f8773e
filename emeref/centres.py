# Staircase centre table

import os
import sys
import time

from emeref.decoder import DecodeError, code_centre, decode, read_table

SEGMENTS = 8
CENTRES = 8


def record_path(folder, corner, segment):
    for name in (f"{corner}_segment_{segment}.0", f"{corner}_segment_{segment}"):
        path = os.path.join(folder, name, "staircase.txt")
        if os.path.isfile(path):
            return path
    raise DecodeError(f"{folder}: no staircase record of segment {segment} at {corner}")


def read_centres(folder, corner="tt"):
    centres = []
    for segment in range(SEGMENTS):
        path = record_path(folder, corner, segment)
        try:
            conversions, _ = decode(read_table(path))
        except DecodeError as error:
            raise DecodeError(f"{path}: {error}") from None
        expected = [CENTRES * segment + index for index in range(CENTRES)]
        found = [conversion["expected"] for conversion in conversions]
        if found != expected:
            raise DecodeError(f"{path}: centres {found} in place of {expected}")
        centres.extend(conversions)
    return centres


def table(centres):
    lines = ["centre  input (V)  code  held error (mV)"]
    for conversion in centres:
        # Add zero after rounding to print a negative zero as +0.000
        error = round(conversion["hold_error_mv"], 3) + 0.0
        lines.append(f"{conversion['expected']:6d}  {code_centre(conversion['expected']):9.6f}  {conversion['code']:4d}  {error:+15.3f}")
    return "\n".join(lines)


def segment_summary(post_log):
    figures = {}
    with open(post_log) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = value.strip()
    if "codes_wrong" not in figures:
        return "no codes_wrong in its post log"
    return ", ".join(f"{name} {figures[name]}" for name in ("codes_wrong", "hold_error_mv", "power_mw") if name in figures)


def watch(folder, corner, poll_seconds=10, done_file=None):
    """Print each segment as its post-processing ends.

    Stops once every segment is reported, or after one last pass once done_file exists, so that a
    segment whose run failed is reported as such.
    """
    started = time.time()
    reported = set()
    while len(reported) < SEGMENTS:
        last = done_file is not None and os.path.exists(done_file)
        for segment in range(SEGMENTS):
            if segment in reported:
                continue
            for name in (f"{corner}_segment_{segment}.0", f"{corner}_segment_{segment}"):
                post_log = os.path.join(folder, name, "post.log")
                if os.path.isfile(post_log):
                    # the post writes its figures last, so wait for them
                    summary = segment_summary(post_log)
                    if summary.startswith("no ") and not last and time.time() - os.path.getmtime(post_log) < 30:
                        continue
                    reported.add(segment)
                    minutes = (time.time() - started) / 60
                    print(f"segment {segment} at {corner} ended after {minutes:.1f} minutes: {summary}", flush=True)
                    break
        if last:
            for segment in sorted(set(range(SEGMENTS)) - reported):
                print(f"segment {segment} at {corner}: no post log, so its run gave no record", flush=True)
            return 0 if len(reported) == SEGMENTS else 1
        time.sleep(poll_seconds)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--watch":
        if len(argv) not in (3, 4):
            print("usage: python -m emeref.centres --watch DONE_FILE FOLDER [CORNER]", file=sys.stderr)
            return 2
        return watch(argv[2], argv[3] if len(argv) > 3 else "tt", done_file=argv[1])
    if not argv or len(argv) > 2:
        print("usage: python -m emeref.centres [--watch] FOLDER [CORNER]", file=sys.stderr)
        return 2
    folder = argv[0]
    corner = argv[1] if len(argv) > 1 else "tt"
    print(f"reading {SEGMENTS} staircase records at {corner} under {folder}")
    try:
        centres = read_centres(folder, corner)
    except DecodeError as error:
        print(f"centres: {error}", file=sys.stderr)
        return 1

    print(table(centres))
    wrong = sum(1 for conversion in centres if conversion["code"] != conversion["expected"])
    print(f"{wrong} of {len(centres)} centres read wrong")
    return 0


if __name__ == "__main__":
    sys.exit(main())
