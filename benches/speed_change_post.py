#!/usr/bin/env python3
# Settling after a change of SPEED

import math
import os
import sys

from codes_post import BenchDataError, read_setup, rising_edges, setup_number, value_at, word_at

COLUMNS = ["v(clk)", "v(speed)", "i(vvdd)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)",
           "v(under)", "v(over)"]
BITS = ["d0", "d1", "d2", "d3", "d4", "d5", "under", "over"]


def read_wave(path):
    """Returns (time, {name: values}) from a wrdata file with a header line and one time column."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time"] + COLUMNS:
            raise BenchDataError(f"{path}: header names {' '.join(header)}, expected time {' '.join(COLUMNS)}")
        time = []
        values = [[] for _ in COLUMNS]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1 + len(COLUMNS):
                raise BenchDataError(f"{path}:{number}: {len(fields)} columns, expected {1 + len(COLUMNS)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise BenchDataError(f"{path}:{number}: unparsed line")
            if not all(math.isfinite(value) for value in row):
                raise BenchDataError(f"{path}:{number}: value not finite")
            if time and row[0] <= time[-1]:
                raise BenchDataError(f"{path}:{number}: time does not increase")
            time.append(row[0])
            for index, value in enumerate(row[1:]):
                values[index].append(value)
    if len(time) < 10:
        raise BenchDataError(f"{path}: only {len(time)} rows")
    signals = {"clk": values[0], "speed": values[1], "supply": [-value for value in values[2]]}
    for index, name in enumerate(BITS):
        signals[name] = values[3 + index]
    return time, signals


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def mean_between(time, values, start, stop):
    """Average of a piecewise-linear signal from start to stop (trapezoids)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchDataError(f"cannot average from {start:.4g} s to {stop:.4g} s")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def current_settling(cycles, final_window, tolerance):
    """cycles: (start, stop, average) of each clock cycle after the edge, in order.

    Returns (time from the edge to the start of the first cycle after which every cycle average
    stays within 'tolerance' of the final value, final value). The final value is the mean of the
    cycles that start within 'final_window' of the segment's end; their first and second halves
    must agree within a quarter of the tolerance, or the segment was too short to settle.
    """
    end = cycles[-1][1]
    window = [cycle for cycle in cycles if cycle[0] >= end - final_window]
    if len(window) < 4 or len(window) > len(cycles) // 2:
        raise BenchDataError(f"{len(window)} of {len(cycles)} cycles in the final window")
    final = sum(cycle[2] for cycle in window) / len(window)
    half = len(window) // 2
    early = sum(cycle[2] for cycle in window[:half]) / half
    late = sum(cycle[2] for cycle in window[half:]) / (len(window) - half)
    if abs(late - early) > 0.25 * tolerance * abs(final):
        raise BenchDataError(f"the current still moves from {early * 1e3:.4f} mA to {late * 1e3:.4f} mA"
                             " in the final window")
    settled = cycles[0][0]
    for start, stop, average in cycles:
        if abs(average - final) > tolerance * abs(final):
            settled = stop
    return settled, final


def code_settling(samples, expected, tolerance):
    """samples: (sampling edge, code) after the SPEED edge, in order.

    Returns (sampling edge of the first sample from which every code lies within 'tolerance' of
    'expected', number of samples outside)."""
    wrong = [edge for edge, code in samples if abs(code - expected) > tolerance]
    if not wrong:
        return samples[0][0], 0
    later = [edge for edge, _ in samples if edge > wrong[-1]]
    if not later:
        raise BenchDataError(f"the last sample still reads wrong, at {wrong[-1]:.4g} s")
    return later[0], len(wrong)


def read_samples(time, signals, edges, start, stop, vdd):
    """(sampling edge, code) of each sample taken after start and up to stop.

    A sample's word is registered on the falling edge after the next rising edge and holds until
    the falling edge after the one after, so it is read on that rising edge, whatever the period."""
    samples = []
    for index, edge in enumerate(edges):
        if start < edge <= stop and index + 2 < len(edges):
            instant = edges[index + 2]
            samples.append((edge, word_at(time, signals, instant, vdd)[0]))
    return samples


def run(folder):
    setup = read_setup(os.path.join(folder, "setup.txt"))
    time, signals = read_wave(os.path.join(folder, "wave.dat"))
    vdd = setup_number(setup, "vdd")
    expected = setup_number(setup, "expected_code", int)
    code_tolerance = setup_number(setup, "code_tolerance", int)
    tolerance = setup_number(setup, "current_tolerance_pct") / 100
    final_window = setup_number(setup, "final_window_ns") * 1e-9
    if vdd <= 0 or tolerance <= 0 or final_window <= 0 or code_tolerance < 0:
        raise BenchDataError("vdd, the tolerances and the final window must be positive")

    # Find the mode changes
    falls = falling_edges(time, signals["speed"], 0.5 * vdd)
    rises = rising_edges(time, signals["speed"], 0.5 * vdd)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise BenchDataError(f"expected one fall of SPEED and then one rise, read {len(falls)} falls"
                             f" and {len(rises)} rises")
    edges = rising_edges(time, signals["clk"], 0.5 * vdd)
    print(f"speed_change_post: {len(edges)} clock edges, SPEED falls at {falls[0] * 1e9:.1f} ns"
          f" and rises at {rises[0] * 1e9:.1f} ns")

    before = read_samples(time, signals, edges, time[0], falls[0], vdd)
    print("speed_change_post: codes before the first change "
          + " ".join(str(code) for _, code in before))

    # Settle after each change
    segments = [("to_slow", falls[0], rises[0]), ("to_fast", rises[0], time[-1])]
    figures = []
    for name, change, end in segments:
        inside = [edge for edge in edges if change < edge <= end]
        if len(inside) < 8:
            raise BenchDataError(f"only {len(inside)} clock edges after the change {name}")
        cycles = [(start, stop, mean_between(time, signals["supply"], start, stop))
                  for start, stop in zip(inside, inside[1:])]
        settled, final = current_settling(cycles, final_window, tolerance)

        samples = read_samples(time, signals, edges, change, end, vdd)
        if not samples:
            raise BenchDataError(f"no sample read after the change {name}")
        code_edge, wrong = code_settling(samples, expected, code_tolerance)
        print(f"speed_change_post: {name} codes " + " ".join(str(code) for _, code in samples))
        print(f"speed_change_post: {name} cycle averages, mA, first ten "
              + " ".join(f"{average * 1e3:.3f}" for _, _, average in cycles[:10]))

        figures += [(f"{name}_current_ma", f"{final * 1e3:.4f}"),
                    (f"{name}_current_us", f"{(settled - change) * 1e6:.4f}"),
                    (f"{name}_codes_us", f"{(code_edge - change) * 1e6:.4f}"),
                    (f"{name}_wrong_codes", f"{wrong}")]

    # Print only once both changes are measured
    for name, value in figures:
        print(f"{name} = {value}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        run(folder)
    except BenchDataError as error:
        print(f"speed_change_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
