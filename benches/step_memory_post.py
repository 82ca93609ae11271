#!/usr/bin/env python3
# First-sample error after a full-scale step
import math
import os
import sys

import numpy as np

WAVE = "step_memory.txt"
SETUP = "step_memory_setup.txt"
FIXED = ["time", "v(clk)", "v(vh)"]
LEAST_ROWS = 20
STROBE_WINDOW = 0.1
LEVEL_TOLERANCE_LSB = 2.0
SLOPE_SPAN_SHARE = 0.3
LEAST_SLOPE = 0.1e-6
SAME_LEVEL = 1e-6


class BadInput(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise BadInput(f"{where}: '{text}' is not finite")
    return value


def edge(text, where):
    value = parse_number(text, where)
    if value != int(value) or value < 0:
        raise BadInput(f"{where}: edge '{text}' is not a whole number")
    return int(value)


def read_setup(path):
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    setup = {"steps": [], "settled": [], "slopes": []}
    widths = {"period": 2, "lsb": 2, "zero": 2, "step": 4, "settled": 3, "slope": 4}
    used = set()
    for index, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{index}"
        key = fields[0]
        if key not in widths:
            raise BadInput(f"{where}: unknown record '{key}'")
        if len(fields) != widths[key]:
            raise BadInput(f"{where}: '{key}' needs {widths[key] - 1} values, read {len(fields) - 1}")
        if key in ("period", "lsb", "zero"):
            if key in setup:
                raise BadInput(f"{where}: '{key}' given twice")
            setup[key] = parse_number(fields[1], where)
            continue
        sample = edge(fields[1], where)
        if sample in used:
            raise BadInput(f"{where}: edge {sample} is scheduled twice")
        used.add(sample)
        level = parse_number(fields[2], where)
        if key == "step":
            setup["steps"].append((sample, level, parse_number(fields[3], where)))
        elif key == "settled":
            setup["settled"].append((sample, level))
        else:
            setup["slopes"].append((sample, level, parse_number(fields[3], where)))
    for key in ("period", "lsb", "zero"):
        if key not in setup:
            raise BadInput(f"{path}: no '{key}' record")
        if key != "zero" and setup[key] <= 0:
            raise BadInput(f"{path}: '{key}' must be positive")
    if not setup["steps"]:
        raise BadInput(f"{path}: no step is scheduled")
    return setup


def read_wave(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if header[:3] != FIXED or len(header) < 4:
        raise BadInput(f"{path}: header {header} does not start with {FIXED} and a differential")
    if len(set(header)) != len(header):
        raise BadInput(f"{path}: header {header} repeats a column")
    if len(rows) < LEAST_ROWS:
        raise BadInput(f"{path}: only {len(rows)} samples")
    if any(len(row) != len(header) for row in rows):
        raise BadInput(f"{path}: rows do not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BadInput(f"{path}: a row is not numeric")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: holds a value that is not finite")
    # The simulator can print two points of one breakpoint with the same time, so only a fall fails
    if np.any(np.diff(data[:, 0]) < 0):
        raise BadInput(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def strobe_times(wave, edges, period):
    # Take each strobe as the falling clock crossing nearest one period after the sampling edge
    time, clock = wave["time"], wave["v(clk)"]
    middle = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() <= 0:
        raise BadInput("the clock does not move")
    above = clock >= middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = time[falls] + (clock[falls] - middle) / (clock[falls] - clock[falls + 1]) * (time[falls + 1] - time[falls])
    strobes = {}
    for sample in edges:
        nominal = (sample + 1) * period
        if len(crossings) == 0:
            raise BadInput(f"edge {sample}: the clock never falls")
        nearest = crossings[np.argmin(np.abs(crossings - nominal))]
        if abs(nearest - nominal) > STROBE_WINDOW * period:
            raise BadInput(f"edge {sample}: no falling clock edge within {STROBE_WINDOW} period of {nominal * 1e9:.2f} ns")
        strobes[sample] = nearest
    return strobes


def nearest_output(level):
    below = math.floor(level)
    if abs(level - below - 0.5) < 0.05:
        raise BadInput(f"target {level} LSB lies midway between two crossings")
    return int(round(level)) % 16


def measure(setup, wave):
    period, lsb, zero = setup["period"], setup["lsb"], setup["zero"]
    edges = [entry[0] for key in ("steps", "settled", "slopes") for entry in setup[key]]
    strobes = strobe_times(wave, edges, period)

    # Read the held value and the differentials at each strobe
    def sample_at(sample, column):
        if column not in wave:
            raise BadInput(f"{WAVE} has no column {column}")
        return float(np.interp(strobes[sample], wave["time"], wave[column]))

    def held_lsb(sample, level):
        position = (sample_at(sample, "v(vh)") - zero) / lsb
        if abs(position - level) > LEVEL_TOLERANCE_LSB:
            raise BadInput(f"edge {sample}: held value sits at {position:.2f} LSB, scheduled {level} LSB")
        return position

    levels = []
    for _, level, _ in sorted(setup["steps"]):
        if not any(abs(level - seen) < SAME_LEVEL for seen in levels):
            levels.append(level)

    targets = []
    for level in levels:
        output = nearest_output(level)
        column = f"d{output}"
        settled = sorted(entry[0] for entry in setup["settled"] if abs(entry[1] - level) < SAME_LEVEL)
        if not settled:
            raise BadInput(f"target {level} LSB has no settled sample")
        partners = [entry for entry in setup["slopes"] if abs(entry[2] - level) < SAME_LEVEL]
        if len(partners) != 1:
            raise BadInput(f"target {level} LSB needs one slope sample, has {len(partners)}")
        partner_edge, partner_level, _ = partners[0]

        # Take the local slope between the last settled sample and the slope sample
        reference = settled[-1]
        reference_held = held_lsb(reference, level)
        reference_current = sample_at(reference, column)
        span = held_lsb(partner_edge, partner_level) - reference_held
        planned = partner_level - level
        if abs(planned) < SAME_LEVEL or abs(span - planned) > SLOPE_SPAN_SHARE * abs(planned):
            raise BadInput(f"target {level} LSB: the slope sample moved {span:.3f} LSB, scheduled {planned:.3f} LSB")
        slope = (sample_at(partner_edge, column) - reference_current) / span
        if abs(slope) < LEAST_SLOPE:
            raise BadInput(f"target {level} LSB: slope of {column} is only {slope * 1e6:.4f} uA/LSB")

        drift = 0.0
        if len(settled) > 1:
            drift = (reference_current - sample_at(settled[-2], column)) / slope

        # Refer each first sample to the input through the slope
        # The differential already carries the held-value error, so the held part is a share of it.
        steps = []
        for sample, _, origin in sorted(entry for entry in setup["steps"] if abs(entry[1] - level) < SAME_LEVEL):
            total = (sample_at(sample, column) - reference_current) / slope
            held = held_lsb(sample, level) - reference_held
            steps.append({"edge": sample, "from": origin, "to": level, "memory": total, "held": held})
        targets.append({"level": level, "output": output, "slope": slope, "drift": drift, "steps": steps})
    return targets


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading {folder}", file=sys.stderr)
    try:
        setup = read_setup(os.path.join(folder, SETUP))
        wave = read_wave(os.path.join(folder, WAVE))
        targets = measure(setup, wave)
    except BadInput as error:
        print(f"step_memory_post: {error}", file=sys.stderr)
        return 1

    steps = []
    for index, target in enumerate(targets, start=1):
        print(f"target {index} at {target['level']} LSB on output {target['output']}")
        print(f"target{index}_slope_ua_per_lsb = {target['slope'] * 1e6:.4f}")
        print(f"target{index}_settled_drift_lsb = {target['drift']:.4f}")
        steps.extend(target["steps"])
    for index, step in enumerate(steps, start=1):
        print(f"step {index} from {step['from']} LSB to {step['to']} LSB at edge {step['edge']}")
        print(f"step{index}_memory_lsb = {step['memory']:.4f}")
        print(f"step{index}_held_lsb = {step['held']:.4f}")

    worst = max(steps, key=lambda step: abs(step["memory"]))
    print(f"memory_lsb = {abs(worst['memory']):.4f}")
    print(f"held_error_lsb = {max(abs(step['held']) for step in steps):.4f}")
    print(f"worst_step_from_lsb = {worst['from']}")
    print(f"worst_step_to_lsb = {worst['to']}")
    print(f"worst_step_held_lsb = {worst['held']:.4f}")
    print(f"settled_drift_lsb = {max(abs(target['drift']) for target in targets):.4f}")
    print(f"slope_min_ua_per_lsb = {min(abs(target['slope']) for target in targets) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
