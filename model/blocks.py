#!/usr/bin/env python3
# Block runs that give the model its parameters

import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import th_settle_post  # noqa: E402

LSB = 0.5 / 64
T0 = 0.8
PERIOD = 10e-9
OPTIONS = ".option method=gear klu xtrtol=7"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]

# Comparator staircases (uA): a coarse pass over the whole range, then a fine pass about each
# comparator's coarse offset. A comparator that does not flip within the coarse pass sends every
# comparator through a wide pass first, about whose offsets the coarse pass is run again.
WIDE_STAIR = {"settle": 3, "cycles": 13, "stair_low": -9.0, "stair_step": 1.5}
COARSE_STAIR = {"settle": 3, "cycles": 13, "stair_low": -3.0, "stair_step": 0.5}
FINE_STAIR = {"settle": 3, "cycles": 21, "stair_low": -0.45, "stair_step": 0.045}

# crossings closer than this to a sweep end are not trusted
SWEEP_MARGIN = 0.005
HYSTERESIS_LSB = 0.1


class BlockRunError(Exception):
    pass


class NoFlipError(BlockRunError):
    pass


def log(text):
    print(f"model blocks: {text}", file=sys.stderr, flush=True)


def deck_text(template, header, netlist, parameters, includes=()):
    """A run deck: the template's title, the corner header and netlist, the deck's parameters, and
    the template's body."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BlockRunError(f"{template} is empty")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".include {path}" for path in includes]
    head.append(OPTIONS)
    for name, value in parameters.items():
        head.append(f".param {name}={value}")
        head.append(f".csparam {name}={value}")
    return "\n".join(head + lines[1:]) + "\n"


def start_deck(folder, name, text):
    """Starts one ngspice deck in its own folder and returns the running process."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log(f"running {name}")
    environment = dict(os.environ, ROOT=ROOT)
    with open(os.path.join(folder, f"{name}.log"), "w") as output:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)


def finish_deck(folder, name, process):
    """Waits for a deck; a non-zero exit or an error line fails."""
    code = process.wait()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if code != 0:
        raise BlockRunError(f"ngspice failed on {name} (exit {code}), see {name}.log")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise BlockRunError(f"{name}: {line.strip()}")


def run_deck(folder, name, text):
    """Runs one ngspice deck in its own folder."""
    finish_deck(folder, name, start_deck(folder, name, text))


def read_table(path, wanted):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    if not os.path.isfile(path):
        raise BlockRunError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BlockRunError(f"{path}: too short")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BlockRunError(f"{path}: not a number ({error})")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BlockRunError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path}: value not finite")
    columns = {}
    for name in wanted:
        if name not in header:
            raise BlockRunError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def zero_crossings(volts, signal):
    """Places (V) and slopes (A/V) where a signal crosses zero, in rising order of input."""
    found = []
    for index in np.nonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)[0]:
        low, high = signal[index], signal[index + 1]
        place = volts[index] + low / (low - high) * (volts[index + 1] - volts[index])
        near = (volts >= place - 2 * LSB) & (volts <= place + 2 * LSB)
        if np.count_nonzero(near) < 3:
            raise BlockRunError(f"too few sweep points about the crossing at {place:.4f} V")
        slope = np.polyfit(volts[near], signal[near], 1)[0]
        found.append((place, slope))
    return found


def sweep_halves(columns, names):
    """Rising and falling halves of a sweep, each in rising input order."""
    volts = columns["v(vins)"]
    top = int(np.argmax(volts))
    halves = []
    for picked in (slice(0, top + 1), slice(len(volts) - 1, top - 1, -1)):
        half = volts[picked]
        if half.size < 50 or not np.all(np.diff(half) > 0):
            raise BlockRunError("a half of the core sweep is short or not monotonic")
        halves.append((half, {name: columns[name][picked] for name in names}))
    return halves


