#!/usr/bin/env python3
"""OpenROAD flow of emeref_ctrl"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(work, *targets, log=None):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *targets]
    if log:
        with open(log, "a") as output:
            result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    else:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"make {' '.join(targets)} failed (exit {result.returncode}), see {log or 'its output'}")
    return result.stdout


def flow_variables(work, *names):
    text = make(work, *[f"print-{name}" for name in names])
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow does not define {', '.join(missing)}")
    return values


def route_violations(log_dir, reports_dir):
    log = log_dir / "5_2_route.log"
    report = reports_dir / "5_route_drc.rpt"
    if not log.is_file() or not report.is_file():
        fail(f"detailed routing left no log or no DRC report ({log}, {report})")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.startswith("violation type"))
    if listed != int(counts[-1]):
        fail(f"{report} lists {listed} violations against {counts[-1]} in the log")
    return listed


def worst_slack(report):
    if not report.is_file():
        fail(f"missing timing report {report}")
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)",
                        report.read_text(), re.MULTILINE)
    if not slacks:
        fail(f"no path with a slack in {report}")
    return min(float(slack) for slack in slacks)


def applied_derate(sdc):
    # A derate without -cell_delay or -net_delay applies to both
    factors = {(kind, side): [] for kind in ("cell", "net") for side in ("early", "late")}
    for line in sdc.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        side = "early" if "-early" in words else "late" if "-late" in words else None
        if side is None:
            fail(f"derate without -early or -late in {sdc}: {line}")
        for kind in kinds:
            factors[(kind, side)].append(float(words[-1]))
    missing = [f"{side} {kind}" for (kind, side), values in factors.items() if not values]
    if missing:
        fail(f"no {', '.join(missing)} derate in {sdc}")
    margins = []
    for (_, side), values in factors.items():
        margins += [100 * (1 - value) if side == "early" else 100 * (value - 1) for value in values]
    return min(margins)


def corner_timing(corner, libraries, results, out):
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(results), TIMING_DIR=str(out),
                       TIMING_CORNER=corner, TIMING_LIBERTY=" ".join(libraries),
                       CONSTRAINT_SDC=str(FLOW / "constraint.sdc"))
    with open(out / "sta.log", "w") as log:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(FLOW / "sta.tcl")],
                                env=environment, cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "timing at corner" not in (out / "sta.log").read_text():
        fail(f"OpenSTA failed at the {corner} corner, see {out / 'sta.log'}")

    checks = (out / "check_setup.rpt").read_text().strip()
    if checks:
        fail(f"check_setup at the {corner} corner is not clean:\n{checks}")
    annotation = re.search(r"unannotated loaded nets: (\d+)", (out / "annotation.rpt").read_text())
    if not annotation or int(annotation.group(1)) != 0:
        fail(f"loaded nets without parasitics at the {corner} corner, see {out / 'annotation.rpt'}")

    setup = worst_slack(out / "setup.rpt")
    hold = worst_slack(out / "hold.rpt")
    electrical = (out / "electrical.rpt").read_text().count("(VIOLATED)")
    print(f"  {corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns, "
          f"{electrical} slew, capacitance or fanout violations")
    return setup, hold, applied_derate(out / "applied.sdc")


def layout_summary(results, log_dir):
    definition = (results / "6_final.def").read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)", definition, re.MULTILINE)
    area = re.search(r"^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", definition, re.MULTILINE)
    if units and area:
        x0, y0, x1, y1 = (int(value) / int(units.group(1)) for value in area.groups())
        print(f"die {x1 - x0:.2f} um x {y1 - y0:.2f} um")

    report = (log_dir / "6_report.log").read_text()
    total = re.search(r"^\s+Total\s+(\d+)\s", report, re.MULTILINE)
    fill = re.search(r"^\s+Fill cell\s+(\d+)\s", report, re.MULTILINE)
    used = re.search(r"Design area (\d+) um\^2 (\d+)% utilization", report)
    if total and used:
        cells = int(total.group(1)) - (int(fill.group(1)) if fill else 0)
        print(f"{cells} cells without fill, {used.group(1)} um^2, {used.group(2)} % of the core")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "build/flow/run"))
    out = out.resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if shutil.which("sta") is None or shutil.which("openroad") is None:
        fail("OpenROAD or OpenSTA is not installed")

    # Run the flow stage by stage
    log = work / "make.log"
    start = time.monotonic()
    for stage in STAGES:
        print(f"flow stage {stage}", flush=True)
        make(work, stage, log=log)
    print(f"flow done in {time.monotonic() - start:.0f} s", flush=True)

    # Read the routing violations from the flow's own log and report
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, *names)
    results = Path(variables["RESULTS_DIR"][0])
    log_dir = Path(variables["LOG_DIR"][0])
    reports_dir = Path(variables["REPORTS_DIR"][0])
    layout_summary(results, log_dir)
    violations = route_violations(log_dir, reports_dir)

    # Time each corner in its own session
    timing = {}
    for corner in CORNERS:
        timing[corner] = corner_timing(corner, variables[f"{corner.upper()}_LIB_FILES"], results,
                                       out / "timing" / corner)

    # Print the figures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time {usage.ru_utime + usage.ru_stime:.0f} s, wall time {time.monotonic() - start:.0f} s")

    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derate for _, _, derate in timing.values()):.2f}")
    for corner in CORNERS:
        setup, hold, _ = timing[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
