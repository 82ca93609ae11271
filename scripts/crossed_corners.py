#!/usr/bin/env python3
# Shortest bench of each block at the crossed corners
#
# The locked corners pair slow devices with low supply and fast devices with cold and high
# supply. These runs take the other combinations that the specification's ranges allow, once,
# outside CI, through signoff sim on a configuration made under build/crossed.

import argparse
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["th", "ladder", "core", "coarse_pair", "comparator", "bias", "clockgen"]

CORNERS = [
    {"name": "slow_cold_high", "process": "ss", "vdd": 1.98, "temp": -20, "res": "high", "cap": "high"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.62, "temp": 100, "res": "low", "cap": "low"},
    {"name": "slow_hot_fast_rc", "process": "ss", "vdd": 1.62, "temp": 100, "res": "low", "cap": "low"},
    {"name": "fast_cold_slow_rc", "process": "ff", "vdd": 1.98, "temp": -20, "res": "high", "cap": "high"},
    {"name": "sf_cold_low", "process": "sf", "vdd": 1.62, "temp": -20},
    {"name": "fs_hot_low", "process": "fs", "vdd": 1.62, "temp": 100},
]

# shortest bench that exercises each block
BENCHES = {
    "th_settle": "th and its real load",
    "core_dc": "core, ladder and bias, no mismatch",
    "convert": "comparators, coarse pairs, clock generator and encoder in the whole converter",
    "step_memory": "whole converter after full-scale steps",
    "mode_current": "bias in both modes",
}


def log(text):
    print(f"crossed: {text}", flush=True)


def make_config(benches):
    with open("signoff/orrfoldsense.toml", "rb") as handle:
        project = tomllib.load(handle)
    lines = ["# made by scripts/crossed_corners.py", 'kind = "models"', 'kit = "sky130"', "",
             "[models]", 'no_liberty = "crossed-corner runs of the block benches"', ""]
    for corner in CORNERS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    lines += ["[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in LEAVES) + "]",
              'schematic = "cells/{cell}.spice"', "",
              "[spice]", f'options = "{project["spice"]["options"]}"', ""]
    for bench in project["bench"]:
        if bench["name"] in benches:
            lines.append("[[bench]]")
            for key, value in bench.items():
                lines.append(f"{key} = {value!r}".replace("'", '"'))
            lines.append("")
    os.makedirs(os.path.join("build", "crossed"), exist_ok=True)
    path = os.path.join("build", "crossed", "crossed.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(corner["name"] for corner in CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args()
    os.chdir(ROOT)

    benches = arguments.benches.split(",")
    config = make_config(benches)
    failed = 0
    for bench in benches:
        log(f"{bench} at {arguments.corners} ({BENCHES.get(bench, '')})")
        command = ["signoff", "sim", config, bench, "--corner", arguments.corners, "--samples", "0",
                   "-j", str(arguments.jobs), "--out", os.path.join("build", "crossed", bench)]
        result = subprocess.run(command, capture_output=True, text=True)
        print((result.stdout + result.stderr).strip(), flush=True)
        if result.returncode != 0:
            failed += 1
    log(f"{failed} bench runs exited non-zero")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
