#!/usr/bin/env python3
# Output codes from a converter run

import math
import os
import sys

BITS = ["d0", "d1", "d2", "d3", "d4", "d5", "under", "over"]


class BenchDataError(Exception):
    pass


def read_setup(path):
    if not os.path.isfile(path):
        raise BenchDataError(f"missing {path}")
    setup = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise BenchDataError(f"{path}:{number}: expected 'key value', read '{line}'")
            setup[parts[0]] = parts[1].strip()
    return setup


def setup_number(setup, key, kind=float):
    if key not in setup:
        raise BenchDataError(f"setup.txt has no '{key}'")
    try:
        value = kind(float(setup[key])) if kind is int else kind(setup[key])
    except ValueError:
        raise BenchDataError(f"setup.txt '{key}' is not a number: {setup[key]}")
    if kind is float and not math.isfinite(value):
        raise BenchDataError(f"setup.txt '{key}' is not finite")
    return value


def setup_list(setup, key):
    """A non-empty list of whole numbers from one setup line."""
    if key not in setup:
        raise BenchDataError(f"setup.txt has no '{key}'")
    try:
        values = [int(field) for field in setup[key].split()]
    except ValueError:
        raise BenchDataError(f"setup.txt '{key}' is not a list of whole numbers: {setup[key]}")
    if not values:
        raise BenchDataError(f"setup.txt '{key}' is empty")
    return values


