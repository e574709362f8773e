# Staircase records against a reference run

import pathlib
import sys

from emeref.decoder import DecodeError, decode, power_mw, read_table


def summary(path):
    table = read_table(path)
    conversions, falls = decode(table)
    return conversions, power_mw(table, falls[0], falls[-1])


def compare(reference, candidate):
    ref_conversions, ref_power = summary(reference)
    conversions, power = summary(candidate)
    if [c["expected"] for c in conversions] != [c["expected"] for c in ref_conversions]:
        raise DecodeError(f"{candidate}: other centres than {reference}")
    codes_differ = sum(1 for a, b in zip(ref_conversions, conversions) if a["code"] != b["code"])
    held_moved = max(abs(a["hold_error_mv"] - b["hold_error_mv"]) for a, b in zip(ref_conversions, conversions))
    power_moved = abs(power - ref_power) / ref_power * 100
    return codes_differ, held_moved, power_moved


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print("usage: compare_staircase.py REFERENCE CANDIDATE [REFERENCE CANDIDATE ...]", file=sys.stderr)
        return 2
    worst = [0, 0.0, 0.0]
    print(f"{'candidate':60} {'codes':>5} {'held mV':>8} {'power %':>8}")
    for reference, candidate in zip(argv[0::2], argv[1::2]):
        try:
            codes, held, power = compare(pathlib.Path(reference), pathlib.Path(candidate))
        except DecodeError as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        print(f"{candidate:60} {codes:5d} {held:8.3f} {power:8.4f}")
        worst = [max(worst[0], codes), max(worst[1], held), max(worst[2], power)]
    print(f"{'largest':60} {worst[0]:5d} {worst[1]:8.3f} {worst[2]:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
