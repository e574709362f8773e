#!/usr/bin/env python3
"""Linearity plot of the model."""

import argparse
import inspect
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from emeref import model  # noqa: E402

LIMITS = ROOT / "signoff" / "emeref.limits.toml"
DEFAULTS = inspect.signature(model.figures).parameters


def limit_of(row):
    with open(LIMITS, "rb") as handle:
        rows = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{LIMITS}: no single {row} row with a max")
    return float(rows[0]["max"])


def printed_by_model(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    text = log.read_text()
    drawn = re.search(r"^drawing (\d+) trials with seed (-?\d+)$", text, re.MULTILINE)
    found = {"log": log}
    if drawn:
        found["trials"], found["seed"] = int(drawn.group(1)), int(drawn.group(2))
    for name in ("dnl_3sigma_lsb", "inl_3sigma_lsb"):
        value = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if value:
            found[name] = float(value.group(1))
    return found


def envelope(values):
    mean = values.mean(axis=0)
    return mean, np.abs(mean) + 3 * values.std(axis=0, ddof=1)


def panel(axis, numbers, values, limit, name):
    mean, bound = envelope(values)
    axis.fill_between(numbers, -bound, bound, step="mid", color="tab:blue", alpha=0.2, linewidth=0,
                      label="±(|mean| + 3 sigma)")
    axis.step(numbers, bound, where="mid", color="tab:blue", linewidth=0.8)
    axis.step(numbers, -bound, where="mid", color="tab:blue", linewidth=0.8)
    axis.plot(numbers, mean, "o-", markersize=2.5, linewidth=0.8, color="black", label="mean")
    for sign in (1, -1):
        axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1, label="limit" if sign > 0 else None)
    worst = int(np.argmax(bound))
    axis.set_title(f"{name}, worst {bound[worst]:.3f} LSB at code {numbers[worst]}, limit {limit} LSB",
                   fontsize="medium", loc="left")
    axis.set_ylabel(f"{name} (LSB)")
    axis.set_ylim(-1.0, 1.0)
    axis.grid(color="0.9")
    return int(numbers[worst])


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_linearity.py", description="DNL and INL of the model at one corner")
    parser.add_argument("parameters", metavar="model_parameters.json")
    parser.add_argument("out", metavar="OUT.png")
    parser.add_argument("--seed", type=int, help="the model's seed, by default the one in command.log beside "
                        f"the parameters, else {DEFAULTS['seed'].default}")
    parser.add_argument("--trials", type=int, help="by default the count in command.log, else "
                        f"{DEFAULTS['trials'].default}")
    arguments = parser.parse_args(argv)

    # Take the seed and trial count of the model's own run
    path = pathlib.Path(arguments.parameters)
    printed = printed_by_model(path.parent) or {}
    seed = arguments.seed if arguments.seed is not None else printed.get("seed", DEFAULTS["seed"].default)
    trials = arguments.trials if arguments.trials is not None else printed.get("trials", DEFAULTS["trials"].default)

    print(f"reading {path} and {LIMITS}")
    try:
        params = model.load_parameters(path)
        dnl_limit, inl_limit = limit_of("dnl_3sigma"), limit_of("inl_3sigma")
    except (ValueError, OSError) as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1
    corner = params["corner"]

    # Redraw the transitions as the model does
    print(f"drawing {trials} trials with seed {seed} at {corner}")
    trips = model.transitions(params, trials, seed)
    dnl, inl = model.linearity(trips)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True)
    dnl_code = panel(top, np.arange(1, model.TAPS), dnl, dnl_limit, "DNL")
    inl_code = panel(bottom, np.arange(1, model.TAPS + 1), inl, inl_limit, "INL")
    figure.suptitle(f"Model at {corner}, {trials} trials, seed {seed}")
    figure.legend(*top.get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.5, 0.94), ncol=3,
                  frameon=False, fontsize="small")
    bottom.set_xlabel("code (INL at the transition into the code)")
    bottom.set_xlim(0, model.TAPS + 1)
    bottom.set_xticks(range(0, model.TAPS + 2, 8))
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(arguments.out, dpi=100)
    plt.close(figure)

    # Report the worst codes against the model's own figures
    check = {"dnl_3sigma_lsb": model.worst_three_sigma(dnl), "inl_3sigma_lsb": model.worst_three_sigma(inl)}
    print(f"dnl_3sigma_lsb = {check['dnl_3sigma_lsb']:.4f} at code {dnl_code}")
    print(f"inl_3sigma_lsb = {check['inl_3sigma_lsb']:.4f} at code {inl_code}")
    status = 0
    if not printed:
        print(f"no command.log beside {path}, so no printed figures to compare")
    elif "seed" not in printed:
        print(f"plot_linearity: {printed['log']} shows no draw of the model", file=sys.stderr)
        status = 1
    elif (printed["seed"], printed["trials"]) != (seed, trials):
        print(f"{printed['log']} drew {printed['trials']} trials with seed {printed['seed']}, so its figures "
              "are not compared")
    else:
        for name, value in check.items():
            if name not in printed:
                print(f"plot_linearity: {printed['log']} prints no {name}", file=sys.stderr)
                status = 1
            elif f"{value:.4f}" != f"{printed[name]:.4f}":
                print(f"plot_linearity: {name} {value:.4f} against {printed[name]:.4f} in {printed['log']}",
                      file=sys.stderr)
                status = 1
            else:
                print(f"{name} equals the {printed[name]:.4f} in {printed['log']}")
    print(f"wrote {arguments.out}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