def paired_crossings(halves, plus, minus, what):
    """Crossings of plus - minus found in both halves, averaged. A crossing seen in one half only
    is dropped when it lies within 2 LSB of a sweep end, and fails anywhere else."""
    rising, falling = ([(place, slope) for place, slope in zero_crossings(volts, values[plus] - values[minus])
                        if volts[0] + SWEEP_MARGIN < place < volts[-1] - SWEEP_MARGIN]
                       for volts, values in halves)
    low, high = halves[0][0][0], halves[0][0][-1]
    paired, used = [], set()
    for place_up, slope_up in rising:
        match = [index for index, (place, slope) in enumerate(falling)
                 if abs(place - place_up) <= HYSTERESIS_LSB * LSB and np.sign(slope) == np.sign(slope_up)]
        if match:
            place_down, slope_down = falling[match[0]]
            used.add(match[0])
            paired.append((0.5 * (place_up + place_down), 0.5 * (slope_up + slope_down)))
        elif min(place_up - low, high - place_up) > 2 * LSB:
            raise BlockRunError(f"{what}: the crossing at {place_up:.4f} V is not found on the way down")
    for index, (place, _) in enumerate(falling):
        if index not in used and min(place - low, high - place) > 2 * LSB:
            raise BlockRunError(f"{what}: the crossing at {place:.4f} V is not found on the way up")
    return paired


def core_figures(path):
    """Crossings of the sixteen fine and three coarse outputs, their common-mode currents and the
    comparators' equalized input level."""
    fine = [(f"i(vo{n}p)", f"i(vo{n}n)") for n in range(16)]
    coarse = [(f"i(vq{c}p)", f"i(vq{c}n)") for c in range(3)]
    names = [name for pair in fine + coarse for name in pair]
    columns = read_table(path, ["v(vins)", "v(c0p)", "v(d0p)"] + names)
    halves = sweep_halves(columns, names)
    crossings = []
    for n, (plus, minus) in enumerate(fine):
        crossings += [(n, place, slope) for place, slope in paired_crossings(halves, plus, minus, f"S{n}")]
    coarse_crossings = []
    for c, (plus, minus) in enumerate(coarse):
        found = paired_crossings(halves, plus, minus, f"coarse {c}")
        if len(found) != 1:
            raise BlockRunError(f"coarse pair {c} crosses {len(found)} times, expected once")
        coarse_crossings.append(found[0])
    # Every transition k must have exactly one crossing of S(k mod 16) with the slope of its edge
    for k in range(64):
        n, rising = k % 16, (k // 16) % 2 == 0
        near = [place for output, place, slope in crossings
                if output == n and (slope > 0) == rising and abs(place - (T0 + k * LSB)) <= 8 * LSB]
        if len(near) != 1:
            raise BlockRunError(f"transition {k} has {len(near)} crossings of S{n} within 8 LSB")
    common_fine = float(np.mean([0.5 * (columns[p] + columns[m]).mean() for p, m in fine]))
    common_coarse = float(np.mean([0.5 * (columns[p] + columns[m]).mean() for p, m in coarse]))
    rising_volts, rising = halves[0]
    signals = {n: (rising_volts, rising[plus] - rising[minus]) for n, (plus, minus) in enumerate(fine)}
    return {"crossings": crossings, "coarse": coarse_crossings, "icm_fine": common_fine,
            "icm_coarse": common_coarse, "vcmp": float(np.mean(columns["v(c0p)"])), "signals": signals}


def output_wiring(netlist):
    """Capacitance (F) that the netlist's core puts on each of its outputs O0P to O15N, from its
    capacitors; a schematic core has none and reads zero."""
    if not os.path.isfile(netlist):
        raise BlockRunError(f"missing {netlist}")
    names = [f"o{n}{side}" for n in range(16) for side in "pn"]
    wiring = {name: 0.0 for name in names}
    inside = found = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == "core"
                found = found or inside
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0][0] in "cC" and len(words) >= 4:
                try:
                    value = float(words[3])
                except ValueError:
                    raise BlockRunError(f"{netlist}: unparsed capacitor '{line.strip()}'")
                for node in (words[1].lower(), words[2].lower()):
                    if node in wiring:
                        wiring[node] += value
    if not found:
        raise BlockRunError(f"{netlist} holds no core subcircuit")
    return wiring


