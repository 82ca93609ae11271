#!/usr/bin/env python3
# Core crossing figures
import math
import os
import sys

import numpy as np

LSB = 1.0 / 128
T0 = 0.8
CROSSINGS = 64
SIGNALS = 16
WINDOW_LSB = 8.0
MIN_ROWS = 50
FILES = {"on": "core_dc_avg_on.txt", "off": "core_dc_avg_off.txt"}


class BadInput(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_sweep(path):
    """Sweep voltage and the sunk currents OnP and OnN (A) from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BadInput(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    wanted = [f"i(vo{n}{side})" for n in range(SIGNALS) for side in "pn"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise BadInput(f"{path}: no column {missing[0]}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: not a number ({error})")
    if rows.ndim != 2 or rows.shape[0] < MIN_ROWS or rows.shape[1] != len(header):
        raise BadInput(f"{path}: {len(lines) - 1} rows of {len(header)} columns, short or ragged")
    if not np.all(np.isfinite(rows)):
        raise BadInput(f"{path}: non-finite value")
    vin = rows[:, 0]
    if not np.all(np.diff(vin) > 0):
        raise BadInput(f"{path}: sweep is not rising")
    if vin[0] > T0 - LSB or vin[-1] < T0 + (CROSSINGS + 1) * LSB:
        raise BadInput(f"{path}: sweep {vin[0]:.4f} V to {vin[-1]:.4f} V does not cover the span")
    columns = {name: rows[:, header.index(name)] for name in wanted}
    plus = np.array([columns[f"i(vo{n}p)"] for n in range(SIGNALS)])
    minus = np.array([columns[f"i(vo{n}n)"] for n in range(SIGNALS)])
    return vin, plus, minus


def crossings(vin, plus, minus):
    """Place of crossing k (V) and the slope of its signal there (A/V), for k = 0 .. 63."""
    places, slopes = np.zeros(CROSSINGS), np.zeros(CROSSINGS)
    for k in range(CROSSINGS):
        n = k % SIGNALS
        rising = (k // SIGNALS) % 2 == 0
        signal = plus[n] - minus[n]
        ideal = T0 + k * LSB
        found = []
        if rising:
            indices = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
        else:
            indices = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
        for index in indices:
            low, high = signal[index], signal[index + 1]
            fraction = low / (low - high)
            place = vin[index] + fraction * (vin[index + 1] - vin[index])
            if abs(place - ideal) <= WINDOW_LSB * LSB:
                found.append((place, (high - low) / (vin[index + 1] - vin[index])))
        if not found:
            raise BadInput(f"crossing {k} ({'rising' if rising else 'falling'} S{n} near {ideal:.4f} V) is missing")
        if len(found) > 1:
            raise BadInput(f"crossing {k} (S{n}) is crossed {len(found)} times within {WINDOW_LSB:g} LSB")
        places[k], slopes[k] = found[0]
    return places, slopes


def measure(folder):
    sweeps = {mode: read_sweep(os.path.join(folder, name)) for mode, name in FILES.items()}
    figures, errors = {}, {}
    for mode, (vin, plus, minus) in sweeps.items():
        log(f"locating 64 crossings with AVG_EN {'high' if mode == 'on' else 'low'}")
        places, slopes = crossings(vin, plus, minus)
        errors[mode] = (places - (T0 + np.arange(CROSSINGS) * LSB)) / LSB
        figures[f"output_cm_{mode}_ua"] = 0.5e6 * float(np.mean(plus + minus))
        if mode == "on":
            figures["slope_min_ua_per_lsb"] = 1e6 * LSB * float(np.min(np.abs(slopes)))
    on, off = errors["on"], errors["off"]
    rms_on = math.sqrt(float(np.mean(on ** 2)))
    rms_off = math.sqrt(float(np.mean(off ** 2)))
    if rms_on < 1e-9:
        raise BadInput("crossing error is zero with AVG_EN high, so the correction factor is undefined")

    # Average the errors of crossings that share interpolation phase and edge, so that random offsets
    # shrink and the pattern the circuit repeats on every fold remains.
    groups = [on[[k for k in range(CROSSINGS) if k % 4 == phase and (k // SIGNALS) % 2 == edge]]
              for phase in range(4) for edge in range(2)]
    worst = max(range(CROSSINGS), key=lambda k: abs(on[k]))
    log(f"worst crossing {worst} at {on[worst]:+.3f} LSB, rms {rms_on:.3f} LSB high and {rms_off:.3f} LSB low")
    result = {"crossing_error_max_lsb": float(np.max(np.abs(on))),
              "correction_factor": rms_off / rms_on,
              "crossing_error_rms_lsb": rms_on,
              "systematic_error_max_lsb": max(abs(float(np.mean(group))) for group in groups)}
    result.update(figures)
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(folder)
    except BadInput as error:
        log(f"core_dc_post: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
