#!/usr/bin/env python3
# Track-and-hold settling time constant
import math
import os
import sys

import numpy as np

COLUMNS = ["time", "v(src)", "v(vin_th)", "v(vh)", "i(vsense)"]
EDGE_SLOPE = 1e6
SMALLEST_STEP = 0.02
SETTLED_SHARE = 0.01
LEAST_SAMPLES = 20


class BadInput(Exception):
    pass


def read_waveform(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if header != COLUMNS:
        raise BadInput(f"{path}: header {header} is not {COLUMNS}")
    if len(rows) < LEAST_SAMPLES:
        raise BadInput(f"{path}: only {len(rows)} samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BadInput(f"{path}: a row is not numeric")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise BadInput(f"{path}: rows do not have {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BadInput(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def find_steps(time, source):
    # Take an edge as every sample run where the source slews, and its levels from either side
    slope = np.abs(np.diff(source)) / np.diff(time)
    moving = slope > EDGE_SLOPE
    steps = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < len(moving) and moving[index]:
            index += 1
        before, after = source[first], source[index]
        if abs(after - before) >= SMALLEST_STEP:
            steps.append((first, before, after))
    return steps


def crossing_time(time, error, level):
    # Use the last fall of the error through the level, so ringing before it does not count
    above = np.nonzero(error >= level)[0]
    if len(above) == 0:
        return None
    last = above[-1]
    if last + 1 >= len(error):
        return None
    fraction = (error[last] - level) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settle(wave, start, stop, before, after, number):
    time = wave["time"][start:stop]
    held = wave["v(vh)"][start:stop]
    target = after
    initial = held[0] - target
    if abs(initial) < SMALLEST_STEP / 2:
        raise BadInput(f"step {number}: the held node does not start away from {target:.3f} V")
    if np.sign(initial) != np.sign(before - after):
        raise BadInput(f"step {number}: the held node starts on the wrong side of {target:.3f} V")
    error = (held - target) / initial
    if error.min() < -math.exp(-2):
        overshoot = -100 * error.min()
        raise BadInput(f"step {number}: the held node overshoots {target:.3f} V by {overshoot:.0f} % of the step")
    if abs(error[-1]) > SETTLED_SHARE:
        raise BadInput(f"step {number}: {100 * abs(error[-1]):.1f} % of the step is left at its end")
    first = crossing_time(time, np.abs(error), math.exp(-1))
    second = crossing_time(time, np.abs(error), math.exp(-2))
    if first is None or second is None or second <= first:
        raise BadInput(f"step {number}: no tail between 1/e and 1/e2 of the error")
    tau = second - first

    # Estimate Ron over the same tail from the switch current
    tail = (wave["time"] >= first) & (wave["time"] <= second)
    current = wave["i(vsense)"][tail]
    drop = wave["v(vin_th)"][tail] - wave["v(vh)"][tail]
    useful = np.abs(current) > 1e-6
    if np.count_nonzero(useful) < 2:
        raise BadInput(f"step {number}: no switch current in the tail")
    resistance = float(np.median(drop[useful] / current[useful]))
    if resistance <= 0:
        raise BadInput(f"step {number}: the switch current flows against the drop")
    return tau, resistance


def main(arguments):
    path = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    if os.path.isdir(path):
        path = os.path.join(path, "th_settle.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        wave = read_waveform(path)
        steps = find_steps(wave["time"], wave["v(src)"])
        if not steps:
            raise BadInput(f"{path}: the source makes no step")
        results = []
        for number, (first, before, after) in enumerate(steps, start=1):
            stop = steps[number][0] if number < len(steps) else len(wave["time"])
            tau, resistance = settle(wave, first, stop, before, after, number)
            results.append((before, after, tau, resistance))
            print(f"step {number}: {before:.3f} V to {after:.3f} V settled", file=sys.stderr)
    except BadInput as error:
        print(f"th_settle_post: {error}", file=sys.stderr)
        return 1

    for number, (before, after, tau, resistance) in enumerate(results, start=1):
        print(f"step {number} from {before:.3f} V to {after:.3f} V")
        print(f"step{number}_tau_ns = {tau * 1e9:.4f}")
        print(f"step{number}_ron_ohm = {resistance:.1f}")
    worst = max(results, key=lambda result: result[2])
    print(f"tau_ns = {worst[2] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