def read_wave(path):
    """Returns (time, {name: values}) from a wrdata file of the clock and the output bits."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing {path}")
    columns = 2 * (1 + len(BITS))
    time = []
    signals = {name: [] for name in ["clk"] + BITS}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BenchDataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchDataError(f"{path}:{number}: unparsed line")
            if not all(math.isfinite(value) for value in values):
                raise BenchDataError(f"{path}:{number}: value not finite")
            if time and values[0] <= time[-1]:
                raise BenchDataError(f"{path}:{number}: time does not increase")
            time.append(values[0])
            for index, name in enumerate(["clk"] + BITS):
                signals[name].append(values[2 * index + 1])
    if len(time) < 10:
        raise BenchDataError(f"{path}: only {len(time)} rows")
    return time, signals


def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, instant):
    """Linear interpolation; instants outside the record are an error."""
    if instant < time[0] or instant > time[-1]:
        raise BenchDataError(f"read time {instant:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def word_at(time, signals, instant, vdd):
    """Returns (code, under, over) at an instant; a bit between 20 % and 80 % of VDD is an error."""
    levels = []
    for name in BITS:
        level = value_at(time, signals[name], instant)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchDataError(f"bit {name} at {level:.3f} V at {instant:.4g} s is not a logic level")
        levels.append(1 if level >= 0.5 * vdd else 0)
    code = sum(bit << position for position, bit in enumerate(levels[:6]))
    return code, levels[6], levels[7]


def measure_latency(time, signals, edges, marker_edge, marker_code, tolerance, period, vdd, window_cycles):
    """Cycles from the marker's sampling edge until the word first reads within 'tolerance' codes
    of the marker code.

    The word must read outside that band at the marker edge itself, so that a converter stuck
    near the marker code cannot pass. When the band is never reached within the window, the
    window length is returned, a lower bound that fails any limit below it.
    """
    start = edges[marker_edge]
    before, _, _ = word_at(time, signals, start, vdd)
    if abs(before - marker_code) <= tolerance:
        raise BenchDataError(f"the word already reads {before}, near the marker code {marker_code}, at the marker edge")
    step = period / 200.0
    instant = start
    stop = min(start + window_cycles * period, time[-1])
    while instant <= stop:
        code, _, _ = word_at_settled(time, signals, instant, vdd)
        if abs(code - marker_code) <= tolerance:
            return (instant - start) / period, True
        instant += step
    return float(window_cycles), False


def word_at_settled(time, signals, instant, vdd):
    """As word_at, but a bit in transition reads as its nearer level."""
    levels = []
    for name in BITS:
        level = value_at(time, signals[name], instant)
        levels.append(1 if level >= 0.5 * vdd else 0)
    code = sum(bit << position for position, bit in enumerate(levels[:6]))
    return code, levels[6], levels[7]


def sample_words(time, signals, edges, first, count, latency, period, vdd):
    """(code, under, over) of each sample, read in the middle of its one-cycle validity window."""
    words = []
    for sample in range(first, first + count):
        if sample >= len(edges):
            raise BenchDataError(f"sample {sample} has no sampling edge in the record")
        instant = edges[sample] + (latency + 0.5) * period
        words.append(word_at(time, signals, instant, vdd))
    return words


def sample_codes(time, signals, edges, first, count, latency, period, vdd):
    return [word[0] for word in sample_words(time, signals, edges, first, count, latency, period, vdd)]


def range_errors(time, signals, edges, setup, period, vdd):
    """Number of samples of the out-of-span inputs whose code or flags differ from the expected ones."""
    first = setup_number(setup, "first_edge", int)
    cycles = setup_number(setup, "cycles_per_input", int)
    settle = setup_number(setup, "settle_cycles", int)
    latency = setup_number(setup, "read_latency_cycles")
    inputs = setup.get("inputs_v", "").split()
    codes = setup_list(setup, "expected_codes")
    unders = setup_list(setup, "expected_under")
    overs = setup_list(setup, "expected_over")
    if not len(inputs) == len(codes) == len(unders) == len(overs):
        raise BenchDataError("setup.txt gives unequal numbers of inputs, codes and flags")
    if settle < 0 or cycles <= settle:
        raise BenchDataError(f"{cycles} cycles an input leave no sample after {settle} settling cycles")
    if any(code not in range(64) for code in codes) or any(flag not in (0, 1) for flag in unders + overs):
        raise BenchDataError("expected codes must lie in 0 to 63 and flags be 0 or 1")

    errors = 0
    for index, expected in enumerate(zip(codes, unders, overs)):
        start = first + index * cycles + settle
        words = sample_words(time, signals, edges, start, cycles - settle, latency, period, vdd)
        for sample, word in enumerate(words, start):
            wrong = word != expected
            errors += wrong
            print(f"codes_post: input {inputs[index]} V sample {sample} code {word[0]} under {word[1]}"
                  f" over {word[2]}, expected {expected[0]} under {expected[1]} over {expected[2]}"
                  + (" WRONG" if wrong else ""))
    return errors


def ramp_figures(codes):
    missing = [code for code in range(64) if code not in codes]
    steps_down = sum(1 for index in range(1, len(codes)) if codes[index] < codes[index - 1])
    return missing, steps_down


def run(folder):
    setup = read_setup(os.path.join(folder, "setup.txt"))
    time, signals = read_wave(os.path.join(folder, "wave.dat"))
    mode = setup.get("mode")
    vdd = setup_number(setup, "vdd")
    period = setup_number(setup, "period")
    if period <= 0 or vdd <= 0:
        raise BenchDataError("period and vdd must be positive")
    edges = rising_edges(time, signals["clk"], 0.5 * vdd)
    if len(edges) < 3:
        raise BenchDataError(f"only {len(edges)} clock edges in the record")
    measured = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(measured - period) > 0.02 * period:
        raise BenchDataError(f"clock period {measured:.4g} s differs from setup period {period:.4g} s")
    print(f"codes_post: {len(edges)} clock edges, period {period * 1e9:.3f} ns, mode {mode}")

    if mode == "ramp":
        marker_edges = setup_list(setup, "marker_edges")
        marker_codes = setup_list(setup, "marker_codes")
        if len(marker_edges) != len(marker_codes):
            raise BenchDataError("setup.txt gives unequal numbers of marker edges and marker codes")
        tolerance = setup_number(setup, "marker_tolerance", int)
        first = setup_number(setup, "ramp_first_edge", int)
        count = setup_number(setup, "ramp_samples", int)
        # The latency is the worst over the marker steps, which go both ways
        latency, seen = 0.0, True
        for marker_edge, marker_code in zip(marker_edges, marker_codes):
            if marker_edge >= len(edges):
                raise BenchDataError(f"the marker edge {marker_edge} lies beyond the record")
            step_latency, step_seen = measure_latency(time, signals, edges, marker_edge, marker_code,
                                                      tolerance, period, vdd, 4)
            print(f"codes_post: marker at edge {marker_edge} to code {marker_code}:"
                  f" {step_latency:.3f} cycles" + ("" if step_seen else " (never read)"))
            latency = max(latency, step_latency)
            seen = seen and step_seen
        read_latency = latency
        if not seen:
            # Read the ramp one register stage late, so that its codes are still judged
            read_latency = 1.7
            print(f"codes_post: a marker code +- {tolerance} was never read within 4 cycles;"
                  f" ramp read {read_latency} cycles after each edge")
        codes = sample_codes(time, signals, edges, first, count, read_latency, period, vdd)
        missing, steps_down = ramp_figures(codes)
        print("codes_post: ramp codes " + " ".join(str(code) for code in codes))
        if missing:
            print("codes_post: missing " + " ".join(str(code) for code in missing))
        print(f"missing_codes = {len(missing)}")
        print(f"nonmonotonic_steps = {steps_down}")
        print(f"latency_cycles = {latency:.3f}")
    elif mode == "convert":
        first = setup_number(setup, "first_edge", int)
        cycles = setup_number(setup, "cycles_per_input", int)
        latency = setup_number(setup, "read_latency_cycles")
        if "expected" not in setup:
            raise BenchDataError("setup.txt has no 'expected'")
        try:
            expected = [int(field) for field in setup["expected"].split()]
        except ValueError:
            raise BenchDataError("setup.txt 'expected' is not a list of codes")
        if not expected or cycles < 1:
            raise BenchDataError("no static inputs to judge")
        worst = 0
        for index, code in enumerate(expected):
            read = sample_codes(time, signals, edges, first + index * cycles, cycles, latency, period, vdd)
            print(f"codes_post: input {index} expected {code} read {' '.join(str(r) for r in read)}")
            worst = max([worst] + [abs(r - code) for r in read])
        print(f"code_error_max = {worst}")
    elif mode == "range":
        print(f"range_errors = {range_errors(time, signals, edges, setup, period, vdd)}")
    else:
        raise BenchDataError(f"setup.txt mode '{mode}' is not ramp, convert or range")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        run(folder)
    except BenchDataError as error:
        print(f"codes_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
