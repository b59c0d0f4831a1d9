import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILE

class Vectors(dict):
    """Vectors of one raw file, which names its file when a vector is missing."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path


def header_count(path, header, key):
    if key not in header:
        raise MeasureError(f"{path}: header has no '{key}' line")
    text = header[key]
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"{path}: garbled header line '{key}: {text}', the count is not a whole number")
    if count < 1:
        raise MeasureError(f"{path}: header line '{key}: {text}' gives no entries")
    return count


def is_variable_line(line):
    fields = line.split()
    return len(fields) >= 3 and fields[0].isdigit()


def read_variables(path, lines, first, count):
    """The names of the variable list that starts at lines[first]."""
    names = []
    for index in range(count):
        number = first + index
        if number >= len(lines):
            raise MeasureError(f"{path}: header cut short, the file ends after {index} of {count} variables")
        line = lines[number]
        if not is_variable_line(line) and ":" in line:
            raise MeasureError(f"{path}: garbled variable count, 'No. Variables: {count}' "
                               f"but the list holds {index} variables")
        if not is_variable_line(line) or line.split()[0] != str(index):
            raise MeasureError(f"{path}: bad variable line {number + 1} ('{line.strip()}'), expected variable {index}")
        names.append(line.split()[1].lower())

    following = first + count
    if following < len(lines) and is_variable_line(lines[following]):
        raise MeasureError(f"{path}: garbled variable count, 'No. Variables: {count}' "
                           f"but the list goes on at line {following + 1}")
    return names


def read_raw(path):
    """Read an ngspice ASCII raw file into a dict of lower-case vector names."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    # Decode bytes that are not ASCII as replacement characters rather than
    # failing, so that the header of a binary raw file can still be read and
    # named, and a stray byte among the values is refused as a garbled value.
    lines = content.decode("ascii", errors="replace").splitlines()

    header = {}
    names = None
    row = 0
    while True:
        if row >= len(lines):
            raise MeasureError(f"{path}: header cut short, the file ends before the Values section")
        line = lines[row]
        if line.strip() == "Values:":
            break
        if line.strip() == "Binary:":
            raise MeasureError(f"{path}: binary raw file (Binary: section), only ASCII raw files are read "
                               "(set filetype=ascii in the deck)")
        if line.startswith("Variables:"):
            count = header_count(path, header, "No. Variables")
            names = read_variables(path, lines, row + 1, count)
            row += count
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        row += 1
    if names is None:
        raise MeasureError(f"{path}: header has no Variables section before the Values section")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")

    points = header_count(path, header, "No. Points")
    tokens = " ".join(lines[row + 1:]).split()
    stride = len(names) + 1
    if points < 2 or len(tokens) != points * stride:
        raise MeasureError(f"{path}: expected {points} points of {len(names)} vectors, found {len(tokens)} values")
    try:
        table = np.array(tokens, dtype=float).reshape(points, stride)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")

    data = Vectors(path, {name: table[:, column + 1] for column, name in enumerate(names)})
    if "time" not in data or np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: no increasing time vector")
    return data


def probe(data, names):
    """The first of names that the raw file holds: an inner net is named one
    way in the extracted core and another in the schematic."""
    for name in names:
        if name.lower() in data:
            return data[name.lower()]
    return vector(data, names[0])


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        where = f"{data.path}: " if isinstance(data, Vectors) else ""
        raise MeasureError(f"{where}vector {name} is missing")


# The decks source build/array_sums.sp after the transient, which adds the
# currents of the arrays' devices into these vectors.
def channel_current(data):
    """Sum of the channel currents of the array's own devices."""
    return vector(data, "array_channel")


def tm_channel_current(data):
    """Sum of the channel currents of the TM pad's primary clamp."""
    return vector(data, "tm_channel")


def clamp_current(data):
    """Channel and impact-ionisation substrate current of the array, which BSIM4 keeps out of id."""
    return vector(data, "array_current")


# SIGNALS

