import os
import re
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


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        where = f"{data.path}: " if isinstance(data, Vectors) else ""
        raise MeasureError(f"{where}vector {name} is missing")


# ngspice writes a saved device current as i(@m...[id])
CHANNEL = re.compile(r"^i\(@m\.xdut\.xarray\.xu(\d+)\.xm1\.msky130_fd_pr__nfet_g5v0d10v5\[id\]\)$")
UNITS = 26


def channel_current(data):
    """Sum of the drain currents of the array's own devices."""
    units = sorted(int(match.group(1)) for match in map(CHANNEL.match, data) if match)
    if units != list(range(1, UNITS + 1)):
        raise MeasureError(f"expected the drain currents of units 1 to {UNITS}, found {units}")
    return sum(data[name] for name in data if CHANNEL.match(name))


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


def tlp(data):
    time = vector(data, "time")
    source = vector(data, "v(tlp)")
    flat = np.nonzero(source >= 0.99 * np.max(source))[0]
    end = time[flat[-1]]
    length = end - time[flat[0]]
    current = -vector(data, "i(vtlp)")
    figures = esd_peak(data)
    figures["clamp_current_a"] = window_mean(time, current, end - 0.1 * length, end)
    return figures


def step(data):
    time = vector(data, "time")
    channel = channel_current(data)
    release = last_above(time, channel, 1e-3)
    difference = vector(data, "v(xdut.xcore.set)") - vector(data, "v(vdd5)") / 2
    return {
        "on_time_ns": first_stretch_above(time, channel, 0.1) * 1e9,
        "release_us": 0.0 if release is None else release * 1e6,
        "sets": count_sets(difference, 0.1),
    }


def fast_ramp(data):
    time = vector(data, "time")
    return {
        "dis_peak_v": peak(data, "v(xdut.xcore.dis)"),
        "on_time_ns": first_stretch_above(time, channel_current(data), 0.1) * 1e9,
    }


def ramp(data):
    return {
        "clamp_peak_ua": float(np.max(channel_current(data))) * 1e6,
        "latch_set": latch_set(data),
    }


def glitch(data):
    time = vector(data, "time")
    start = first_reach(time, vector(data, "v(vdd5)"), 5.75)
    settle = last_above(time, channel_current(data), 1e-3, start)
    after = time >= start
    return {
        "latch_set": latch_set(data),
        "settle_ns": 0.0 if settle is None else (settle - start) * 1e9,
        "set_peak_v": float(np.max(vector(data, "v(xdut.xcore.set)")[after])),
    }


def test_mode(data):
    time = vector(data, "time")
    vdd5 = vector(data, "v(vdd5)")
    start = first_reach(time, vdd5, 3.0)
    detector = vector(data, "v(xdut.xcore.det)") - vdd5 / 2
    observe = vector(data, "v(trig_obs)") - vector(data, "v(vdd18)") / 2
    return {
        "clamp_peak_ua": float(np.max(channel_current(data))) * 1e6,
        "obs_delay_ns": max(edge_delays(time, detector, observe, start)) * 1e9,
    }


def test_mode_early(data):
    return {"clamp_peak_a": float(np.max(channel_current(data)))}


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

        edges = {}
        for direction in ("rise", "fall"):
            found = crossings(time, state, 0.0, direction)
            found = found[found > start]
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
    "tlp15": tlp,
    "tlp_vdd18": tlp,
    "hbm8k": late_zap,
    "hbm8k_vdd18": late_zap,
    "fast_ramp": fast_ramp,
    "core_delay": trigger_delay,
    "step": step,
    "step_decoupled": step,
    "step_limited": step,
    "ramp": ramp,
    "glitch": glitch,
    "tm": test_mode,
    "tm_early": test_mode_early,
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
