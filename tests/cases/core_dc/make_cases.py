#!/usr/bin/env python3
# Synthetic core_dc sweeps
import os
import shutil

import numpy as np

LSB = 1.0 / 128
HERE = os.path.dirname(os.path.abspath(__file__))

# Points are 3 mV apart below 1.05 V and 6 mV above, so that a plain mean over the points would
# weigh the lower half twice.
RISING = np.round(np.concatenate([np.arange(0.78, 1.05, 0.003), np.arange(1.05, 1.32 + 0.003, 0.006)]), 6)
VIN = np.concatenate([RISING, RISING[-2::-1]])
RISES = np.arange(VIN.size) < RISING.size
TIME = 1e-8 * np.arange(VIN.size)
LAG = 0.03


def signals(errors, slopes, lag, peak=4e-6):
    """Clipped ramps through crossing k at T(k) + errors[k] LSB with slopes[k] A/LSB, each crossed
    'lag' LSB late in both directions, and 1.2 times as steep on the way down."""
    out = np.zeros((16, VIN.size))
    for n in range(16):
        for index, v in enumerate(VIN):
            position = (v - 0.8) / LSB
            k = n + 16 * int(np.clip(np.floor((position - n + 8) / 16), 0, 3))
            sign = 1 if (k // 16) % 2 == 0 else -1
            late, gain = (lag, 1.0) if RISES[index] else (-lag, 1.2)
            ramp = gain * slopes[k] * (position - k - errors[k] - late)
            out[n, index] = sign * np.clip(ramp, -peak, peak)
    return out


def write(path, signal, common, swap=False):
    # The common mode rises 20 uA/V about its value at the middle of the span
    level = common + 2e-5 * (VIN - 1.05)
    plus, minus = level + signal / 2, level - signal / 2
    if swap:
        plus, minus = minus, plus
    names = ["time", "v(vins)"] + [f"i(vo{n}{side})" for n in range(16) for side in "pn"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, v in enumerate(VIN):
            values = [TIME[index], v] + [x for n in range(16) for x in (plus[n, index], minus[n, index])]
            handle.write(" ".join(f"{x:.9e}" for x in values) + "\n")


def case(name, on, off, slopes, common=(15e-6, 14e-6), swap=False, flat=None, lag=LAG):
    folder = os.path.join(HERE, name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    high = signals(on, slopes, lag)
    if flat is not None:
        high[flat] = 2e-6
    write(os.path.join(folder, "core_dc_avg_on.txt"), high, common[0], swap)
    write(os.path.join(folder, "core_dc_avg_off.txt"), signals(off, slopes, lag), common[1], swap)
    return folder


def edit(folder, name, change):
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(change(lines))


# make the known sweeps
pattern = 0.1 * (np.arange(64) * 7 % 5 - 2)
slopes = np.full(64, 1e-6)
worst_late = pattern.copy()
worst_late[5], worst_late[50] = 0.3, -0.4
slopes_late = slopes.copy()
slopes_late[9], slopes_late[58] = 0.8e-6, 0.5e-6
case("worst_late", worst_late, 2 * worst_late, slopes_late)

worst_early = pattern.copy()
worst_early[5], worst_early[50] = 0.4, -0.3
slopes_early = slopes.copy()
slopes_early[9], slopes_early[58] = 0.5e-6, 0.8e-6
case("worst_early", worst_early, 1.5 * worst_early, slopes_early)

# make the sweeps that must fail
case("swapped", worst_late, 2 * worst_late, slopes, swap=True)
case("perfect", np.zeros(64), 2 * worst_late, slopes, lag=0.0)
case("missing_crossing", worst_late, 2 * worst_late, slopes, flat=4)
case("too_fast", worst_late, 2 * worst_late, slopes, lag=0.08)

folder = case("garbled", worst_late, 2 * worst_late, slopes)
edit(folder, "core_dc_avg_off.txt", lambda lines: lines[:40] + [lines[40].replace("e-05", "e-O5", 1)] + lines[41:])

folder = case("short", worst_late, 2 * worst_late, slopes)
edit(folder, "core_dc_avg_on.txt", lambda lines: lines[:12])

folder = case("one_way", worst_late, 2 * worst_late, slopes)
edit(folder, "core_dc_avg_on.txt", lambda lines: lines[:RISING.size + 1])

folder = case("no_off_sweep", worst_late, 2 * worst_late, slopes)
os.remove(os.path.join(folder, "core_dc_avg_off.txt"))