def crossings(time, signal, level, direction):
    """Interpolated instants where the signal crosses level; direction is 'rise' or 'fall'."""
    above = signal > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown direction {direction}")
    left, right = signal[index], signal[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def last_above(time, signal, level, start=0.0):
    """Last instant at or after start where the signal is above level, None if never."""
    selected = time >= start
    if not np.any(signal[selected] > level):
        return None
    if signal[-1] > level:
        return time[-1]
    falls = crossings(time, signal, level, "fall")
    return max(falls[falls >= start], default=start)


def first_stretch_above(time, signal, level):
    """Length of the first stretch above level, 0 if the signal never gets there."""
    if signal[0] > level:
        begin = time[0]
    else:
        rises = crossings(time, signal, level, "rise")
        if rises.size == 0:
            return 0.0
        begin = rises[0]
    falls = crossings(time, signal, level, "fall")
    falls = falls[falls > begin]
    return (falls[0] if falls.size else time[-1]) - begin


def count_sets(difference, margin):
    """Count entries into the state difference > margin; leaving needs difference < -margin."""
    count = 0
    state = False
    for value in difference:
        if not state and value > margin:
            state = True
            count += 1
        elif state and value < -margin:
            state = False
    return count


def window_mean(time, signal, begin, end):
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the run")
    grid = np.linspace(begin, end, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def edge_delays(time, first, second, start):
    """Delay from each edge of first after start to its matching edge of second.

    Both signals are given as differences from their switching levels. The
    matching edge has the same direction and lies between the neighbouring
    edges of first, nearest to its own edge; it may come early, which gives
    a negative delay.
    """
    edges = sorted([(edge, "rise") for edge in crossings(time, first, 0.0, "rise")] +
                   [(edge, "fall") for edge in crossings(time, first, 0.0, "fall")])
    follows = {direction: crossings(time, second, 0.0, direction) for direction in ("rise", "fall")}
    delays = []
    for index, (edge, direction) in enumerate(edges):
        if edge < start:
            continue
        before = edges[index - 1][0] if index > 0 else -np.inf
        after = edges[index + 1][0] if index + 1 < len(edges) else np.inf
        candidates = follows[direction]
        candidates = candidates[(candidates > before) & (candidates < after)]
        if candidates.size == 0:
            raise MeasureError(f"{direction} edge at {edge:.4g} s has no matching edge")
        delays.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    if not delays:
        raise MeasureError("no edge after the start")
    return delays


def first_reach(time, signal, level):
    reached = np.nonzero(signal >= level)[0]
    if reached.size == 0:
        raise MeasureError(f"signal never reaches {level:g}")
    return time[reached[0]]


# BENCH FIGURES
# Node names are those of the decks: the rail pin VDD5, the IP instance xdut.

def latch_set(data):
    vdd5 = vector(data, "v(vdd5)")
    return int(vector(data, "v(xdut.xcore.set)")[-1] > vdd5[-1] / 2)


def latch_sets(data, start=0.0, end=np.inf):
    """Latch decisions between start and end: SD rising above a fifth of VDD5.

    SD enables the driver and starts the hold. A decision cut short by the
    clamp pulling the rail down can leave SD well below half the rail while
    MN2E and the timer's set already conduct, so the count takes the lower level.
    """
    time = vector(data, "time")
    window = (time >= start) & (time < end)
    difference = vector(data, "v(xdut.xcore.sd)") - vector(data, "v(vdd5)") / 5
    return count_sets(difference[window], 0.1)


def peak(data, name):
    return float(np.max(vector(data, name)))


def esd_peak(data):
    return {"vdd5_peak_v": peak(data, "v(vdd5)"), "dis_peak_v": peak(data, "v(xdut.xcore.dis)")}


def late_zap(data):
    time = vector(data, "time")
    late = time >= 200e-9
    if not np.any(late):
        raise MeasureError("the run ends before 200 ns")
    return {
        "dis_peak_v": peak(data, "v(xdut.xcore.dis)"),
        "vdd5_late_peak_v": float(np.max(vector(data, "v(vdd5)")[late])),
    }


def flat_top_current(data):
    """Current from the TLP source over the last tenth of its flat top."""
    time = vector(data, "time")
    source = vector(data, "v(tlp)")
    flat = np.nonzero(source >= 0.99 * np.max(source))[0]
    end = time[flat[-1]]
    length = end - time[flat[0]]
    current = -vector(data, "i(vtlp)")
    return window_mean(time, current, end - 0.1 * length, end)


def tlp(data):
    figures = esd_peak(data)
    figures["clamp_current_a"] = flat_top_current(data)
    return figures


def macro_tlp(data):
    """The TLP peak and the pin current at the end of the flat top, from the pins alone."""
    return {"vdd5_peak_v": peak(data, "v(vdd5)"), "pin_current_a": flat_top_current(data)}


def step(data):
    time = vector(data, "time")
    current = clamp_current(data)
    release = last_above(time, current, 1e-3)
    return {
        "on_time_ns": first_stretch_above(time, current, 0.1) * 1e9,
        "release_us": 0.0 if release is None else release * 1e6,
        "sets": latch_sets(data),
    }


def fast_ramp(data):
    time = vector(data, "time")
    return {
        "dis_peak_v": peak(data, "v(xdut.xcore.dis)"),
        "on_time_ns": first_stretch_above(time, clamp_current(data), 0.1) * 1e9,
    }


def ramp(data):
    return {
        "clamp_peak_ua": float(np.max(channel_current(data))) * 1e6,
        "latch_set": latch_set(data),
    }


def glitch(data, level=5.75):
    """Figures after the rail passes level on its way from 5.5 V to the glitch."""
    time = vector(data, "time")
    start = first_reach(time, vector(data, "v(vdd5)"), level)
    current = clamp_current(data)
    settle = last_above(time, current, 1e-3, start)
    after = time >= start
    return {
        "latch_set": latch_set(data),
        "sets": latch_sets(data, start),
        "settle_ns": 0.0 if settle is None else (settle - start) * 1e9,
        "set_peak_v": float(np.max(vector(data, "v(xdut.xcore.set)")[after])),
        "clamp_peak_ma": float(np.max(current[after])) * 1e3,
    }


def glitch_large(data):
    return glitch(data, 6.0)


def glitch_train(data):
    """A 1.5 V step on 5.5 V, then back, then a 1.5 V train of 1 us period.

    The step is the first time the rail passes 6.25 V, the train starts at
    its first pass after the rail has been back under 5.75 V for 1 us.
    """
    time = vector(data, "time")
    vdd5 = vector(data, "v(vdd5)")
    current = clamp_current(data)
    rises = crossings(time, vdd5, 6.25, "rise")
    falls = crossings(time, vdd5, 5.75, "fall")
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("expected a step and a train above 6.25 V")
    step_start = rises[0]
    later = falls[falls > step_start]
    if later.size == 0:
        raise MeasureError("the rail never comes back from the step")
    train = rises[rises > later[0] + 1e-6]
    if train.size == 0:
        raise MeasureError("no train after the step")
    train_start = train[0]
    settle = last_above(time[time < train_start], current[time < train_start], 1e-3, step_start)
    return {
        "step_sets": latch_sets(data, step_start, train_start),
        "step_settle_ns": 0.0 if settle is None else (settle - step_start) * 1e9,
        "train_sets": latch_sets(data, train_start),
        "train_mean_ma": window_mean(time, current, train_start, time[-1]) * 1e3,
    }


def test_mode(data):
    time = vector(data, "time")
    vdd5 = vector(data, "v(vdd5)")
    start = first_reach(time, vdd5, 3.0)
    detector = probe(data, ["v(xdut.xcore.xobserve_rep)", "v(xdut.xcore.xobserve.rep)"]) - vdd5 / 2
    observe = vector(data, "v(trig_obs)") - vector(data, "v(vdd18)") / 2
    return {
        "clamp_peak_ua": float(np.max(channel_current(data))) * 1e6,
        "obs_delay_ns": max(edge_delays(time, detector, observe, start)) * 1e9,
    }


def test_mode_early(data):
    return {"clamp_peak_a": float(np.max(channel_current(data)))}


# TM PAD

def tm_zap(data):
    """TM against VSS, and the largest voltage across a gate oxide on TM's side.

    The oxides are those of MS1 (gate and drain on TMI, source ts), MPAD
    (gate on VDD5, drain on TMI), the secondary and the primary units (gate
    GTM, drains on TMI and TM), each against its drain, source and body,
    which are VSS where not named.
    """
    vss = vector(data, "v(vss)")
    tm = vector(data, "v(tm)")
    tmi = vector(data, "v(xdut.tmi)")
    vdd5 = vector(data, "v(vdd5)")
    gtm = vector(data, "v(xdut.xtm.gtm)")
    ts = probe(data, ["v(xdut.xcore.xtest_ts)", "v(xdut.xcore.xtest.ts)"])
    mpad = {"drain": vdd5 - tmi, "source": vdd5 - vss}
    oxides = [tmi - ts, tmi - vss, gtm - tmi, gtm - vss, gtm - tm] + list(mpad.values())
    return {
        "tm_peak_v": float(np.max(tm - vss)),
        "tm_min_v": float(np.min(tm - vss)),
        "gate_peak_v": float(max(np.max(np.abs(oxide)) for oxide in oxides)),
        "mpad_gate_drain_v": float(np.max(np.abs(mpad["drain"]))),
    }


# The tester's TM is settled 200 ns before VDD5 starts to rise, and the
# last microsecond of the run has TM and VDD5 at their final levels.
TM_SETTLED = 200e-9
TM_FINAL = 1e-6


def tm_edge(data):
    """Channel currents of both clamps, and TM's input current with and without the pull-down.

    MPAD's gate is VDD5, so its share is the input current at the end of the
    run less that in the window before VDD5 rises, both at the tester's level.
    """
    time = vector(data, "time")
    tm = vector(data, "v(tm)")
    supply = -vector(data, "i(vtm)")
    ramp = first_reach(time, vector(data, "v(vdd5)"), 0.1)
    before = (ramp - TM_SETTLED, ramp)
    end = (time[-1] - TM_FINAL, time[-1])
    if before[0] <= time[0] or window_mean(time, tm, *before) < 0.99 * window_mean(time, tm, *end):
        raise MeasureError("TM is not at the tester's level before VDD5 rises")
    primary = tm_channel_current(data)
    input_current = window_mean(time, supply, *end)
    return {
        "clamp_peak_ua": float(np.max(channel_current(data))) * 1e6,
        "tm_clamp_peak_ua": float(np.max(primary)) * 1e6,
        "tm_clamp_leak_ua": window_mean(time, primary, *end) * 1e6,
        "tm_level_v": window_mean(time, tm, *end),
        "tm_input_ua": input_current * 1e6,
        "tm_pulldown_ua": (input_current - window_mean(time, supply, *before)) * 1e6,
    }


def idle(data):
    time = vector(data, "time")
    begin, end = time[-1] - 10e-6, time[-1]
    idd5 = window_mean(time, -vector(data, "i(vvdd5)"), begin, end)
    idd18 = window_mean(time, -vector(data, "i(vvdd18)"), begin, end)
    vdd5 = window_mean(time, vector(data, "v(vdd5)"), begin, end)
    vdd18 = window_mean(time, vector(data, "v(vdd18)"), begin, end)
    return {"idd5_ua": idd5 * 1e6, "power_uw": (vdd5 * idd5 + vdd18 * idd18) * 1e6}


def observe_unpowered(data):
    return {"trig_obs_peak_v": peak(data, "v(trig_obs)")}


def trigger_delay(data):
    """From VDD5 passing 1.5 V to the clamp gate passing 2.5 V, first rise of each."""
    time = vector(data, "time")
    rail = crossings(time, vector(data, "v(vdd5)"), 1.5, "rise")
    gate = crossings(time, vector(data, "v(xdut.gate)"), 2.5, "rise")
    if rail.size == 0 or gate.size == 0:
        raise MeasureError("VDD5 never passes 1.5 V or the gate never passes 2.5 V")
    return {"trigger_delay_ns": (gate[0] - rail[0]) * 1e9}


# CLAMP ARRAY

def array_iv(data):
    """VDD5 where the pin current first passes 1 A on the slow ramp."""
    time = vector(data, "time")
    current = -vector(data, "i(vline)")
    passes = crossings(time, current, 1.0, "rise")
    if passes.size == 0:
        raise MeasureError("the pin current never passes 1 A")
    return {"vdd5_at_1a_v": float(np.interp(passes[0], time, vector(data, "v(vdd5)")))}


# POWERED RAIL

def line_pulses(data):
    """Rise and fall instants of each TLP line pulse, at half its open-circuit voltage."""
    time = vector(data, "time")
    line = vector(data, "v(tlp)")
    level = np.max(line) / 2
    rises = crossings(time, line, level, "rise")
    falls = crossings(time, line, level, "fall")
    if rises.size == 0 or rises.size != falls.size or np.any(falls < rises):
        raise MeasureError("the line pulses are not whole within the run")
    return list(zip(rises, falls))


# The line's half-voltage crossing lies 5 ns into its 10 ns rise, so the
# edge window takes in the rise and the first 20 ns of the flat top.
EDGE_WINDOW = 25e-9


def powered_zap(data):
    time = vector(data, "time")
    vdd5 = vector(data, "v(vdd5)")
    current = clamp_current(data)
    pulses = line_pulses(data)
    edges, lates = [], []
    for rise, fall in pulses:
        edge = (time >= rise - 5e-9) & (time <= rise + EDGE_WINDOW)
        late = (time > rise + EDGE_WINDOW) & (time <= fall)
        if not np.any(late):
            raise MeasureError("a line pulse shorter than its edge window")
        edges.append(float(np.max(vdd5[edge])))
        lates.append(float(np.max(vdd5[late])))
    end = pulses[-1][1]
    release = last_above(time, current, 1e-3, end)
    after = time >= end
    below = (vdd5[after][:-1] < 4.5) & (vdd5[after][1:] < 4.5)
    figures = {
        "vdd5_peak_v": max(edges),
        "vdd5_late_peak_v": max(lates),
        "release_us": 0.0 if release is None else (release - end) * 1e6,
        "sets": latch_sets(data, pulses[0][0] - 5e-9),
        "low_us": float(np.sum(np.diff(time[after])[below])) * 1e6,
        "least_v": float(np.min(vdd5[after])),
    }
    if len(pulses) > 1:
        figures["second_peak_v"] = edges[1]
    return figures


def power_cycle(data):
    """Figures of the ramp back, which starts at the supply's last instant at 0 V after a power-down."""
    supply = vector(data, "v(supply)")
    powered = np.nonzero(supply >= 0.99 * supply.max())[0]
    off = np.nonzero(supply <= 0.0)[0]
    if powered.size == 0 or off.size == 0 or off[-1] < powered[0] or powered[-1] < off[-1]:
        raise MeasureError("the supply is not powered, taken to 0 V and powered again")
    start = off[-1]
    down = powered[0] + np.argmax(supply[powered[0]:] < 0.99 * supply.max())
    channel = channel_current(data)
    plate = probe(data, ["v(xdut.xcore.xtimer_ts)", "v(xdut.xcore.xtimer.ts)"])
    return {
        "clamp_peak_ua": float(np.max(channel[start:])) * 1e6,
        "first_peak_ua": float(np.max(channel[:down])) * 1e6,
        "ts_start_v": float(plate[start]),
        "hon_peak_v": float(np.max(vector(data, "v(xdut.xcore.hon)")[start:])),
    }


def first_decision(data):
    """Instant of the first decision that latch_sets counts, None if there is none."""
    time = vector(data, "time")
    difference = vector(data, "v(xdut.xcore.sd)") - vector(data, "v(vdd5)") / 5
    if difference[0] > 0.1:
        return time[0]
    rises = crossings(time, difference, 0.1, "rise")
    return rises[0] if rises.size else None


def weak_supply(data):
    """Release from the supply's start, latch decisions, and the terms of the release.

    The release is split at the first decision, the end of the hold (HON
    last above half of VDD5) and the later of that end and SET's last fall
    below half of VDD5. On a rail of about 1 V the latch can outlast the
    hold, so latch_us, the time SET stays up after the hold, is a fourth
    term. Together decision_us, hold_us, latch_us and fall_us add up to
    release_us. A HON that never rises after the decision gives a hold of
    zero. With no decision or no release every term is 0. fall_us is
    negative when the clamp current drops below 1 mA before SET falls.
    """
    time = vector(data, "time")
    half = vector(data, "v(vdd5)") / 2
    hon = vector(data, "v(xdut.xcore.hon)") - half
    set_end = last_above(time, vector(data, "v(xdut.xcore.set)") - half, 0.0)
    release = last_above(time, clamp_current(data), 1e-3)
    decision = first_decision(data)
    figures = {"release_us": 0.0 if release is None else release * 1e6, "sets": latch_sets(data),
               "decision_us": 0.0, "hold_us": 0.0, "latch_us": 0.0, "fall_us": 0.0}
    if decision is None or release is None:
        return figures

    hold_end = last_above(time, hon, 0.0, decision)
    if hold_end is None:
        hold_end = decision
    fall_start = hold_end if set_end is None else max(hold_end, set_end)
    figures["decision_us"] = decision * 1e6
    figures["hold_us"] = (hold_end - decision) * 1e6
    figures["latch_us"] = (fall_start - hold_end) * 1e6
    figures["fall_us"] = (release - fall_start) * 1e6
    return figures


def decision(data, slew=0.9e9, supply=5.5):
    """Lag at which the clamp gate starts to move and the time from there to 2.5 V.

    The gate starts to move when it passes 0.5 V. The estimate of the
    powered-rail edge peak is the supply, plus that lag, plus the rail's slew
    times the time to drive.
    """
    time = vector(data, "time")
    gate = vector(data, "v(gate)")
    lag = vector(data, "v(vdd5)") - vector(data, "v(detn)")
    start = crossings(time, gate, 0.5, "rise")
    driven = crossings(time, gate, 2.5, "rise")
    if start.size == 0 or driven.size == 0:
        raise MeasureError("the gate never passes 0.5 V and 2.5 V")
    lag_v = float(np.interp(start[0], time, lag))
    decision_ns = (driven[0] - start[0]) * 1e9
    return {"lag_v": lag_v, "decision_ns": decision_ns, "edge_estimate_v": supply + lag_v + slew * decision_ns * 1e-9}


def hold(data):
    """Hold from the decision: SD rising through half of VDD5 to HON's last fall through it.

    The hold is 0 when HON never rises after the decision. A hold that has
    not ended by the end of the run is a fault of the timer, not a long
    hold, so it fails.
    """
    time = vector(data, "time")
    half = vector(data, "v(vdd5)") / 2
    starts = crossings(time, vector(data, "v(sd)") - half, 0.0, "rise")
    if starts.size == 0:
        raise MeasureError("SD never rises, no decision")
    hon = vector(data, "v(hon)") - half
    if hon[-1] > 0:
        raise MeasureError("HON is still high at the end of the run, the hold never ends")
    ends = crossings(time, hon, 0.0, "fall")
    ends = ends[ends > starts[0]]
    return {"hold_us": (ends[-1] - starts[0]) * 1e6 if ends.size else 0.0}


# REPLICA

def replica(data):
    """Trip lags of INV1 (the latch's set) and of its replica, DETN falling at 5.5 V."""
    time = vector(data, "time")
    vdd5 = vector(data, "v(vdd5)")
    lag = vdd5 - vector(data, "v(detn)")
    start = first_reach(time, vdd5, 0.99 * np.max(vdd5))
    figures = {}
    for name, node in (("inv1", "v(set)"), ("replica", "v(xobserve.rep)")):
        found = crossings(time, vector(data, node) - vdd5 / 2, 0.0, "rise")
        found = found[found > start]
        if found.size == 0:
            raise MeasureError(f"{node} never rises after power-up")
        figures[f"{name}_lag_v"] = float(np.interp(found[0], time, lag))
    figures["difference_v"] = figures["replica_lag_v"] - figures["inv1_lag_v"]
    figures["difference_abs_v"] = abs(figures["difference_v"])
    return figures


# When the latch sets, the driver's edge couples SET back below half the rail
# for a few tens of nanoseconds on a low rail. On a sweep of 10 mV/us, a dip
# shorter than this is that kick and not a reset.
KICK = 1e-6


def without_kicks(rises, falls, kick=KICK):
    """Rise and fall instants with each fall that a rise follows within kick taken out, with that rise."""
    kept_rises, kept_falls = list(rises), []
    for fall in falls:
        back = [rise for rise in kept_rises if fall < rise <= fall + kick]
        if back:
            kept_rises.remove(back[0])
        else:
            kept_falls.append(fall)
    return np.array(kept_rises), np.array(kept_falls)


# supply of each latch copy, by node suffix
LATCH_SUPPLIES = {"2v2": 2.2, "5v5": 5.5}


def latch(data, supplies=LATCH_SUPPLIES):
    time = vector(data, "time")
    figures = {}
    for supply, level in supplies.items():
        vdd5 = vector(data, f"v(vdd5_{supply})")
        lag = vdd5 - vector(data, f"v(detn_{supply})")
        state = vector(data, f"v(set_{supply})") - vdd5 / 2
        start = first_reach(time, vdd5, 0.99 * level)
        turn = time[np.argmax(lag)]

        rises = crossings(time, state, 0.0, "rise")
        falls = crossings(time, state, 0.0, "fall")
        rises, falls = without_kicks(rises[rises > start], falls[falls > start])
        edges = {}
        for direction, found in (("rise", rises), ("fall", falls)):
            if found.size != 1:
                raise MeasureError(f"{supply}: expected one SET {direction} after power-up, found {found.size}")
            edges[direction] = found[0]
        if not edges["rise"] < turn < edges["fall"]:
            raise MeasureError(f"{supply}: SET must rise while DETN falls and fall while it rises")

        set_lag = float(np.interp(edges["rise"], time, lag))
        reset_lag = float(np.interp(edges["fall"], time, lag))
        figures[f"set_lag_{supply}"] = set_lag
        figures[f"reset_lag_{supply}"] = reset_lag
        figures[f"hysteresis_{supply}"] = set_lag - reset_lag
    return figures


BENCHES = {
    "hbm": esd_peak,
    "tlp": tlp,
    "macro_tlp": macro_tlp,
    "tlp15": tlp,
    "tlp_vdd18": tlp,
    "hbm8k": late_zap,
    "hbm8k_vdd18": late_zap,
    "fast_ramp": fast_ramp,
    "core_delay": trigger_delay,
    "array_iv": array_iv,
    "step": step,
    "step_decoupled": step,
    "step_limited": step,
    "ramp": ramp,
    "glitch": glitch,
    "glitch1v": glitch_large,
    "glitch15": glitch_train,
    "powered_zap": powered_zap,
    "powered_zap_long": powered_zap,
    "weak_supply": weak_supply,
    "power_cycle": power_cycle,
    "decision": decision,
    "hold": hold,
    "replica": replica,
    "tm": test_mode,
    "tm_early": test_mode_early,
    "tm_zap": tm_zap,
    "tm_edge": tm_edge,
    "idle": idle,
    "obs_unpowered": observe_unpowered,
    "latch": latch,
}


def main(argv, measures=BENCHES):
    """Print the figures of the bench named by argv[1], from NAME.raw in the run folder."""
    usage = f"usage: {argv[0]} {{{','.join(measures)}}}"
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 2
    bench = argv[1]
    if bench not in measures:
        print(f"{argv[0]}: unknown bench '{bench}', the known benches are {', '.join(measures)}", file=sys.stderr)
        print(usage, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measures[bench](read_raw(os.path.join(folder, f"{bench}.raw")))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
