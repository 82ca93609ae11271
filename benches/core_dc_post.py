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
HYSTERESIS_LSB = 0.1
SWEEP = "v(vins)"
FILES = {"on": "core_dc_avg_on.txt", "off": "core_dc_avg_off.txt"}


class BadInput(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_sweep(path):
    """Rising and falling halves of a transient sweep from an ngspice wrdata file, each as the input
    voltage in rising order and the sunk currents OnP and OnN (A)."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BadInput(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    wanted = [SWEEP] + [f"i(vo{n}{side})" for n in range(SIGNALS) for side in "pn"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise BadInput(f"{path}: no column {missing[0]}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: not a number ({error})")
    if rows.ndim != 2 or rows.shape[0] < 2 * MIN_ROWS or rows.shape[1] != len(header):
        raise BadInput(f"{path}: {len(lines) - 1} rows of {len(header)} columns, short or ragged")
    if not np.all(np.isfinite(rows)):
        raise BadInput(f"{path}: non-finite value")
    vin = rows[:, header.index(SWEEP)]
    plus = np.array([rows[:, header.index(f"i(vo{n}p)")] for n in range(SIGNALS)])
    minus = np.array([rows[:, header.index(f"i(vo{n}n)")] for n in range(SIGNALS)])

    # Split at the top of the input, and turn the falling half round
    top = int(np.argmax(vin))
    halves = []
    for name, picked in (("rising", slice(0, top + 1)), ("falling", slice(len(vin) - 1, top - 1, -1))):
        half = vin[picked]
        if half.size < MIN_ROWS:
            raise BadInput(f"{path}: the {name} half has only {half.size} rows")
        if not np.all(np.diff(half) > 0):
            raise BadInput(f"{path}: the {name} half of the sweep is not monotonic")
        if half[0] > T0 - LSB or half[-1] < T0 + (CROSSINGS + 1) * LSB:
            raise BadInput(f"{path}: the {name} half runs {half[0]:.4f} V to {half[-1]:.4f} V"
                           " and does not cover the span")
        halves.append((half, plus[:, picked], minus[:, picked]))
    return halves


def span_mean(vin, values):
    """Mean over the input voltage of each row of values, for unevenly spaced points."""
    widths = np.diff(vin)
    return np.sum(0.5 * (values[..., 1:] + values[..., :-1]) * widths, axis=-1) / (vin[-1] - vin[0])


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


def crossing_errors(folder):
    """Errors of the 64 crossings in LSB with AVG_EN high ("on") and low ("off"), and the figures
    read on the way."""
    sweeps = {mode: read_sweep(os.path.join(folder, name)) for mode, name in FILES.items()}
    figures, errors = {}, {}
    hysteresis = 0.0
    for mode, halves in sweeps.items():
        log(f"locating 64 crossings both ways with AVG_EN {'high' if mode == 'on' else 'low'}")
        (rising_places, rising_slopes), (falling_places, falling_slopes) = (
            crossings(vin, plus, minus) for vin, plus, minus in halves)

        # Average the two directions, which cancels the lag of the core behind the input
        places = 0.5 * (rising_places + falling_places)
        slopes = 0.5 * (rising_slopes + falling_slopes)
        apart = float(np.max(np.abs(rising_places - falling_places))) / LSB
        if apart > HYSTERESIS_LSB:
            raise BadInput(f"crossings differ by {apart:.3f} LSB between the two directions with AVG_EN"
                           f" {'high' if mode == 'on' else 'low'}, over {HYSTERESIS_LSB} LSB: the sweep is too fast")
        hysteresis = max(hysteresis, apart)
        errors[mode] = (places - (T0 + np.arange(CROSSINGS) * LSB)) / LSB
        common = [float(np.mean(span_mean(vin, plus + minus))) for vin, plus, minus in halves]
        figures[f"output_cm_{mode}_ua"] = 0.5e6 * float(np.mean(common))
        if mode == "on":
            figures["slope_min_ua_per_lsb"] = 1e6 * LSB * float(np.min(np.abs(slopes)))
    figures["sweep_hysteresis_max_lsb"] = hysteresis
    return errors, figures


def measure(folder):
    errors, figures = crossing_errors(folder)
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
