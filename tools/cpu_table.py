# CPU table of a sign-off run

import collections
import pathlib
import sys


def run_minutes(folder):
    # A deck bench writes run.sp before ngspice starts, a command bench header.spice before its command
    for start, end in (("run.sp", "run.log"), ("header.spice", "command.log")):
        deck = folder / start
        log = folder / end
        if deck.is_file() and log.is_file():
            return (log.stat().st_mtime - deck.stat().st_mtime) / 60
    raise SystemExit(f"{folder}: neither run.sp with run.log nor header.spice with command.log, so the run cannot be timed")


def main(roots):
    rows = collections.OrderedDict()
    for root in map(pathlib.Path, roots):
        spec = root / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{root}: no spec folder")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            minutes = [run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
            if not minutes:
                raise SystemExit(f"{bench}: no runs")
            rows[f"{root.name} {bench.name}"] = minutes

    # print one row a bench, then the total
    total = 0.0
    print(f"{'configuration and bench':34} {'runs':>5} {'median':>8} {'minutes':>9}")
    for name, minutes in rows.items():
        minutes.sort()
        median = minutes[len(minutes) // 2]
        total += sum(minutes)
        print(f"{name:34} {len(minutes):5d} {median:8.2f} {sum(minutes):9.1f}")
    print(f"{'total':34} {'':5} {'':8} {total:9.1f}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: cpu_table.py build/signoff/emeref [build/signoff/slice ...]")
    main(sys.argv[1:])
