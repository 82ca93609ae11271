#!/usr/bin/env python3
# Synthetic track-and-hold waveforms
import math
import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
STEP = 20e-12
EDGE = 80e-12
WINDOW = 4e-9
LEAD = 1e-9
SOURCE_OHMS = 50.0
HEADER = "time v(src) v(vin_th) v(vh) i(vsense)"


def waveform(levels, taus, resistances, inverted=False):
    rows = []
    count = int(round((LEAD + WINDOW * (len(levels) - 1)) / STEP))
    for index in range(count + 1):
        time = index * STEP
        source = levels[0]
        held = levels[0]
        resistance = resistances[0]
        for number in range(1, len(levels)):
            start = LEAD + (number - 1) * WINDOW
            if time < start:
                break
            before, after = levels[number - 1], levels[number]
            share = min((time - start) / EDGE, 1.0)
            source = before + share * (after - before)
            decay = math.exp(-(time - start) / taus[number - 1])
            held = after + (before - after) * decay
            if inverted:
                held = 2 * after - held
            resistance = resistances[number - 1]
        current = (source - held) / (SOURCE_OHMS + resistance)
        pin = source - SOURCE_OHMS * current
        rows.append(f"{time:.5e} {source:.7f} {pin:.7f} {held:.7f} {current:.6e}")
    return rows


def write(name, rows, header=HEADER):
    with open(os.path.join(FOLDER, name), "w") as stream:
        stream.write(header + "\n" + "\n".join(rows) + "\n")


def main():
    levels = [1.3, 0.8, 1.05, 1.3]

    # write the cases with known answers
    write("worst_middle.txt", waveform(levels, [0.25e-9, 0.35e-9, 0.30e-9], [60.0, 90.0, 75.0]))
    write("worst_first.txt", waveform(levels, [0.45e-9, 0.20e-9, 0.30e-9], [120.0, 40.0, 75.0]))
    write("worst_last.txt", waveform(levels, [0.20e-9, 0.30e-9, 0.45e-9], [40.0, 75.0, 120.0]))

    # write the cases that must fail
    write("never_settles.txt", waveform(levels, [0.25e-9, 2.0e-9, 0.30e-9], [60.0, 90.0, 75.0]))
    write("inverted.txt", waveform(levels, [0.25e-9, 0.35e-9, 0.30e-9], [60.0, 90.0, 75.0], inverted=True))
    write("no_step.txt", waveform([1.05, 1.05], [0.3e-9], [75.0]))
    good = waveform(levels, [0.25e-9, 0.35e-9, 0.30e-9], [60.0, 90.0, 75.0])
    write("short.txt", good[:8])
    write("wrong_header.txt", good, header="time v(src) v(vh) v(vin_th) i(vsense)")
    garbled = list(good)
    garbled[300] = garbled[300].replace("e", "x", 1)
    write("garbled.txt", garbled)
    write("empty.txt", [], header="")


if __name__ == "__main__":
    main()
