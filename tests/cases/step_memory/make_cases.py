#!/usr/bin/env python3
# Synthetic step_memory records
import os
import shutil

PERIOD = 10e-9
LSB = 0.0078125
ZERO = 0.8
VDD = 1.62
EDGE = 50e-12
KICK = 0.010
BOTTOM, TOP = 0.5, 63.5
FOLDER = os.path.dirname(os.path.abspath(__file__))


def schedule(targets):
    """Levels and setup records for two lead edges and, for each target, the bench's group
    of eleven edges: bottom twice, target, top twice, target four times, slope level twice."""
    levels = [BOTTOM, BOTTOM]
    records = []
    for target, partner, _ in targets:
        base = len(levels)
        levels += [BOTTOM, BOTTOM, target, TOP, TOP, target, target, target, target, partner, partner]
        records += [f"step {base + 2} {target} {BOTTOM}", f"step {base + 5} {target} {TOP}",
                    f"settled {base + 7} {target}", f"settled {base + 8} {target}",
                    f"slope {base + 10} {partner} {target}"]
    return levels, records


def differential(output, position, slope):
    # Fold the distance to the nearest crossing of the output, the sign alternating by fold
    fold = round((position - output) / 16)
    distance = position - (output + 16 * fold)
    distance = max(-8.0, min(8.0, distance))
    return slope * distance * (1 if fold % 2 == 0 else -1)


def record(targets, errors, outputs, polarity=1.0, stop_edge=None):
    """errors maps a step edge to (total error, held error) in LSB; targets carry their slope."""
    levels, records = schedule(targets)
    slopes = {}
    for target, _, slope in targets:
        slopes[round(target) % 16] = slope
    held = [ZERO + LSB * (level + errors.get(edge, (0.0, 0.0))[1]) for edge, level in enumerate(levels)]
    seen = [level + errors.get(edge, (0.0, 0.0))[0] for edge, level in enumerate(levels)]
    finals = [[polarity * differential(output, position, slopes.get(output, 1e-6)) for output in outputs]
              for position in seen]

    # Lay out each cycle: clock edges, hold kick, developed differential at the strobe, reset in track
    rows = [(0.0, 0.0, held[0], [0.0] * len(outputs))]
    count = len(levels) if stop_edge is None else stop_edge
    for edge in range(count):
        rise = (edge + 0.5) * PERIOD
        strobe = (edge + 1) * PERIOD
        after = held[edge + 1] if edge + 1 < len(levels) else held[edge]
        zero = [0.0] * len(outputs)
        rows += [(rise, 0.0, held[edge], zero),
                 (rise + EDGE, VDD, held[edge] + KICK, zero),
                 (rise + 10 * EDGE, VDD, held[edge], [value / 9 for value in finals[edge]]),
                 (strobe - 10 * EDGE, VDD, held[edge], finals[edge]),
                 (strobe, VDD, held[edge], finals[edge]),
                 (strobe + EDGE, 0.0, held[edge], finals[edge]),
                 (strobe + 10 * EDGE, 0.0, held[edge], finals[edge]),
                 (strobe + 20 * EDGE, 0.0, held[edge], zero),
                 (strobe + 40 * EDGE, 0.0, after, zero)]
    header = "time v(clk) v(vh) " + " ".join(f"d{output}" for output in outputs)
    lines = [header] + [" ".join(f"{value:.9e}" for value in [time, clock, voltage] + currents)
                        for time, clock, voltage, currents in rows]
    setup = [f"period {PERIOD}", f"lsb {LSB}", f"zero {ZERO}"] + records
    return lines, setup


def write(name, lines, setup):
    folder = os.path.join(FOLDER, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    if lines is not None:
        with open(os.path.join(folder, "step_memory.txt"), "w") as stream:
            stream.write("\n".join(lines) + "\n")
    if setup is not None:
        with open(os.path.join(folder, "step_memory_setup.txt"), "w") as stream:
            stream.write("\n".join(setup) + "\n")


def main():
    targets = [(9.3, 8.3, 1.0e-6), (22.6, 23.6, 2.0e-6)]
    outputs = [9, 7]
    known = {4: (-0.20, -0.05), 7: (0.35, 0.10), 15: (-0.10, 0.02), 18: (0.15, 0.30)}

    # write the cases with known answers
    write("known", *record(targets, known, outputs))
    write("swapped_polarity", *record(targets, known, outputs, polarity=-1.0))
    wide = [(9.3, 11.3, 1.0e-6), (22.6, 20.6, 2.0e-6)]
    write("wide_slope_span", *record(wide, known, outputs))
    write("worst_first", *record(targets, {4: (-0.60, -0.40), 7: (0.35, 0.10), 15: (-0.10, 0.02), 18: (0.15, 0.30)}, outputs))
    write("worst_last", *record(targets, {4: (-0.20, -0.05), 7: (0.35, 0.10), 15: (-0.10, 0.02), 18: (0.55, 0.45)}, outputs))

    lines, setup = record(targets, known, outputs)
    write("repeated_time", lines[:100] + [lines[99]] + lines[100:], setup)

    # write the cases that must fail
    write("missing_wave", None, setup)
    write("garbled_row", lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:], setup)
    write("missing_column", [line.rsplit(" ", 1)[0] for line in lines], setup)
    write("time_backwards", lines[:100] + [lines[101], lines[100]] + lines[102:], setup)
    write("schedule_shifted", lines, [line.replace("step 4 ", "step 3 ") for line in setup])
    write("short_record", *record(targets, known, outputs, stop_edge=20))
    write("flat_differential", *record([(9.3, 8.3, 1e-12), (22.6, 23.6, 2.0e-6)], known, outputs))


if __name__ == "__main__":
    main()
