# Logic bench and reset test

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from emeref import vectors

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "emeref_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
DUTIES = 2

VALUE = re.compile(r"^([a-z_]+) = (\S+)$")
ERROR = re.compile(r"^\s*(error|fatal|sorry)\b|\berror:|segmentation fault|assertion failed", re.IGNORECASE)
RUNS = {
    "bench": ("emeref_ctrl_tb", "emeref_ctrl_tb.sv", ("read_errors", "rows", "checks", "failures")),
    "reset": ("emeref_ctrl_reset_tb", "reset_tb.sv", ("checks", "unknown_outputs")),
}


class LogicError(RuntimeError):
    pass


def parse(text, names):
    """Summary counts of a vvp log, or LogicError for an error line, a garbled or a missing count."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LogicError("; ".join(errors[:3]))
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise LogicError(f"{match[1]} is printed twice")
            if not match[2].isdigit():
                raise LogicError(f"{match[1]} is not a count: {match[2]!r}")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the log")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def simulate(kind, folder, plusargs=()):
    top, source, names = RUNS[kind]
    image = folder / f"{kind}.vvp"
    log = folder / f"{kind}.log"

    # Compile the bench ahead of the RTL, so that its timescale covers both
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
               str(BENCHES / source), str(RTL)]
    print(f"{kind}: compiling {source}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{kind}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {source}: {(result.stdout + result.stderr).strip()[:600]}")

    # Run it
    print(f"{kind}: running {image.name}")
    # The benches end on their own after a fixed count of rows, and signoff stops a run that hangs
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{kind}: vvp exited with {result.returncode}, log in {log}")

    # Show the progress and the first failures, and keep the counts for the summary
    for line in result.stdout.splitlines():
        if not VALUE.match(line.strip()) and "$finish" not in line:
            print(f"{kind}: {line}")
    try:
        return parse(result.stdout + result.stderr, names)
    except LogicError as error:
        raise LogicError(f"{kind}: {error}, log in {log}") from None


def run(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("iverilog", "vvp"):
        tool(name)

    # Write the vectors from the model
    vector_folder = folder / "vectors"
    counts = vectors.write_vectors(str(vector_folder))
    expected_rows = DUTIES * sum(counts.values())

    bench = simulate("bench", folder, [f"+vectors={vector_folder}"])
    if bench["read_errors"]:
        raise LogicError(f"bench: {bench['read_errors']} vector files could not be read")
    if bench["rows"] != expected_rows:
        raise LogicError(f"bench: {bench['rows']} rows applied against {expected_rows} written")
    print(f"bench: {bench['rows']} rows, {bench['checks']} checks")

    reset = simulate("reset", folder)
    if reset["checks"] == 0:
        raise LogicError("reset: no output was checked")
    print(f"reset: {reset['checks']} checks of every output bit")
    return bench["failures"], reset["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m emeref.logic",
                                     description="Self-checking logic bench and reset test of emeref_ctrl")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no folder: give one or run under signoff")

    try:
        failures, unknown = run(arguments.folder)
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
