# Model block simulations

import argparse
import json
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import time

import numpy as np

from emeref import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

LSB = 0.0125
VREFP = 1.0
VREFN = 0.2
SOURCE_OHM = 5.0
OFFSET_CM = [0.2125, 0.6, 0.9875]
OFFSET_TAPS = [1, 32, 63]


class BlockError(RuntimeError):
    pass


# ngspice output

def read_raw(path):
    """Read an ASCII raw file into a list of (plot name, {vector: values}), one entry per plot."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockError(f"{path.name}: no raw file")
    lines = path.read_text().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise BlockError(f"{path.name}: line {index + 1} is not a plot header")
            index += 1
            continue
        fields = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            if ":" in lines[index]:
                key, value = lines[index].split(":", 1)
                fields[key.strip()] = value.strip()
            index += 1
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise BlockError(f"{path.name}: plot header without sizes") from None
        if "complex" in fields.get("Flags", ""):
            raise BlockError(f"{path.name}: complex plots are not read")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            parts = line.split()
            if len(parts) < 2:
                raise BlockError(f"{path.name}: garbled variable line '{line}'")
            names.append(parts[1].lower())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise BlockError(f"{path.name}: no values after the variables")
        index += 1
        values = []
        while len(values) < points * count and index < len(lines):
            parts = lines[index].split()
            index += 1
            if not parts:
                continue
            if len(values) % count == 0 and len(parts) != 2 or len(values) % count and len(parts) != 1:
                raise BlockError(f"{path.name}: garbled value line '{lines[index - 1]}'")
            try:
                values.append(float(parts[-1]))
            except ValueError:
                raise BlockError(f"{path.name}: garbled value line '{lines[index - 1]}'") from None
        if len(values) != points * count:
            raise BlockError(f"{path.name}: {len(values)} values, expected {points * count}")
        table = np.array(values).reshape(points, count)
        plots.append((fields.get("Plotname", ""), {name: table[:, k] for k, name in enumerate(names)}))
    if not plots:
        raise BlockError(f"{path.name}: no plot")
    return plots


def node(vectors, name):
    """Value of one node from an operating-point plot, as v(name) or name."""
    for key in (f"v({name})".lower(), name.lower()):
        if key in vectors:
            return float(vectors[key][0])
    raise BlockError(f"node {name} missing from the simulation output")


def read_figures(log_text, prefix):
    """Collect 'prefix name = value' lines that a deck echoed, as {name: float}."""
    figures = {}
    pattern = re.compile(rf"^{re.escape(prefix)}\s+(\S+)\s*=\s*(\S+)\s*$")
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled figure line '{line.strip()}'") from None
    return figures


def need(figures, name):
    if name not in figures:
        raise BlockError(f"figure {name} missing from the simulation output")
    value = figures[name]
    if not math.isfinite(value):
        raise BlockError(f"figure {name} is {value}")
    return value


# Header and netlist

def mismatch_header(text, seed):
    """Swap every corner section of the header for its mismatch section and set the seed."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            library, section = match.groups()
            sections = re.findall(r"^\s*\.lib\s+(\S+)", pathlib.Path(library).read_text(), re.IGNORECASE | re.MULTILINE)
            if f"{section}_mismatch".lower() in (name.lower() for name in sections):
                line = f".lib {library} {section}_mismatch"
        elif re.match(r"^\s*\.option", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if line.strip().lower() != ".option":
                lines.append(line)
            continue
        lines.append(line)
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def subckt_text(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"cell {name} missing from the netlist")
    return match.group(0)


def slice_devices(netlist):
    """Devices and capacitors of the extracted slice, as (words, model, nets) and word lists."""
    body = subckt_text(netlist, "slice").splitlines()
    devices = []
    capacitors = []
    for line in body[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise BlockError("continued lines in the extracted slice are not handled")
        kind = words[0][0].upper()
        if kind == "X":
            position = max(k for k, word in enumerate(words) if "=" not in word)
            model, nets = words[position], tuple(words[1:position])
            if model not in ("sg13_hv_pmos", "rppd", "sg13_lv_nmos", "sg13_lv_pmos"):
                raise BlockError(f"unexpected device in the extracted slice: {line}")
            if model.startswith("sg13_lv") and len(nets) != 4:
                raise BlockError(f"unexpected device in the extracted slice: {line}")
            devices.append((words, model, nets))
        elif kind == "C":
            capacitors.append(words)
        elif kind != "R":
            raise BlockError(f"unexpected line in the extracted slice: {line}")
    return devices, capacitors


def selector_device(model, nets):
    return model.startswith("sg13_lv") and bool({"tlo", "thi"} & {nets[0], nets[2]})


def kept_capacitors(capacitors, kept):
    """Capacitor lines with every node outside kept moved to vss, and those left with both ends on one node dropped."""
    lines = []
    for words in capacitors:
        first = words[1] if words[1] in kept else "vss"
        second = words[2] if words[2] in kept else "vss"
        if first != second:
            lines.append(" ".join([words[0], first, second] + words[3:]))
    return lines


def latch_cell(netlist):
    """The slice's latch alone: the extracted slice without its preamp, loads and selector.

    Its parasitic capacitors stay. Nodes left with capacitors only go to vss, and pre_p and
    pre_m become ports.
    """
    devices, capacitors = slice_devices(netlist)
    devices = [words for words, model, nets in devices if model.startswith("sg13_lv") and not selector_device(model, nets)]
    kept = {"pre_p", "pre_m", "stb", "stbb", "d", "vdd", "vss"}
    for words in devices:
        kept.update(words[1:5])
    lines = [".subckt latch_alone pre_p pre_m stb stbb d vdd vss"]
    lines += [" ".join(words) for words in devices]
    lines += kept_capacitors(capacitors, kept)
    lines.append(".ends latch_alone")
    if sum(1 for words in devices if words[5] == "sg13_lv_pmos" and words[2] in ("pre_p", "pre_m")) < 2:
        raise BlockError("the latch input pair was not found in the extracted slice")
    return "\n".join(lines) + "\n"


def load_cell(netlist):
    """The slice as the hold node sees it while tracking: preamp, loads and selector.

    The latch is left out, since it sits in reset through the track and its nodes are static, so
    its parasitic capacitors go to vss. Parallel units with the same nets and sizes become one
    device with m, which is exact without mismatch. Only nominal runs may use this cell.
    """
    devices, capacitors = slice_devices(netlist)
    groups = {}
    for words, model, nets in devices:
        if model.startswith("sg13_lv") and not selector_device(model, nets):
            continue
        sizes = words[len(nets) + 2:]
        if any(word.lower().startswith("m=") for word in sizes):
            raise BlockError(f"device with m in the extracted slice: {' '.join(words)}")
        groups.setdefault((model, nets, " ".join(sizes)), []).append(words[0])
    if sum(len(names) for (model, nets, _), names in groups.items()
           if model == "sg13_hv_pmos" and "vhold" in nets) < 2:
        raise BlockError("the preamp input devices on vhold were not found in the extracted slice")
    kept = {"vhold", "tlo", "thi", "sel", "selb", "vbias", "vdd", "vddh", "vss"}
    for _, nets, _ in groups:
        kept.update(nets)
    lines = [".subckt slice_load vhold tlo thi sel selb vbias vdd vddh vss"]
    for (model, nets, sizes), names in groups.items():
        lines.append(f"{names[0]} {' '.join(nets)} {model} {sizes} m={len(names)}")
    lines += kept_capacitors(capacitors, kept)
    lines.append(".ends slice_load")
    return "\n".join(lines) + "\n"


# Running decks

class Runner:
    def __init__(self, folder, header, netlist, seed):
        self.folder = pathlib.Path(folder)
        self.nominal = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.seed = seed
        self.jobs = 1
        self.cpu = {}

    def mismatch(self, offset):
        """Header with the kit's mismatch sections and a seed of its own for each deck."""
        # Space the seeds, so that decks of two model seeds never share their draws
        seed = 1000 * self.seed + offset
        path = self.folder / f"model_header_seed{seed}.spice"
        path.write_text(mismatch_header(self.nominal.read_text(), seed))
        return path

    def deck(self, template, name, seed=None, **fields):
        text = (DECKS / template).read_text()
        fields.setdefault("header", self.nominal if seed is None else self.mismatch(seed))
        fields.setdefault("netlist", self.netlist)
        fields.setdefault("raw", f"{name}.raw")
        for key, value in fields.items():
            text = text.replace("{{" + key + "}}", str(value))
        leftover = re.search(r"\{\{(\w+)\}\}", text)
        if leftover:
            raise BlockError(f"{template}: no value for {leftover.group(1)}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck, block):
        """Run one deck with ngspice in batch mode and return its log."""
        return self.run_many([deck], block)[0]

    def run_many(self, decks, block):
        """Run decks with ngspice in batch mode, at most jobs at once, and return their logs."""
        pending = list(decks)
        running = {}
        while pending or running:
            while pending and len(running) < self.jobs:
                deck = pending.pop(0)
                raw = deck.with_suffix(".raw")
                if raw.exists():
                    raw.unlink()
                print(f"{block}: ngspice {deck.name}", flush=True)
                log = deck.with_suffix(".log").open("w")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                log.close()
                running[process.pid] = (deck, time.time())
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            deck, start = running.pop(pid)
            cpu = usage.ru_utime + usage.ru_stime
            self.cpu[block] = self.cpu.get(block, 0.0) + cpu
            print(f"{block}: {deck.name} took {cpu / 60:.2f} CPU minutes ({time.time() - start:.0f} s)", flush=True)
            text = deck.with_suffix(".log").read_text(errors="replace")
            code = os.waitstatus_to_exitcode(status)
            # ngspice warns of a singular matrix before gmin stepping, and OSDI messages can share its line
            faults = [line for line in text.splitlines() if re.search(
                r"^\s*error|timestep too small|aborted|no convergence|(?<!warning: )singular matrix", line, re.IGNORECASE)]
            if code != 0 or faults:
                # Stop the decks still running, since their figures will not be used
                for other in running:
                    os.kill(other, signal.SIGTERM)
                    os.waitpid(other, 0)
                raise BlockError(f"{deck.name} failed (exit {code}): {'; '.join(faults[:3]) or 'see its log'}")
        return [deck.with_suffix(".log").read_text(errors="replace") for deck in decks]


# Ladder

def ladder_lines(count):
    taps = lambda k: " ".join(f"l{k}_t{tap}" for tap in range(1, 64))
    lines = []
    for k in range(count):
        lines.append(f"rrefp{k} vrefp_source l{k}_top 5")
        lines.append(f"rrefn{k} vrefn_source l{k}_bottom 5")
        lines.append(f"xladder{k} l{k}_top l{k}_bottom {taps(k)} 0 ladder")
    return "\n".join(lines)


def ladder_segments(vectors, k):
    """Segment resistances of ladder k, bottom first, from its tap voltages and current."""
    points = [node(vectors, f"l{k}_bottom")]
    points += [node(vectors, f"l{k}_t{tap}") for tap in range(1, 64)]
    points.append(node(vectors, f"l{k}_top"))
    current = (VREFP - points[-1]) / SOURCE_OHM
    if not current > 0:
        raise BlockError(f"ladder {k}: no current through the reference source")
    drops = np.diff(points)
    if np.any(drops <= 0):
        raise BlockError(f"ladder {k}: tap voltages do not rise")
    return drops / current, np.array(points[1:-1])


def ladder_nominal(runner):
    deck = runner.deck("ladder.sp", "ladder_nominal", ladders=ladder_lines(1))
    runner.run(deck, "ladder")
    _, vectors = read_raw(deck.with_suffix(".raw"))[0]
    return ladder_segments(vectors, 0)


def ladder(runner, samples):
    segments, taps = ladder_nominal(runner)

    deck = runner.deck("ladder.sp", "ladder_mismatch", seed=0, ladders=ladder_lines(samples))
    runner.run(deck, "ladder")
    _, vectors = read_raw(deck.with_suffix(".raw"))[0]
    drawn = np.array([ladder_segments(vectors, k)[0] for k in range(samples)])
    sigma = float(np.std(drawn / np.mean(drawn), ddof=1))
    print(f"ladder: segment {np.mean(segments):.2f} ohm, T1 {taps[0]:.6f} V, T63 {taps[-1]:.6f} V, "
          f"segment sigma {sigma * 100:.3f} % over {samples} ladders", flush=True)
    return {"segment_ohm": segments.tolist(), "tap_v": taps.tolist(), "segment_sigma_rel": sigma}


# Preamp share

def slice_lines(count, prefix, hold, tap, twin="tap", stb="0", stbb="vdd", sel="sel_low", selb="vdd", save=True):
    lines = []
    for k in range(count):
        name = f"{prefix}{k}"
        lines.append(f"x{name} {hold} {tap} {twin} {sel} {selb} {stb} {stbb} vbias d_{name} vdd vddh 0 slice")
        lines.append(f".nodeset v(d_{name})=0 v(x{name}.db)={{vdd}}")
        if save:
            lines.append(f".save v(x{name}.pre_p) v(x{name}.pre_m)")
    return "\n".join(lines)


def sweep_command():
    first, last = OFFSET_CM[0], OFFSET_CM[-1]
    step = (last - first) / (len(OFFSET_CM) - 1)
    return f"dc vtap_supply {first} {last + step / 2} {step} vstep_supply 0 1m 1m"


def preamp_nominal(runner, temperature):
    deck = runner.deck("preamp_nominal.sp", "preamp_nominal",
                       slices=slice_lines(1, "n", "hold", "tap", save=False), sweep=sweep_command())
    log = runner.run(deck, "preamp nominal")
    _, vectors = read_raw(deck.with_suffix(".raw"))[0]
    nominal_shares, gains, common = preamp_figures(vectors, 1, "n")
    vddh = node(vectors, "vddh")

    # Start every slice of the Monte Carlo from the nominal solution at the first common mode.
    nodes = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\(xn0\.(\w+)\)", name) or re.fullmatch(r"xn0\.(\w+)", name)
        if match and not match.group(1).endswith("dt"):
            nodes[match.group(1)] = float(values[0])
    if "pre_p" not in nodes or "x2_tail" not in nodes:
        raise BlockError("preamp_nominal: internal nodes of the slice missing from the output")

    figures = read_figures(log, "noise")
    output = need(figures, "onoise_total")
    ohm = need(figures, "rppd_ohm")
    density = need(figures, "rppd_density")
    thermal = math.sqrt(4 * 1.380649e-23 * (temperature + 273.15) * ohm)
    print(f"noise: rppd of {ohm:.0f} ohm gives {density * 1e9:.2f} nV/rtHz at 10 MHz, "
          f"thermal noise {thermal * 1e9:.2f} nV/rtHz", flush=True)
    if abs(density / thermal - 1) > 0.1:
        raise BlockError("the rppd load makes no thermal noise in .noise, so the noise estimate is void")
    noise = output / gains[OFFSET_CM.index(0.6)]
    print(f"noise: {output * 1e3:.3f} mV rms across the preamp outputs, {noise * 1e6:.1f} uV rms at the input (estimate)",
          flush=True)
    return [share[0] for share in nominal_shares], gains, common, noise, nodes, vddh


def nodeset_lines(nodes, count, prefix):
    lines = []
    for k in range(count):
        pairs = " ".join(f"v(x{prefix}{k}.{name})={value:.6g}" for name, value in sorted(nodes.items())
                         if name not in ("d", "db"))
        lines.append(f".nodeset {pairs}")
    return "\n".join(lines)


def preamp_share(runner, samples, nodes, chunk=25):
    # Sweep the common modes, then again with the hold input 1 mV up. Each point starts from the
    # last, and the first from the nominal solution, because a fresh operating point of many slices
    # needs gmin stepping. The slices run in decks of 25 with seeds of their own, because a deck's
    # cost grows much faster than its size beyond about 30 slices.
    decks, counts = [], []
    for index, start in enumerate(range(0, samples, chunk)):
        counts.append(min(chunk, samples - start))
        slices = slice_lines(counts[-1], "s", "hold", "tap") + "\n" + nodeset_lines(nodes, counts[-1], "s")
        decks.append(runner.deck("preamp.sp", f"preamp_{index}", seed=10 + index, slices=slices,
                                 steps=f"{sweep_command()}\nwrite preamp_{index}.raw"))
    runner.run_many(decks, "preamp")
    shares = [[] for _ in OFFSET_CM]
    for deck, count in zip(decks, counts):
        _, vectors = read_raw(deck.with_suffix(".raw"))[0]
        part = preamp_figures(vectors, count, "s", quiet=True)
        for position in range(len(OFFSET_CM)):
            shares[position] += part[0][position]
    for position, cm in enumerate(OFFSET_CM):
        share = np.array(shares[position])
        print(f"preamp share at {cm} V: mean {np.mean(share) * 1e3:+.3f} mV, sigma {np.std(share, ddof=1) * 1e3:.3f} mV "
              f"over {len(share)} slices", flush=True)
    return shares


def preamp_figures(vectors, count, prefix, quiet=False):
    """Input-referred preamp share, gain and output common mode from the nested sweep."""
    points = len(OFFSET_CM)
    shares, gains, common = [], [], []
    for k in range(count):
        for side in ("pre_p", "pre_m"):
            if f"v(x{prefix}{k}.{side})" not in vectors:
                raise BlockError(f"node x{prefix}{k}.{side} missing from the simulation output")
    out = np.array([vectors[f"v(x{prefix}{k}.pre_p)"] - vectors[f"v(x{prefix}{k}.pre_m)"] for k in range(count)])
    mid = np.array([(vectors[f"v(x{prefix}{k}.pre_p)"] + vectors[f"v(x{prefix}{k}.pre_m)"]) / 2 for k in range(count)])
    if out.shape[1] != 2 * points:
        raise BlockError(f"preamp sweep has {out.shape[1]} points, expected {2 * points}")
    for index, cm in enumerate(OFFSET_CM):
        base, up = out[:, index], out[:, points + index]
        gain = (up - base) / 1e-3
        if np.any(gain <= 0):
            raise BlockError(f"preamp at {cm} V: gain not positive in {int(np.sum(gain <= 0))} samples")
        share = -base / gain
        shares.append(share.tolist())
        gains.append(float(np.mean(gain)))
        common.append(float(np.mean(mid[:, index])))
        if not quiet:
            print(f"preamp at {cm} V: gain {np.mean(gain):.3f}, output common mode {common[-1]:.4f} V, "
                  f"share {np.mean(share) * 1e3:+.3f} mV", flush=True)
    return shares, gains, common


# Latch share

def bisection_control(names, sources, read, windows, steps, tran):
    """Control lines of a bisection run for many instances at once, one transient a step.

    names: instance labels; sources: the DC source that each instance's search alters; read: the
    vector whose last value, against half of vdd, gives the decision; windows: (low, high) for each
    instance. Each instance echoes its
    final interval and how often it read 1, as 'search NAME_lo = ...'.
    """
    lines = []
    for name, (low, high) in zip(names, windows):
        lines += [f"set lo_{name} = \"{low}\"", f"set hi_{name} = \"{high}\"", f"set highs_{name} = 0"]
    lines.append(f"foreach step {' '.join(str(k + 1) for k in range(steps))}")
    for name, source in zip(names, sources):
        lines += [f"  let mid = ($lo_{name} + $hi_{name}) / 2", f"  set mid_{name} = \"$&mid\"",
                  f"  alter {source} = $mid_{name}"]
    lines.append(f"  {tran}")
    lines.append("  let half = v(vdd)[0] / 2")
    for name, vector in zip(names, read):
        lines += [f"  let final = {vector}[length({vector}) - 1]",
                  "  if final > half",
                  f"    set hi_{name} = \"$mid_{name}\"",
                  f"    let count = $highs_{name} + 1",
                  f"    set highs_{name} = \"$&count\"",
                  "  else",
                  f"    set lo_{name} = \"$mid_{name}\"",
                  "  end"]
    lines.append("end")
    for name in names:
        lines += [f"echo \"search {name}_lo = $lo_{name}\"", f"echo \"search {name}_hi = $hi_{name}\"",
                  f"echo \"search {name}_highs = $highs_{name}\""]
    return "\n".join(lines)


def bisection_result(figures, name, low, high, steps):
    """Trip point of one instance; a search on an edge or with one decision only raises."""
    lo = need(figures, f"{name}_lo")
    hi = need(figures, f"{name}_hi")
    highs = need(figures, f"{name}_highs")
    tolerance = (high - low) * 1e-6
    if abs(lo - low) < tolerance or abs(hi - high) < tolerance:
        raise BlockError(f"{name}: the search ended on an edge of its window, {low} to {high} V")
    if highs == 0 or highs == steps:
        raise BlockError(f"{name}: the comparator read the same value at all {steps} steps")
    return (lo + hi) / 2


def latch_lines(count):
    lines = []
    for k in range(count):
        lines += [f"vdiff{k} in{k} cm_source dc 0",
                  f"xinp{k} in{k} pre_p{k} 0 rppd w=1u l=146u m=1 b=0",
                  f"xinm{k} cm_source pre_m{k} 0 rppd w=1u l=146u m=1 b=0",
                  f"rstb{k} stb_source stb{k} 50",
                  f"rstbb{k} stbb_source stbb{k} 50",
                  f"xl{k} pre_p{k} pre_m{k} stb{k} stbb{k} d{k} vdd 0 latch_alone",
                  f"xload{k} dload{k} d{k} vdd 0 sg13g2_inv_1",
                  f".ic v(d{k})=0 v(xl{k}.db)={{vdd}}"]
    return "\n".join(lines)


def latch_share(runner, samples, common_mode, chunk=25, window=0.025, steps=10):
    """Trip points at the latch input of drawn latches, and of one latch without mismatch."""
    cell = latch_cell(runner.netlist.read_text())
    decks, counts = [], []
    for index, start in enumerate([None] + list(range(0, samples, chunk))):
        count = 1 if start is None else min(chunk, samples - start)
        counts.append(count)
        control = "save " + " ".join(f"d{k}" for k in range(count)) + " vdd\n"
        control += bisection_control([f"l{k}" for k in range(count)], [f"vdiff{k}" for k in range(count)],
                                     [f"d{k}" for k in range(count)], [(-window, window)] * count, steps,
                                     "tran 20p 4n 0 100p")
        decks.append(runner.deck("latch.sp", "latch_nominal" if start is None else f"latch_{index - 1}",
                                 seed=None if start is None else 20 + index, latch_cell=cell,
                                 common_mode=f"{common_mode:.6f}", latches=latch_lines(count), search=control))
    trips = []
    for log, count in zip(runner.run_many(decks, "latch"), counts):
        figures = read_figures(log, "search")
        trips.append([bisection_result(figures, f"l{k}", -window, window, steps) for k in range(count)])
    nominal, trips = trips[0][0], np.concatenate(trips[1:])
    print(f"latch share: mean {np.mean(trips) * 1e3:+.3f} mV, sigma {np.std(trips, ddof=1) * 1e3:.3f} mV "
          f"at the latch input over {len(trips)} latches, {nominal * 1e3:+.3f} mV without mismatch", flush=True)
    return trips, nominal


# Nominal offset and kick share

def offset_nominal(runner, kick_step=3e-3, window=5e-3, steps=11):
    taps = OFFSET_TAPS + [32]
    lines = []
    for k, (tap, cm) in enumerate(zip(taps, OFFSET_CM + [0.6])):
        if tap <= 32:
            low, high, sel, selb = f"l{k}_t{tap}", f"l{k}_t{tap + 32 if tap < 32 else 32}", "sel_low", "vdd"
        else:
            low, high, sel, selb = f"l{k}_t{tap - 32}", f"l{k}_t{tap}", "vdd", "sel_low"
        source = f"in_o{k}"
        if k == 3:
            lines += [f"vin_o{k} in_o{k}_dc 0 dc {cm}",
                      f"vstep_o{k} in_o{k} in_o{k}_dc pulse(0 {kick_step} 0.7n 100p 100p 20n 40n)"]
        else:
            lines.append(f"vin_o{k} in_o{k} 0 dc {cm}")
        lines += [f"rin_o{k} {source} hold{k} 1k",
                  f"xchold{k} hold{k} 0 cap_cmim w=30u l=30u m=1",
                  f"rstb_o{k} stb_source stb_o{k} 50",
                  f"rstbb_o{k} stbb_source stbb_o{k} 50",
                  f"xo{k} hold{k} {low} {high} {sel} {selb} stb_o{k} stbb_o{k} vbias d_o{k} vdd vddh 0 slice",
                  f"xdload{k} dload{k} d_o{k} vdd 0 sg13g2_inv_1",
                  f".ic v(d_o{k})=0 v(xo{k}.db)={{vdd}}"]
    names = [f"o{k}" for k in range(len(taps))]
    tap_nodes = [f"l{k}_t{tap}" for k, tap in enumerate(taps)]
    search = bisection_control(names, [f"vin_o{k}" for k in range(len(taps))], [f"d_o{k}" for k in range(len(taps))],
                               [(cm - window, cm + window) for cm in OFFSET_CM + [0.6]], steps, "tran 20p 4n 0 100p")
    measures = [f"let value = v({node})[0]\necho \"search tap_o{k} = $&value\"" for k, node in enumerate(tap_nodes)]
    measures += ["meas tran kick_before find v(hold3) at=0.68n", "meas tran kick_early find v(hold3) at=1.1n",
                 "meas tran kick_late find v(hold3) at=3.9n",
                 "let value = kick_early - kick_before", "echo \"search kick_step = $&value\"",
                 "let value = kick_late - kick_before", "echo \"search kick_late = $&value\""]
    saves = " ".join([f"d_o{k}" for k in range(len(taps))] + tap_nodes + ["hold3", "vdd"])
    # Coupling capacitor sized for the step on about 1.45 pF of hold node
    deck = runner.deck("offset.sp", "offset_nominal", ladders=ladder_lines(len(taps)), slices="\n".join(lines),
                       kick_cap=f"{kick_step / 1.2 * 1.45e-12:.4g}", saves=saves, search=search,
                       measures="\n".join(measures))
    figures = read_figures(runner.run(deck, "offset nominal"), "search")
    trips = [bisection_result(figures, name, cm - window, cm + window, steps)
             for name, cm in zip(names, OFFSET_CM + [0.6])]
    nominal = [trip - need(figures, f"tap_o{k}") for k, trip in enumerate(trips[:3])]
    step = need(figures, "kick_step")
    late = need(figures, "kick_late")
    if not 0.5 * kick_step < step < 1.5 * kick_step:
        raise BlockError(f"kick step on the hold node is {step * 1e3:.3f} mV, not about {kick_step * 1e3:.1f} mV")
    share = -(trips[3] - trips[1]) / step
    print("offset nominal: " + ", ".join(f"{value * 1e3:+.3f} mV at {cm} V" for value, cm in zip(nominal, OFFSET_CM)),
          flush=True)
    print(f"kick: step {step * 1e3:.3f} mV on the hold node ({late * 1e3:.3f} mV at 3.9 ns), trip point moved "
          f"{(trips[3] - trips[1]) * 1e3:+.3f} mV, share {share:.3f}", flush=True)
    return nominal, share


# Converter at DC inputs

class Measures:
    """meas lines of a transient, echoed at the end as 'prefix name = value'."""

    def __init__(self):
        self.lines = []
        self.names = []

    def __call__(self, name, text):
        self.lines.append(f"meas tran {name} {text}")
        self.names.append(name)

    def text(self, prefix):
        return "\n".join(self.lines + [f"echo \"{prefix} {name} = $&{name}\"" for name in self.names])


def conversion_measures(count, selects):
    measure = Measures()
    for c in range(count):
        measure(f"t_hold_{c}", f"when v(clk)=half fall={c + 1}")
        measure(f"t_msb_{c}", f"when v(xdut.stb_msb)=half rise=1 td=$&t_hold_{c}")
        measure(f"t_lsb_{c}", f"when v(xdut.stb_lsb)=half rise=1 td=$&t_hold_{c}")
        if c in selects:
            measure(f"t_sel_{c}", f"when v(xdut.sel)=half cross=1 td=$&t_hold_{c}")
            measure(f"t_track_{c}", f"when v(xdut.trk)=half rise=1 td=$&t_lsb_{c - 1}")
        # Slice 0's view runs from just before the hold edge to its strobe, because its latch
        # kicks the preamp outputs once it decides
        points = {"msb": f"t_msb_{c} - 0.2n", "lsb": f"t_lsb_{c} - 0.2n", "kick": f"t_lsb_{c} + 2n",
                  "strobe": f"t_msb_{c} - 0.2n", "before": f"t_hold_{c} - 0.3n", "read": f"t_lsb_{c} + 5n"}
        for point, time_text in points.items():
            measure.lines.append(f"let at = {time_text}")
            if point in ("msb", "lsb", "kick", "strobe", "before"):
                measure(f"hold_{point}_{c}", "find v(xdut.vhold) at=$&at")
            if point == "msb":
                measure(f"in_{c}", f"find v(vin_source) at=$&t_hold_{c}")
            if point in ("strobe", "before"):
                measure(f"out_{point}_{c}", "find out at=$&at")
                measure(f"tap_{point}_{c}", "find v(xdut.t32) at=$&at")
            if point == "read":
                for j in range(32):
                    measure(f"d{j}_{c}", f"find v(d{j}) at=$&at")
    return measure.text("conv")


LEVELS_PERIOD = 150e-9


def conversion_input(codes, duty, period=50e-9, delay=10e-9):
    # Move the input 3 ns after the rising edge, once the LSB decisions and their kick are over and
    # before the next track, so that it stays still through every conversion it feeds.
    levels = [VREFN + code * LSB for code in codes]
    points = [f"0 {levels[0]:.6f}"]
    for k in range(1, len(levels)):
        edge = delay + (k - 1) * period + (1 - duty) * period + 3e-9
        points += [f"{edge:.5g} {levels[k - 1]:.6f}", f"{edge + 200e-12:.5g} {levels[k]:.6f}"]
    return " ".join(points)


def conversion_start(code):
    """Initial state of the SR latches for the code that a DC input at code reads.

    A nodeset is lost when the operating point falls back on gmin stepping, so .ic holds them.
    """
    msb = int(code >= 32)
    ones = int(code) - 32 * msb
    bits = [msb] + [int(j <= ones) for j in range(1, 32)]
    lines = [".ic " + " ".join(f"v(d{j})={'{vdd}' if bit else 0}" for j, bit in enumerate(bits))]
    lines.append(".ic " + " ".join(f"v(xdut.xslice{j}.db)={0 if bit else '{vdd}'}" for j, bit in enumerate(bits)))
    return "\n".join(lines)


LEVEL_CODES = (0.5, 16.5, 31.5, 32.5, 47.5, 63.5)


def level_name(code):
    return f"conversion_{code:g}".replace(".", "p")


def conversions(runner, gain, codes=LEVEL_CODES, step=True):
    # Each level is converted once from its operating point, which settles the input, with a 25 ns
    # low phase as at 50 %. The step run goes from code 0.5 to 63.5 at a 45 % clock, so its second
    # conversion shows the settling left after the shortest track and when the select lines move.
    levels_duty = 1 - 25e-9 / LEVELS_PERIOD
    runs = [("conversion_step", 0.45, 50e-9, [0.5, 63.5])] if step else []
    runs += [(level_name(code), levels_duty, LEVELS_PERIOD, [code]) for code in codes]
    decks = []
    for name, duty, period, run_codes in runs:
        stop = 10e-9 + (len(run_codes) - 1) * period + (1 - duty) * period + 6e-9
        selects = [1] if name == "conversion_step" else []
        decks.append(runner.deck("conversion.sp", name, root=ROOT, duty=f"{duty:.6f}", period=f"{period:.4g}",
                                 input=conversion_input(run_codes, duty, period),
                                 latch_start=conversion_start(run_codes[0]), stop=f"{stop:.4g}",
                                 measures=conversion_measures(len(run_codes), selects)))
    logs = runner.run_many(decks, "converter")

    results = {}
    for (name, duty, _, run_codes), log in zip(runs, logs):
        figures = read_figures(log, "conv")
        for c, code in enumerate(run_codes):
            half = need(figures, "half")
            bits = [need(figures, f"d{j}_{c}") > half for j in range(32)]
            ones = sum(bits[1:])
            read = 32 * bits[0] + ones
            entry = {
                "code": code, "duty": duty, "read": read, "ones": ones,
                "level": need(figures, f"in_{c}"),
                "msb": need(figures, f"hold_msb_{c}") - need(figures, f"in_{c}"),
                "lsb": need(figures, f"hold_lsb_{c}") - need(figures, f"in_{c}"),
                "kick": need(figures, f"hold_kick_{c}") - need(figures, f"hold_lsb_{c}"),
                "residue": ((need(figures, f"hold_strobe_{c}") - need(figures, f"tap_strobe_{c}"))
                            - (need(figures, f"hold_before_{c}") - need(figures, f"tap_before_{c}")))
                - (need(figures, f"out_strobe_{c}") - need(figures, f"out_before_{c}")) / gain,
            }
            if f"t_sel_{c}" in figures:
                entry["select_ns"] = (need(figures, f"t_sel_{c}") - need(figures, f"t_hold_{c}")) * 1e9
                entry["track_ns"] = (need(figures, f"t_hold_{c}") - need(figures, f"t_track_{c}")) * 1e9
            results[(name, c)] = entry
            print(f"converter: {name} conversion {c}, code {code}, read {read}, held error {entry['msb'] * 1e3:+.3f} mV "
                  f"at the MSB strobe and {entry['lsb'] * 1e3:+.3f} mV at the LSB strobe, kick {entry['kick'] * 1e3:+.3f} mV "
                  f"with {ones} ones, slice 0 residue {entry['residue'] * 1e3:+.3f} mV", flush=True)
    return results


def ones_of(code):
    """LSB slices that read 1 at a DC input at code."""
    return int(code) - 32 * int(code >= 32)


def systematic_tables(results, share):
    """Held-error table, kick points and slice 0's residue from the level conversions.

    Every level must read its own code. Conversions with equal counts of ones (codes 0.5 and 32.5,
    31.5 and 63.5) give one kick point, their mean. Slice 0's residue is the mean over the levels
    next to the midpoint, where there are any.
    """
    levels = sorted((entry for (name, _), entry in results.items() if name != "conversion_step"),
                    key=lambda entry: entry["level"])
    if not levels:
        raise BlockError("no level conversion to form the systematic terms from")
    for entry in levels:
        if entry["read"] != int(entry["code"]):
            raise BlockError(f"the conversion at the centre of code {int(entry['code'])} read code {entry['read']}")
    kick_steps = {}
    for entry in levels:
        kick_steps.setdefault(entry["ones"], []).append(entry["kick"])
    residues = [entry["residue"] for entry in levels if abs(entry["code"] - 32) < 1]
    return ({"level_v": [entry["level"] for entry in levels], "lsb_v": [entry["lsb"] for entry in levels],
             "msb_v": [entry["msb"] for entry in levels]},
            {"ones": sorted(kick_steps), "step_v": [float(np.mean(kick_steps[ones])) for ones in sorted(kick_steps)],
             "share": share},
            float(np.mean(residues)) if residues else None)


# Swap residue

CLOCK_PERIOD_NS = 50.0
SINE_DUTY = 0.45


def swap_residue(runner, gains, select_ns, duty=SINE_DUTY, other_duty=0.55):
    # Slice 1 swaps from T1 to T33 (MSB 0 to 1) with the hold input at T33, and back with it at T1.
    # Each swapping slice has a twin whose select lines stay put, and the residue is the difference
    # of their preamp outputs just before the LSB strobe. The model takes it at the duty of its sine
    # run; the other end of the duty range is printed beside it.
    cases = [("up", 0.2 + 33 * LSB, "up_sel", "up_selb", "vdd", "sel_low", OFFSET_CM.index(0.6)),
             ("down", 0.2 + 1 * LSB, "down_sel", "down_selb", "sel_low", "vdd", 0)]
    lines, saves = [], []
    for k, (name, level, sel, selb, still_sel, still_selb, _) in enumerate(cases):
        for role, (s, sb) in (("swap", (sel, selb)), ("still", (still_sel, still_selb))):
            ladder = 2 * k + (role == "still")
            label = f"{name}_{role}"
            lines += [f"vin_{label} in_{label} 0 dc {level:.6f}",
                      f"rin_{label} in_{label} hold_{label} 1k",
                      f"xchold_{label} hold_{label} 0 cap_cmim w=30u l=30u m=1",
                      f"x{label} hold_{label} l{ladder}_t1 l{ladder}_t33 {s} {sb} 0 vdd vbias d_{label} vdd vddh 0 slice",
                      f".nodeset v(d_{label})=0 v(x{label}.db)={{vdd}}"]
            saves += [f"v(x{label}.pre_p)", f"v(x{label}.pre_m)"]
    start = 2e-9
    strobes = {}
    for point in (duty, other_duty):
        low_phase_ns = (1 - point) * CLOCK_PERIOD_NS
        strobes[point] = start + (low_phase_ns - select_ns) * 1e-9
        if strobes[point] <= start:
            raise BlockError(f"select lines move {select_ns:.2f} ns after the hold edge, after the LSB strobe "
                             f"of a {point:.0%} clock")
    measures = []
    for name, *_ in cases:
        for role in ("swap", "still"):
            label = f"{name}_{role}"
            measures.append(f"let out = v(x{label}.pre_p) - v(x{label}.pre_m)")
            for index, strobe in enumerate(strobes.values()):
                measures += [f"meas tran out_{label}_{index} find out at={strobe - 50e-12:.6g}",
                             f"echo \"swap out_{label}_{index} = $&out_{label}_{index}\""]
    deck = runner.deck("swap.sp", "swap", ladders=ladder_lines(4), slices="\n".join(lines),
                       select_time=f"{start:.4g}", select_end=f"{start + 200e-12:.4g}",
                       stop=f"{max(strobes.values()) + 100e-12:.6g}", saves=" ".join(saves),
                       measures="\n".join(measures))
    figures = read_figures(runner.run(deck, "swap"), "swap")
    residues = {}
    for index, point in enumerate(strobes):
        for name, level, *_, position in cases:
            value = (need(figures, f"out_{name}_swap_{index}") - need(figures, f"out_{name}_still_{index}")) / gains[position]
            print(f"swap {name}: residue {value * 1e3:+.3f} mV input-referred at the LSB strobe of a {point:.0%} clock, "
                  f"{(strobes[point] - start) * 1e9:.2f} ns after the select lines moved", flush=True)
            if point == duty:
                residues[name] = value
    return residues


# Sine run

SINE_CONVERSIONS = 18


def sine_tracking(runner, duty=SINE_DUTY, conversions=SINE_CONVERSIONS):
    """Held input of the sampler with its slice load for a full-scale sine at the model's frequency.

    The first conversion follows the operating point, not a track from the last held value, so it
    is run and left out.
    """
    frequency = model.SINE_CYCLES / model.SINE_POINTS * model.SAMPLE_RATE_HZ
    amplitude = 31.5 * LSB
    centre = (VREFP + VREFN) / 2
    count = conversions + 1
    period = CLOCK_PERIOD_NS * 1e-9
    stop = 10e-9 + (count - 1) * period + (1 - duty) * period + 6e-9
    measure = Measures()
    for c in range(count):
        measure(f"t_hold_{c}", f"when v(clk)=half fall={c + 1}")
        measure(f"t_lsb_{c}", f"when v(stb_lsb)=half rise=1 td=$&t_hold_{c}")
        measure(f"in_{c}", f"find v(vin_source) at=$&t_hold_{c}")
        measure.lines.append(f"let at = t_lsb_{c} - 0.2n")
        measure(f"held_{c}", "find v(vhold) at=$&at")
        if c:
            measure(f"t_track_{c}", f"when v(trk)=half rise=1 td=$&t_lsb_{c - 1}")
    measure("vddh", "find v(vddh) at=1n")
    slices = [f"xslice{j} vhold t{32 if j == 0 else j} t{32 if j == 0 else 32 + j} sel selb vbias vdd vddh vss slice_load"
              for j in range(32)]
    deck = runner.deck("sine.sp", "sine", duty=f"{duty:.6f}", centre=f"{centre:.6f}", amplitude=f"{amplitude:.6f}",
                       frequency=f"{frequency:.9g}", load_cell=load_cell(runner.netlist.read_text()),
                       slices="\n".join(slices), stop=f"{stop:.4g}", measures=measure.text("sine"))
    figures = read_figures(runner.run(deck, "sine"), "sine")
    times = np.array([need(figures, f"t_hold_{c}") for c in range(1, count)])
    level = [need(figures, f"in_{c}") for c in range(1, count)]
    held = [need(figures, f"held_{c}") for c in range(1, count)]
    slope = 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * times)
    tracks = [need(figures, f"t_hold_{c}") - need(figures, f"t_track_{c}") for c in range(1, count)]
    error = np.array(held) - np.array(level)
    print(f"sine: {conversions} conversions of a {frequency / 1e6:.4f} MHz full-scale sine at a {duty:.0%} clock, "
          f"vddh {need(figures, 'vddh'):.3f} V, track {min(tracks) * 1e9:.2f} ns, held error {error.min() * 1e3:+.2f} "
          f"to {error.max() * 1e3:+.2f} mV", flush=True)
    return {"frequency_hz": frequency, "amplitude_v": amplitude, "centre_v": centre, "level_v": level,
            "slope_v_per_s": slope.tolist(), "held_v": held}


# Whole corner

def supply_header(folder, header, vddh):
    """The corner's header with vddh set last to the supply that signoff passes for the run."""
    if vddh is None:
        return pathlib.Path(header)
    path = pathlib.Path(folder) / "model_header_supply.spice"
    path.write_text(pathlib.Path(header).read_text() + f".param vddh={vddh}\n")
    return path


def run(folder, header, netlist, corner, temperature, seed=1, preamp_samples=100, latch_samples=50,
        ladder_samples=100, jobs=1, vddh=None, sine=True):
    """Run every block simulation of the model at one corner and return its parameter dict."""
    runner = Runner(folder, supply_header(folder, header, vddh), netlist, seed)
    runner.jobs = jobs
    started = time.time()

    ladder_figures = ladder(runner, ladder_samples)
    middle = OFFSET_CM.index(0.6)
    preamp_nominal_shares, gains, common, noise, nodes, supply = preamp_nominal(runner, temperature)
    print(f"supply: vddh {supply:.3f} V, preamp gain {gains[middle]:.3f} and V_RL {common[middle]:.4f} V at "
          f"{OFFSET_CM[middle]} V", flush=True)
    shares = preamp_share(runner, preamp_samples, nodes)
    drawn, alone = latch_share(runner, latch_samples, common[middle])
    nominal, share = offset_nominal(runner)

    # Refer the latch samples to the latch inside the slice. Taken out of the slice, the latch sees
    # other capacitances at its inputs and its nominal trip point moves, so the samples are shifted
    # by the difference between its nominal trip point alone and inside the whole slice.
    inside = (nominal[middle] - preamp_nominal_shares[middle]) * gains[middle]
    latch = (drawn - alone + inside).tolist()
    print(f"latch share: nominal {alone * 1e3:+.3f} mV alone and {inside * 1e3:+.3f} mV inside the slice, "
          f"so every sample moves by {(inside - alone) * 1e3:+.3f} mV", flush=True)
    for position, cm in enumerate(OFFSET_CM):
        sigma = math.sqrt(np.var(shares[position], ddof=1) + np.var(latch, ddof=1) / gains[position] ** 2)
        print(f"offset split: sigma {sigma * 1e3:.3f} mV at {cm} V (preamp {np.std(shares[position], ddof=1) * 1e3:.3f} mV, "
              f"latch {np.std(latch, ddof=1) / gains[position] * 1e3:.3f} mV input-referred)", flush=True)

    results = conversions(runner, gains[middle])
    held, kick, residue = systematic_tables(results, share)
    if residue is None:
        raise BlockError("no conversion next to the midpoint for slice 0's residue")
    step = results[("conversion_step", 1)]
    before = results[("conversion_step", 0)]
    if "select_ns" not in step:
        raise BlockError("the select lines did not move in the conversion after the step")
    settled = results[(level_name(63.5), 0)]
    settling = -(step["msb"] - settled["msb"]) / (step["level"] - before["level"])
    print(f"converter: {settling:.2e} of a {(step['level'] - before['level']) * 1e3:.0f} mV step left at hold "
          f"after a track of {step['track_ns']:.2f} ns (45 % clock); select lines moved {step['select_ns']:.2f} ns "
          f"after the hold edge", flush=True)
    swap = swap_residue(runner, gains, step["select_ns"])

    parameters = {
        "corner": corner,
        "lsb_v": LSB,
        "vrefp_v": VREFP,
        "vrefn_v": VREFN,
        "source_ohm": SOURCE_OHM,
        **ladder_figures,
        "offset": {"cm_v": OFFSET_CM, "preamp_v": shares, "gain": gains, "latch_v": latch, "nominal_v": nominal},
        "held_error": held,
        "kick": kick,
        "slice0_residue_v": residue,
        "settling_fraction": settling,
        "swap_residue_v": swap,
        "clock_duty": SINE_DUTY,
        "supply": {"vddh_v": supply, "preamp_gain": gains[middle], "v_rl_v": common[middle]},
        "noise_v_rms": noise,
        "samples": {"preamp": preamp_samples, "latch": latch_samples, "ladder": ladder_samples},
    }
    if sine:
        parameters["sine"] = sine_tracking(runner)
    (pathlib.Path(folder) / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    print("block CPU minutes: " + ", ".join(f"{block} {cpu / 60:.2f}" for block, cpu in runner.cpu.items())
          + f", total {sum(runner.cpu.values()) / 60:.2f} ({(time.time() - started) / 60:.1f} minutes of wall time)",
          flush=True)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations of the emeref model at one corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--preamp-samples", type=int, default=100)
    parser.add_argument("--latch-samples", type=int, default=50)
    parser.add_argument("--ladder-samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--no-sine", action="store_true", help="leave out the sampler run on a sine")
    arguments = parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "CORNER", "TEMP")}
    except KeyError as missing:
        print(f"blocks: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    # signoff passes every run's vddh as SIGNOFF_VDDH, the corner's own or the row's; the header
    # it writes carries the same value, and setting it last keeps the decks on it either way
    vddh = os.environ.get("SIGNOFF_VDDH")
    try:
        if vddh is not None and not 2.5 < float(vddh) < 4.0:
            raise BlockError(f"SIGNOFF_VDDH = {vddh} is not a preamp supply")
        run(environment["DIR"], environment["HEADER"], environment["NETLIST"], environment["CORNER"],
            float(environment["TEMP"]), arguments.seed, arguments.preamp_samples, arguments.latch_samples,
            arguments.ladder_samples, arguments.jobs, vddh, not arguments.no_sine)
    except (BlockError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
