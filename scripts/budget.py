#!/usr/bin/env python3
# Crossing error budget by mismatch contributor
#
# Each group keeps its own mismatch; every other device gets mult=1e12 in a copy of the cells
# under build/budget, which silences its threshold draw and changes nothing else in the kit's
# models. core_dc then runs on seeds 1 to N through signoff sim with that copy.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import core_dc_post  # noqa: E402

CELLS = ["th", "ladder", "core", "folder", "network", "coarse_pair", "comparator", "bias", "clockgen"]
LEAVES = ["th", "ladder", "core", "coarse_pair", "comparator", "bias", "clockgen"]
SILENT = "1e12"

# device groups, by cell and instance name
GROUPS = {
    "pairs": {"folder": r"X[AB]\d"},
    "tails": {"folder": r"XT\d|XBT|XBC"},
    "cm_sources": {"folder": r"XC[PN]|XK[PN]|XEQF"},
    "network": {"network": r".*"},
    "ladder": {"ladder": r".*"},
    "bias": {"bias": r".*"},
    "all": {cell: r".*" for cell in CELLS},
}

DEVICE = re.compile(r"^(X\S+)\s.*\bsky130_fd_pr__\S+")


def log(text):
    print(f"budget: {text}", flush=True)


def silence(text, cell, pattern):
    """The cell text with mult raised on every device whose name does not match pattern."""
    keep = re.compile(pattern)
    lines = []
    for line in text.split("\n"):
        match = DEVICE.match(line)
        if match and not keep.fullmatch(match.group(1)):
            body, _, comment = line.partition(";")
            if re.search(r"\bmult=\S+", body):
                body = re.sub(r"\bmult=\S+", f"mult={SILENT}", body)
            else:
                body = body.rstrip() + f" mult={SILENT}"
            line = body + (f"  ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines)


def make_config(group):
    """A copy of the cells and a configuration that runs core_dc on them."""
    folder = os.path.join("build", "budget", group)
    cells = os.path.join(folder, "cells")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(cells)
    patterns = GROUPS[group]
    for cell in CELLS:
        with open(os.path.join("cells", f"{cell}.spice")) as handle:
            text = handle.read()
        text = silence(text, cell, patterns.get(cell, r"(?!)"))
        # the core includes its sub-blocks from cells/, so point it at the copies
        text = text.replace(".include cells/", f".include {cells}/")
        with open(os.path.join(cells, f"{cell}.spice"), "w") as handle:
            handle.write(text)

    with open("signoff/orrfoldsense.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    with open("signoff/orrfoldsense.toml", "rb") as handle:
        project = tomllib.load(handle)
    bench = next(entry for entry in project["bench"] if entry["name"] == "core_dc")
    lines = [f"# made by scripts/budget.py: mismatch of group {group} alone",
             'kind = "models"', 'kit = "sky130"', "",
             "[models]", 'no_liberty = "a budget run of one bench"', ""]
    for corner in limits["corner"]:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    lines += ["[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in LEAVES) + "]",
              f'schematic = "{cells}/{{cell}}.spice"', "",
              "[spice]", f'options = "{project["spice"]["options"]}"', "",
              "[[bench]]"]
    for key, value in bench.items():
        lines.append(f"{key} = {value!r}".replace("'", '"'))
    # a loose row, so that --samples draws mismatch on core_dc
    lines += ["", "[[spec]]", 'name = "budget"', 'figure = "core_dc.crossing_error_max_lsb"', "max = 100",
              "samples = 2"]
    path = os.path.join("build", "budget", f"budget_{group}.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(config, corner, samples, jobs):
    name = os.path.splitext(os.path.basename(config))[0]
    out = os.path.join("build", "budget", "runs", f"{name}.{corner}.{samples}")
    command = ["signoff", "sim", config, "core_dc", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    log(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"budget: {' '.join(command)} failed")
    return os.path.join(out, "spec", "core_dc")


def errors(folder):
    """Crossing errors in LSB with AVG_EN high and low, from one run folder."""
    try:
        return core_dc_post.crossing_errors(folder)[0]
    except core_dc_post.BadInput as error:
        raise SystemExit(f"budget: {folder}: {error}")


def sample_folders(base, corner, samples):
    folders = [os.path.join(base, f"{corner}_sample_{seed}") for seed in range(1, samples + 1)]
    missing = [folder for folder in folders if not os.path.isdir(folder)]
    if missing:
        raise SystemExit(f"budget: no run folder {missing[0]}")
    return folders


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="typical,slow_hot")
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--pairs-seeds", type=int, default=20)
    parser.add_argument("--groups", default="pairs,tails,cm_sources,network,ladder,bias,all")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/budget/budget.md")
    arguments = parser.parse_args()
    os.chdir(ROOT)

    corners = arguments.corners.split(",")
    groups = arguments.groups.split(",")
    rows = []
    nominal = {}
    pairs_worst = []
    for group in groups:
        config = make_config(group)
        for corner in corners:
            if corner not in nominal:
                base = run(config, corner, 0, 1)
                nominal[corner] = errors(os.path.join(base, corner))
                log(f"{corner}: no mismatch, worst crossing {np.max(np.abs(nominal[corner]['on'])):.3f} LSB")
            seeds = arguments.pairs_seeds if group == "pairs" and corner == "typical" else arguments.seeds
            base = run(config, corner, seeds, arguments.jobs)
            deviations = {"on": [], "off": []}
            worst = []
            for folder in sample_folders(base, corner, seeds):
                sample = errors(folder)
                for mode in deviations:
                    deviations[mode].append(sample[mode] - nominal[corner][mode])
                worst.append(float(np.max(np.abs(sample["on"]))))
            sigma = {mode: math.sqrt(float(np.mean(np.square(deviations[mode])))) for mode in deviations}
            rows.append((group, corner, seeds, sigma["on"], sigma["off"], max(worst)))
            log(f"{group} at {corner}: sigma {sigma['on']:.3f} LSB high, {sigma['off']:.3f} LSB low, "
                f"worst {max(worst):.3f} LSB over seeds 1 to {seeds}")
            if group == "pairs" and corner == "typical":
                pairs_worst = worst

    # write the table
    command = "python3 scripts/budget.py " + " ".join(sys.argv[1:])
    lines = ["<!-- Generated by scripts/budget.py (make budget); edit the script, not this file. -->", "",
             f"Made by `{command.strip()}`: core_dc through signoff sim on the schematic cells, with the "
             "mismatch of one group at a time and mult=1e12 on every other device. Sigma is the rms over "
             "crossings and seeds of each crossing's error less its error with no mismatch.", "",
             "| Group | Corner | Seeds | Sigma, AVG_EN high (LSB) | Sigma, AVG_EN low (LSB) | Worst crossing (LSB) |",
             "|---|---|---|---|---|---|"]
    for group, corner, seeds, high, low, worst in rows:
        lines.append(f"| {group} | {corner} | 1 to {seeds} | {high:.3f} | {low:.3f} | {worst:.3f} |")
    lines.append("")
    for corner in corners:
        lines.append(f"No mismatch at {corner}: worst crossing {np.max(np.abs(nominal[corner]['on'])):.3f} LSB "
                     f"with AVG_EN high, {np.max(np.abs(nominal[corner]['off'])):.3f} LSB low.")
    if pairs_worst:
        lines.append("")
        lines.append("Pairs alone at typical, worst crossing by seed: "
                     + ", ".join(f"{seed}: {value:.3f}" for seed, value in enumerate(pairs_worst, 1))
                     + f" (above 0.75 LSB on {sum(value > 0.75 for value in pairs_worst)} of {len(pairs_worst)}).")
    os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
