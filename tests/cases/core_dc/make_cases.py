#!/usr/bin/env python3
# Synthetic core_dc sweeps
import os
import shutil

import numpy as np

LSB = 1.0 / 128
STEP = 0.006
VIN = np.round(np.arange(0.78, 1.32 + STEP / 2, STEP), 6)
HERE = os.path.dirname(os.path.abspath(__file__))


def signals(errors, slopes, peak=4e-6):
    """Clipped ramps through crossing k at T(k) + errors[k] LSB with slopes[k] A/LSB."""
    out = np.zeros((16, VIN.size))
    for n in range(16):
        for index, v in enumerate(VIN):
            position = (v - 0.8) / LSB
            k = n + 16 * int(np.clip(np.floor((position - n + 8) / 16), 0, 3))
            sign = 1 if (k // 16) % 2 == 0 else -1
            ramp = slopes[k] * (position - k - errors[k])
            out[n, index] = sign * np.clip(ramp, -peak, peak)
    return out


def write(path, signal, common, swap=False):
    plus, minus = common + signal / 2, common - signal / 2
    if swap:
        plus, minus = minus, plus
    names = ["v-sweep"] + [f"i(vo{n}{side})" for n in range(16) for side in "pn"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, v in enumerate(VIN):
            values = [v] + [x for n in range(16) for x in (plus[n, index], minus[n, index])]
            handle.write(" ".join(f"{x:.9e}" for x in values) + "\n")


def case(name, on, off, slopes, common=(15e-6, 14e-6), swap=False, flat=None):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    high = signals(on, slopes)
    if flat is not None:
        high[flat] = 2e-6
    write(os.path.join(folder, "core_dc_avg_on.txt"), high, common[0], swap)
    write(os.path.join(folder, "core_dc_avg_off.txt"), signals(off, slopes), common[1], swap)
    return folder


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
case("perfect", np.zeros(64), 2 * worst_late, slopes)
case("missing_crossing", worst_late, 2 * worst_late, slopes, flat=4)

folder = case("garbled", worst_late, 2 * worst_late, slopes)
with open(os.path.join(folder, "core_dc_avg_off.txt")) as handle:
    lines = handle.readlines()
lines[40] = lines[40].replace("e-05", "e-O5", 1)
with open(os.path.join(folder, "core_dc_avg_off.txt"), "w") as handle:
    handle.writelines(lines)

folder = case("short", worst_late, 2 * worst_late, slopes)
with open(os.path.join(folder, "core_dc_avg_on.txt")) as handle:
    lines = handle.readlines()
with open(os.path.join(folder, "core_dc_avg_on.txt"), "w") as handle:
    handle.writelines(lines[:12])

folder = case("no_off_sweep", worst_late, 2 * worst_late, slopes)
os.remove(os.path.join(folder, "core_dc_avg_off.txt"))