def edge_times(time, values, level, rising=True):
    if rising:
        indices = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        indices = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    return [time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])
            for i in indices]


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise BlockRunError(f"read time {instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, values))


def comparator_figures(path, vdd, settle, cycles, stair_low, stair_step, centres=None):
    """Offset (A), polarity and delay points of each of the 19 comparators from a staircase run,
    whose differential input is the staircase plus the comparator's centre (uA)."""
    centres = centres if centres is not None else [0.0] * 19
    cells = [f"xf{k}" for k in range(16)] + [f"xg{c}" for c in range(3)]
    names = ["time", "v(clk)", "v(stair)"] + [f"v(out{k})" for k in range(19)]
    names += [f"v({cell}.{node})" for cell in cells for node in ("set", "reset")]
    columns = read_table(path, names)
    time = columns["time"]
    strobes = edge_times(time, columns["v(clk)"], 0.5 * vdd, rising=False)
    if len(strobes) < settle + cycles:
        raise BlockRunError(f"{len(strobes)} strobes in the comparator record, expected {settle + cycles}")
    strobes = strobes[settle:settle + cycles]
    period = strobes[1] - strobes[0]
    stair = np.array([value_at(time, columns["v(stair)"], instant) for instant in strobes])
    expected = stair_low + stair_step * np.arange(cycles)
    if np.max(np.abs(stair - expected)) > 0.01 * abs(stair_step):
        raise BlockRunError("the staircase does not hold its planned values at the strobes")
    offsets, points, polarities = [], [], []
    for k, cell in enumerate(cells):
        inputs = (stair + centres[k]) * 1e-6
        decisions = np.array([value_at(time, columns[f"v(out{k})"], instant + 0.45 * period) > 0.5 * vdd
                              for instant in strobes])
        # Take the polarity from the outer thirds of the staircase, which lie well clear of the offset
        third = max(1, cycles // 3)
        low_share = float(np.mean(decisions[np.argsort(inputs)][:third]))
        high_share = float(np.mean(decisions[np.argsort(inputs)][-third:]))
        if abs(high_share - low_share) < 0.5:
            raise NoFlipError(f"comparator {k} does not flip within the staircase")
        polarities.append(1.0 if high_share > low_share else -1.0)

        # Place the offset at the split of the staircase that the fewest decisions contradict, because
        # near its offset a comparator can decide against the sign of its input now and then
        order = np.argsort(inputs)
        ordered = decisions[order] if polarities[-1] > 0 else ~decisions[order]
        wrong = [int(np.sum(ordered[:split])) + int(np.sum(~ordered[split:])) for split in range(1, cycles)]
        fewest = min(wrong)
        if fewest > 2:
            raise BlockRunError(f"comparator {k}: {fewest} decisions contradict every split of the staircase")
        splits = [split for split in range(1, cycles) if wrong[split - 1] == fewest]
        offset = float(np.mean([0.5 * (inputs[order][split - 1] + inputs[order][split]) for split in splits]))
        if fewest:
            log(f"comparator {k}: {fewest} decisions against the sign of the input about its offset")

        # Keep the decision delay against the input beyond the offset
        found = []
        for instant, current in zip(strobes, inputs):
            margin = abs(current - offset)
            if margin < 0.25 * abs(stair_step) * 1e-6:
                continue
            fired = [edge for node in ("set", "reset")
                     for edge in edge_times(time, columns[f"v({cell}.{node})"], 0.5 * vdd)
                     if instant < edge < instant + 0.5 * period]
            if not fired:
                raise BlockRunError(f"comparator {k} does not decide within half a period of {instant:.4g} s")
            found.append((margin, 1e9 * (min(fired) - instant)))
        offsets.append(float(offset))
        points.append(found)
    if len(set(polarities)) != 1:
        raise BlockRunError("the comparators do not share one output polarity")
    return {"offsets": offsets, "points": points, "polarity": polarities[0]}


def delay_fit(points):
    """Delay at 1 uA beyond the offset (ns) and regeneration time constant (ns) from
    (margin A, delay ns) points: delay = d + tau ln(1 uA / margin)."""
    if len(points) < 3:
        raise BlockRunError("too few decisions to fit the comparator delay")
    logs = np.array([math.log(1e-6 / margin) for margin, _ in points])
    times = np.array([delay for _, delay in points])
    regeneration, delay = np.polyfit(logs, times, 1)
    return float(delay), float(max(regeneration, 0.0)), 1e-6


def nearest_crossing(crossings, volts):
    return min(crossings, key=lambda item: abs(item[1] - volts))


def read_schedule(path):
    """Levels of a clocked run: (first edge, edges, level in LSB) a line."""
    if not os.path.isfile(path):
        raise BlockRunError(f"missing {path}")
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or (fields[0] == "period" and len(fields) == 2):
                continue
            try:
                if fields[0] != "level" or len(fields) != 4:
                    raise ValueError
                levels.append((int(fields[1]), int(fields[2]), float(fields[3])))
            except ValueError:
                raise BlockRunError(f"{path}:{number}: unparsed line")
    if len(levels) < 3:
        raise BlockRunError(f"{path}: fewer than three levels")
    return levels


def strobe_crossings(points, what):
    """Zero crossings of a differential current sampled at the strobes of a rising sweep, from
    (held V, current A) points: places (V) and slopes (A/V) by linear interpolation."""
    found = []
    for (held_a, current_a), (held_b, current_b) in zip(points, points[1:]):
        if held_b <= held_a:
            raise BlockRunError(f"{what}: the held voltage does not rise along the sweep")
        if current_a == 0.0 or current_a * current_b < 0:
            place = held_a + current_a / (current_a - current_b) * (held_b - held_a)
            found.append((place, (current_b - current_a) / (held_b - held_a)))
    return found


def integration_window(releases, boosts, sampling_edge, strobe, next_edge):
    """The comparators' integration window of one sample: from the first release of their
    equalizer after the sampling edge, up to the strobe, to the first boost after the strobe and
    before the next sampling edge."""
    start = [t for t in releases if sampling_edge < t <= strobe]
    stop = [t for t in boosts if strobe < t < next_edge]
    if not start or not stop:
        raise BlockRunError(f"the sample at {sampling_edge:.4g} s has no comparator integration window")
    return start[0], stop[0]


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear record between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise BlockRunError(f"the window {start:.4g} s to {stop:.4g} s does not lie inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def sweep_figures(path, setup_path, vdd, core):
    """Crossings and slopes of every output as the comparators integrate them, the held voltage and
    hold step at the strobe, the memory of the previous sample, the share of the DC slope that the
    comparators see, and the track-and-hold switching instants, from the clocked sweep and its
    steps."""
    levels = read_schedule(setup_path)
    fine = [(f"i(vo{n}p)", f"i(vo{n}n)") for n in range(16)]
    coarse = [(f"i(vq{c}p)", f"i(vq{c}n)") for c in range(3)]
    names = [name for pair in fine + coarse for name in pair]
    columns = read_table(path, ["time", "v(clk)", "v(trk)", "v(cmp_eq)", "v(boost)", "v(vh)"] + names)
    time = columns["time"]
    rises = edge_times(time, columns["v(clk)"], 0.5 * vdd)
    falls = edge_times(time, columns["v(clk)"], 0.5 * vdd, rising=False)
    releases = edge_times(time, columns["v(cmp_eq)"], 0.5 * vdd, rising=False)
    boosts = edge_times(time, columns["v(boost)"], 0.5 * vdd)
    last_edge = levels[-1][0] + levels[-1][1] - 1
    if len(rises) <= last_edge:
        raise BlockRunError(f"{len(rises)} sampling edges in the sweep record, expected {last_edge + 1}")

    def strobe(edge):
        later = [instant for instant in falls if instant > rises[edge]]
        if not later:
            raise BlockRunError(f"edge {edge} has no strobe in the record")
        return later[0]

    def window(edge):
        instant = strobe(edge)
        following = [t for t in rises if t > instant]
        return integration_window(releases, boosts, rises[edge], instant,
                                  following[0] if following else time[-1])

    # The comparators decide on the current that they integrate, so read its mean over the window
    def sample(edge, common=False):
        instant = strobe(edge)
        start, stop = window(edge)
        held = value_at(time, columns["v(vh)"], instant)
        sign = 1.0 if common else -1.0
        currents = [window_mean(time, columns[plus], start, stop) + sign * window_mean(time, columns[minus], start, stop)
                    for plus, minus in fine + coarse]
        return held, currents

    # Take the switching instants from the track clock
    trk_falls = edge_times(time, columns["v(trk)"], 0.5 * vdd, rising=False)
    trk_rises = edge_times(time, columns["v(trk)"], 0.5 * vdd)
    aperture = [min(t for t in trk_falls if t > edge) - edge for edge in rises[1:last_edge]]
    restart = [min(t for t in trk_rises if t > fall) - fall for fall in falls[1:last_edge]]

    # Locate the crossings at the strobe along the sweep, one edge a level after the settling edges
    sweep = [level for level in levels if level[1] == 1]
    first_level = levels[0]
    sweep_edges = [(first_level[0] + first_level[1] - 1, first_level[2])] + [(edge, level) for edge, _, level in sweep]
    samples = [(level, *sample(edge)) for edge, level in sweep_edges]
    crossings = []
    for n in range(16):
        found = strobe_crossings([(held, currents[n]) for _, held, currents in samples], f"S{n}")
        crossings += [(n, place, slope) for place, slope in found]
    for k in range(64):
        n, rising = k % 16, (k // 16) % 2 == 0
        near = [place for output, place, slope in crossings
                if output == n and (slope > 0) == rising and abs(place - (T0 + k * LSB)) <= 8 * LSB]
        if len(near) != 1:
            raise BlockRunError(f"transition {k} has {len(near)} crossings of S{n} at the strobe within 8 LSB")
    coarse_crossings = []
    for c in range(3):
        found = strobe_crossings([(held, currents[16 + c]) for _, held, currents in samples], f"coarse {c}")
        if len(found) != 1:
            raise BlockRunError(f"coarse pair {c} crosses {len(found)} times at the strobe, expected once")
        coarse_crossings.append(found[0])
    hold_step = [(T0 + level * LSB, held - (T0 + level * LSB)) for level, held, _ in samples]

    # Take each output's common-mode current at its own crossings, for the comparator run
    sums = [sample(edge, common=True)[1] for edge, _ in sweep_edges]
    common = []
    for index in range(19):
        values = [0.5 * (sums[j][index] + (sums[j + 1][index] - sums[j][index])
                         * samples[j][2][index] / (samples[j][2][index] - samples[j + 1][2][index]))
                  for j in range(len(samples) - 1)
                  if samples[j][2][index] * samples[j + 1][2][index] < 0]
        if not values:
            raise BlockRunError(f"output {index} has no crossing to take its common mode at")
        common.append(float(np.mean(values)))

    # Compare the slopes at the strobe with those of the DC sweep
    ratios = []
    for output, place, slope in crossings:
        _, dc_place, dc_slope = nearest_crossing([c for c in core["crossings"] if c[0] == output], place)
        if abs(dc_place - place) < LSB:
            ratios.append(slope / dc_slope)
    if len(ratios) < 32:
        raise BlockRunError(f"only {len(ratios)} crossings at the strobe lie within 1 LSB of their DC places")
    developed = float(np.median(ratios))

    # Take the memory from the first sample after each step against the sample after it
    steps = [level for level in levels if level[1] == 2]
    errors = []
    previous = sweep_edges[-1][1]
    for edge, _, level in steps:
        held_first, currents_first = sample(edge)
        held_settled, currents_settled = sample(edge + 1)
        output, _, slope = nearest_crossing(crossings, T0 + level * LSB)
        error = held_first - held_settled + (currents_first[output] - currents_settled[output]) / slope
        errors.append(((level - previous) * LSB, error))
        previous = level
    if len(errors) < 2:
        raise BlockRunError("fewer than two steps to find the memory")
    size, error = np.array(errors).T
    memory = float(np.sum(size * error) / np.sum(size * size))
    return {"crossings": crossings, "coarse": coarse_crossings, "hold_step": hold_step, "memory": memory,
            "common": common,
            "developed": developed, "aperture_ns": 1e9 * float(np.median(aperture)),
            "track_start_ns": 1e9 * float(np.median(restart)), "memory_points": errors}


def track_figures(path):
    """Tracking time constant at each end level of the settling run, both directions averaged."""
    try:
        wave = th_settle_post.read_waveform(path)
        steps = th_settle_post.find_steps(wave["time"], wave["v(src)"])
        by_level = {}
        for number, (first, before, after) in enumerate(steps, start=1):
            stop = steps[number][0] if number < len(steps) else len(wave["time"])
            tau, _ = th_settle_post.settle(wave, first, stop, before, after, number)
            by_level.setdefault(round(after, 3), []).append(tau)
    except th_settle_post.BadInput as error:
        raise BlockRunError(f"track-and-hold run: {error}")
    if len(by_level) < 2:
        raise BlockRunError("the track-and-hold run settles at fewer than two levels")
    return [(volts, 1e9 * float(np.mean(taus))) for volts, taus in sorted(by_level.items())]


def block_runs(folder, header, netlist, vdd):
    """Runs the block decks in folder and returns the model's parameters."""
    benches = os.path.join(ROOT, "benches")
    run_deck(folder, "core_sweep", deck_text(os.path.join(benches, "model", "core_sweep.sp"), header, netlist, {}))
    core = core_figures(os.path.join(folder, "core_sweep.txt"))
    log(f"core: {len(core['crossings'])} crossings, common mode {core['icm_fine'] * 1e6:.2f} uA fine and"
        f" {core['icm_coarse'] * 1e6:.2f} uA coarse, comparator inputs at {core['vcmp']:.3f} V")

    run_deck(folder, "sweep", deck_text(os.path.join(benches, "model", "sweep.sp"), header, netlist,
                                        {"period": PERIOD, "vcmp": f"{core['vcmp']:.4f}"}))
    sweep = sweep_figures(os.path.join(folder, "sweep.txt"), os.path.join(folder, "sweep_setup.txt"), vdd, core)
    log("common mode at the crossings (uA): " + " ".join(f"{value * 1e6:.2f}" for value in sweep["common"]))
    log(f"sweep: developed {sweep['developed']:.3f}, memory {sweep['memory']:+.5f},"
        f" aperture {sweep['aperture_ns']:.3f} ns, hold step {min(s for _, s in sweep['hold_step']) * 1e3:+.2f}"
        f" to {max(s for _, s in sweep['hold_step']) * 1e3:+.2f} mV")

    # Find each comparator's offset coarsely, then finely about it, with the core's output wiring
    wiring = output_wiring(netlist)
    log("core output wiring (fF): " + " ".join(f"{value * 1e15:.0f}" for value in wiring.values()))
    def staircase(name, stair, centres):
        settings = dict(stair, period=PERIOD)
        settings.update({f"icm{k}": f"{sweep['common'][k]:.6e}" for k in range(19)})
        settings.update({f"centre{k}": f"{centres[k]:.4f}" for k in range(19)})
        settings.update({f"cwire{net[1:]}": f"{value:.4e}" for net, value in wiring.items()})
        run_deck(folder, name, deck_text(os.path.join(benches, "model", "comparators.sp"), header, netlist, settings))
        os.replace(os.path.join(folder, "comparators.txt"), os.path.join(folder, f"{name}.txt"))
        return comparator_figures(os.path.join(folder, f"{name}.txt"), vdd, stair["settle"], stair["cycles"],
                                  stair["stair_low"], stair["stair_step"], centres)

    centres = [0.0] * 19
    try:
        comparators = staircase("comparators_coarse", COARSE_STAIR, centres)
    except NoFlipError as error:
        log(f"{error}; widening the staircase")
        comparators = staircase("comparators_wide", WIDE_STAIR, centres)
        centres = [offset * 1e6 for offset in comparators["offsets"]]
        comparators = staircase("comparators_coarse", COARSE_STAIR, centres)
    points = comparators["points"]
    centres = [offset * 1e6 for offset in comparators["offsets"]]
    comparators = staircase("comparators_fine", FINE_STAIR, centres)
    points = [old + new for old, new in zip(points, comparators["points"])]
    comparators["delays"] = [delay_fit(found) for found in points]
    log("comparator offsets (uA): " + " ".join(f"{value * 1e6:+.3f}" for value in comparators["offsets"]))

    run_deck(folder, "th_settle", deck_text(os.path.join(benches, "th_settle.sp"), header, netlist, {}))
    track = track_figures(os.path.join(folder, "th_settle.txt"))
    log("tracking: " + " ".join(f"{volts:.2f} V {tau:.3f} ns" for volts, tau in track))

    return {"crossings": sweep["crossings"], "coarse": sweep["coarse"], "offsets": comparators["offsets"],
            "delays": comparators["delays"], "polarity": comparators["polarity"],
            "developed": sweep["developed"], "track": track, "hold_step": sweep["hold_step"],
            "memory": sweep["memory"], "aperture_ns": sweep["aperture_ns"],
            "track_start_ns": sweep["track_start_ns"]}
