import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402


class ParameterError(Exception):
    pass


# PARAMETERS

# Supplies of the latch's set and reset points
LATCH_SUPPLIES = (1.5, 2.2, 3.3, 5.5)

# Bench conditions shared with the transistor benches
BENCH_RAIL = 100e-12          # rail capacitance at the pin
CHANNEL_ON = 0.1              # A, on-time threshold
CHANNEL_RELEASED = 1e-3       # A, release threshold
HOLD_RAIL = 2.0               # V, above it an unset latch holds SD low


@dataclass(frozen=True)
class Parameters:
    tau: float                # R_DET times C_DET (s)
    forward: float            # DETN above VDD5 where the bypass junction conducts (V)
    set_lag: tuple            # VDD5 - DETN that sets the latch, at LATCH_SUPPLIES (V)
    reset_lag: tuple          # VDD5 - DETN that resets it (V)
    set_supply: float         # least VDD5 at which the latch sets, DETN at VSS (V)
    release_rails: tuple      # VDD5 of each driver deck (V)
    driver_delay: tuple       # lag past the set point to GATE at half swing, one a rail (s)
    rise_delay: float         # SD rising to GATE at half swing, the drive once the latch has decided (s)
    release_delay: tuple      # SET falling to the gate leaving the rail, one a rail (s)
    release_gate: tuple       # gate voltages of the tables (V)
    release_current: tuple    # pull-down current out of the array gate, one row a rail (A)
    gate_capacitance: tuple   # array gate charge per volt on release, one row a rail (F)
    miller_capacitance: float # array gate to drain bus in saturation (F)
    drain_grid: tuple         # array I-V with the bus resistance (V)
    gate_grid: tuple          # (V)
    array_current: tuple      # one row a gate voltage (A)
    rail_grid: tuple          # gate tied to VDD5 (V)
    rail_current: tuple       # (A)
    ip_capacitance: float     # the IP's own on VDD5 (F)


SCALARS = ("tau", "forward", "set_supply", "rise_delay", "miller_capacitance", "ip_capacitance")
VECTORS = ("set_lag", "reset_lag", "release_rails", "driver_delay", "release_delay", "release_gate",
           "drain_grid", "gate_grid", "rail_grid", "rail_current")
TABLES = ("release_current", "gate_capacitance", "array_current")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _vector(name, value):
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"{name}: expected a list of at least two numbers")
    return tuple(_number(name, item) for item in value)


def _increasing(name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{name}: values must increase")


def parameters_from_dict(raw):
    missing = [key for key in SCALARS + VECTORS + TABLES if key not in raw]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    values = {key: _number(key, raw[key]) for key in SCALARS}
    values.update({key: _vector(key, raw[key]) for key in VECTORS})
    for key in TABLES:
        if not isinstance(raw[key], list) or len(raw[key]) < 2:
            raise ParameterError(f"{key}: expected a table of at least two rows")
        values[key] = tuple(_vector(key, row) for row in raw[key])

    for key in ("release_rails", "release_gate", "drain_grid", "gate_grid", "rail_grid"):
        _increasing(key, values[key])
    shapes = {
        "set_lag": (len(values["set_lag"]), len(LATCH_SUPPLIES)),
        "reset_lag": (len(values["reset_lag"]), len(LATCH_SUPPLIES)),
        "driver_delay": (len(values["driver_delay"]), len(values["release_rails"])),
        "release_delay": (len(values["release_delay"]), len(values["release_rails"])),
        "rail_current": (len(values["rail_current"]), len(values["rail_grid"])),
        "release_current": ((len(values["release_current"]), len(values["release_current"][0])),
                            (len(values["release_rails"]), len(values["release_gate"]))),
        "gate_capacitance": ((len(values["gate_capacitance"]), len(values["gate_capacitance"][0])),
                             (len(values["release_rails"]), len(values["release_gate"]))),
        "array_current": ((len(values["array_current"]), len(values["array_current"][0])),
                          (len(values["gate_grid"]), len(values["drain_grid"]))),
    }
    for key, (found, wanted) in shapes.items():
        if found != wanted or (key in TABLES and len({len(row) for row in values[key]}) != 1):
            raise ParameterError(f"{key}: shape {found} does not match {wanted}")
    if values["tau"] <= 0 or min(min(row) for row in values["gate_capacitance"]) <= 0:
        raise ParameterError("tau and the gate capacitance must be positive")
    if min(values["driver_delay"]) < 0 or min(values["release_delay"]) < 0 or values["rise_delay"] < 0:
        raise ParameterError("a delay is negative")
    return Parameters(**values)


def load_parameters(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}")
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: expected an object")
    return parameters_from_dict(raw)


def save_parameters(parameters, path):
    with open(path, "w") as handle:
        json.dump({key: _plain(value) for key, value in parameters.__dict__.items()}, handle)


def _plain(value):
    if isinstance(value, tuple):
        return [_plain(item) for item in value]
    return value


# DETECTOR

def lag_under_ramp(slope, tau, time):
    """Lag of DETN behind a rail that ramps at slope from rest (closed form)."""
    return slope * tau * (1.0 - np.exp(-np.asarray(time) / tau))


def detector_step(detn, rail_before, rail_after, step, tau):
    """DETN after one step in which the rail moves linearly (exact for an RC)."""
    slope = (rail_after - rail_before) / step
    decay = math.exp(-step / tau)
    return rail_after - slope * tau + (detn - rail_before + slope * tau) * decay


# LATCH

def sets(parameters, rail, lag):
    """The latch sets once its lag passes the set point and VDD5 can drive SET up."""
    return (lag > latch_point(parameters.set_lag, rail)) & (rail > parameters.set_supply)


def latch_point(points, rail):
    """Set or reset lag at this VDD5, straight between the measured supplies, flat beyond them."""
    return np.interp(rail, LATCH_SUPPLIES, points)


# CLAMP

def _locate(grid, value):
    """Index and fraction of value in an increasing grid, clipped to its ends."""
    value = min(max(value, grid[0]), grid[-1])
    index = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def _bilinear(table, rows, row_value, columns, column_value):
    row, across = _locate(rows, row_value)
    column, along = _locate(columns, column_value)
    corner = table[row:row + 2, column:column + 2]
    lower = corner[0, 0] + (corner[0, 1] - corner[0, 0]) * along
    upper = corner[1, 0] + (corner[1, 1] - corner[1, 0]) * along
    return float(lower + (upper - lower) * across)


class Clamp:
    """Array current and gate release, interpolated in the block simulations' tables."""

    def __init__(self, parameters):
        self.p = parameters
        self.drain = np.array(parameters.drain_grid)
        self.gate = np.array(parameters.gate_grid)
        self.table = np.array(parameters.array_current)
        self.rails = np.array(parameters.release_rails)
        self.release_gate = np.array(parameters.release_gate)
        self.release_table = np.array(parameters.release_current)
        self.capacitance_table = np.array(parameters.gate_capacitance)
        self.rail_grid = np.array(parameters.rail_grid)
        self.rail_current = np.array(parameters.rail_current)

    def current(self, rail, gate):
        """Array current with the gate at gate and the drain bus at rail."""
        if rail <= 0.0:
            return 0.0
        return _bilinear(self.table, self.gate, gate, self.drain, rail)

    def on_current(self, rail):
        """Array current with the gate at the rail."""
        return float(np.interp(rail, self.rail_grid, self.rail_current))

    def gate_capacitance(self, rail, gate):
        return _bilinear(self.capacitance_table, self.rails, rail, self.release_gate, gate)

    def gate_slew(self, rail, gate):
        """Fall rate of the gate on its pull-down once the latch has reset (V/s)."""
        current = _bilinear(self.release_table, self.rails, rail, self.release_gate, gate)
        return current / self.gate_capacitance(rail, gate)

    def driver_delay(self, rail):
        return float(np.interp(rail, self.rails, self.p.driver_delay))

    def release_delay(self, rail):
        return float(np.interp(rail, self.rails, self.p.release_delay))

    def on_resistance(self, low=0.5, high=1.0):
        """Slope of the gate-at-rail curve between two currents (ohm)."""
        rising = np.maximum.accumulate(self.rail_current)
        if rising[-1] < high:
            raise ParameterError(f"the gate-at-rail curve stops below {high} A")
        keep = np.concatenate(([True], np.diff(rising) > 0))
        at = np.interp([low, high], rising[keep], self.rail_grid[keep])
        return float((at[1] - at[0]) / (high - low))


# SOURCES

class Thevenin:
    """Open-circuit voltage given as a piecewise-linear list, behind a resistance."""

    def __init__(self, points, resistance):
        self.times = np.array([time for time, _ in points])
        self.volts = np.array([volts for _, volts in points])
        self.resistance = resistance

    def open_circuit(self, time):
        return float(np.interp(time, self.times, self.volts))

    def start(self):
        pass

    def current_function(self, time, step):
        open_circuit = self.open_circuit(time)
        return lambda rail: (open_circuit - rail) / self.resistance

    def advance(self, time, step, rail):
        pass


class HumanBody:
    """Charged capacitor behind its resistor and inductor (backward Euler)."""

    def __init__(self, volts, capacitance=100e-12, resistance=1.5e3, inductance=7.5e-6):
        self.volts, self.capacitance = volts, capacitance
        self.resistance, self.inductance = resistance, inductance

    def start(self):
        self.charge_left = self.volts * self.capacitance
        self.inductor_current = 0.0

    def _next_current(self, step, rail):
        drive = self.charge_left / self.capacitance - rail
        gain = step / self.inductance
        divisor = 1.0 + gain * self.resistance + gain * step / self.capacitance
        return (self.inductor_current + gain * drive) / divisor

    def current_function(self, time, step):
        return lambda rail: self._next_current(step, rail)

    def advance(self, time, step, rail):
        self.inductor_current = self._next_current(step, rail)
        self.charge_left -= step * self.inductor_current


def tlp_source(current):
    """TLP of the benches: 10 ns rise, 100 ns flat, 10 ns fall, 50 ohm; current into a short."""
    volts = current * 57.0
    return Thevenin([(0, 0), (10e-9, volts), (110e-9, volts), (120e-9, 0)], 50.0)


def step_source(volts=5.5, resistance=10.0, edge=10e-9):
    return Thevenin([(0, 0), (edge, volts), (1.0, volts)], resistance)


# RAIL EQUATION

@dataclass
class Response:
    time: np.ndarray
    rail: np.ndarray
    detn: np.ndarray
    gate: np.ndarray
    channel: np.ndarray
    sets: int


def _solve_rail(balance, low, high):
    """Rail voltage where the charge balance is zero (it falls as the rail rises)."""
    while balance(high) > 0:
        high *= 2
    while balance(low) < 0:
        low = low * 2 if low < 0 else low - 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def simulate(parameters, source, duration, step, rail_capacitance=BENCH_RAIL):
    """Integrate C dV/dt = I_source - I_clamp with the detector, latch and driver in the loop.

    The gate follows the rail while the latch is set (after the driver's
    delay, which is shorter on a rail that has not yet stood above HOLD_RAIL
    with the latch unset, since SD is then already up). Once it resets, the
    gate leaves the rail after the release delay and falls as
    C_gate dVg/dt = C_miller dV/dt - I_pulldown. From the reset
    until the release the bypass holds DETN at the rail.
    """
    p = parameters
    clamp = Clamp(p)
    capacitance = rail_capacitance + p.ip_capacitance
    count = int(round(duration / step)) + 1
    time = np.arange(count) * step
    rail = np.zeros(count)
    detn = np.zeros(count)
    gate = np.zeros(count)
    channel = np.zeros(count)

    latched, bypass, powered, set_count = False, False, False, 0
    set_time = reset_time = None
    source.start()

    for n in range(1, count):
        now, before = time[n], rail[n - 1]
        supply = source.current_function(now, step)
        delay = clamp.driver_delay(before) if powered else p.rise_delay
        on = (latched and now >= set_time + delay) or (
            bypass and now < reset_time + clamp.release_delay(before) and gate[n - 1] >= before)

        if on:
            def channel_at(volts):
                return clamp.on_current(volts)
        else:
            level = gate[n - 1]
            if level > 0.0:
                share = p.miller_capacitance / clamp.gate_capacitance(before, level)
                level -= step * clamp.gate_slew(before, level)
            else:
                share = 0.0

            def channel_at(volts, level=level, share=share):
                return clamp.current(volts, gate_level(level + share * (volts - before), volts))

        def balance(volts):
            return supply(volts) - channel_at(volts) - capacitance * (volts - before) / step

        rail[n] = _solve_rail(balance, min(before, 0.0) - 1.0, max(before, 1.0) + 1.0)
        source.advance(now, step, rail[n])
        channel[n] = channel_at(rail[n])
        if on:
            gate[n] = rail[n]
        elif gate[n - 1] > 0.0:
            gate[n] = gate_level(level + share * (rail[n] - before), rail[n])

        if bypass:
            detn[n] = rail[n]
        else:
            detn[n] = min(detector_step(detn[n - 1], before, rail[n], step, p.tau), rail[n] + p.forward)
        lag = rail[n] - detn[n]

        if not latched and not bypass and sets(p, rail[n], lag):
            latched, set_time, set_count = True, now, set_count + 1
        elif latched and lag < latch_point(p.reset_lag, rail[n]):
            latched, bypass, reset_time = False, True, now
        elif bypass and not on and channel[n] < CHANNEL_RELEASED:
            bypass = False
        if not latched and rail[n] >= HOLD_RAIL:
            powered = True

    return Response(time, rail, detn, gate, channel, set_count)


def gate_level(level, rail):
    return min(max(level, 0.0), max(rail, 0.0))


# FIGURES

def peak_error_pct(model_peak, transistor_peak):
    """Error of the model's peak, relative to the transistors'."""
    if transistor_peak <= 0:
        raise ParameterError(f"transistor peak {transistor_peak} V is not positive")
    return 100.0 * abs(model_peak - transistor_peak) / transistor_peak


def peak_rail(parameters, source, duration=200e-9, step=50e-12):
    return float(np.max(simulate(parameters, source, duration, step).rail))


def hbm_level(parameters, limit=7.0, lowest=500.0, highest=16000.0):
    """Least HBM voltage whose VDD5 peak reaches limit (bisection), or None above highest."""
    def peak(volts):
        return peak_rail(parameters, HumanBody(volts), duration=150e-9, step=100e-12)

    if peak(highest) < limit:
        return None
    if peak(lowest) >= limit:
        return lowest
    low, high = lowest, highest
    for _ in range(14):
        middle = 0.5 * (low + high)
        if peak(middle) >= limit:
            high = middle
        else:
            low = middle
    return high


def step_response(parameters, duration=12e-6, step=2e-9):
    """On-time (channel above 100 mA) and release (last instant above 1 mA) of the 10 ohm step."""
    response = simulate(parameters, step_source(), duration, step)
    release = figures.last_above(response.time, response.channel, CHANNEL_RELEASED)
    return {
        "on_time": figures.first_stretch_above(response.time, response.channel, CHANNEL_ON),
        "release": 0.0 if release is None else float(release),
        "sets": response.sets,
    }


def ramp_fires(parameters, ramp_time, top=5.5, points=400):
    """Whether a ramp from 0 to top in ramp_time sets the latch, and the rail when it does.

    The powered rail follows its stiff source, so DETN lags by the closed form.
    """
    time = np.linspace(0.0, ramp_time, points)[1:]
    rail = top * time / ramp_time
    lag = lag_under_ramp(top / ramp_time, parameters.tau, time)
    above = np.flatnonzero(sets(parameters, rail, lag))
    if above.size == 0:
        return False, None
    return True, float(rail[above[0]])


def slowest_firing_ramp(parameters, top=5.5, shortest=10e-9, longest=100e-6):
    """Longest ramp time from 0 to top that still sets the latch (bisection on a log scale)."""
    if not ramp_fires(parameters, shortest, top)[0]:
        return 0.0
    if ramp_fires(parameters, longest, top)[0]:
        return longest
    low, high = math.log(shortest), math.log(longest)
    for _ in range(40):
        middle = 0.5 * (low + high)
        if ramp_fires(parameters, math.exp(middle), top)[0]:
            low = middle
        else:
            high = middle
    return math.exp(low)


def train_fires(parameters, amplitude, period, pulses=5, base=5.5, edge=2e-9, samples=40):
    """Whether a train of square pulses up from a settled rail sets the latch.

    Returns the pulse (from 1) that sets it, or 0. The rail follows its stiff
    source, and DETN is held within the junction's forward drop above it.
    """
    half = period / 2.0
    corners = [(0.0, base)]
    for pulse in range(pulses):
        start = pulse * period
        corners += [(start + edge, base + amplitude), (start + half, base + amplitude),
                    (start + half + edge, base), (start + period, base)]

    detn = base
    for (begin, rail_begin), (end, rail_end) in zip(corners, corners[1:]):
        step = (end - begin) / samples
        for index in range(samples):
            before = rail_begin + (rail_end - rail_begin) * index / samples
            after = rail_begin + (rail_end - rail_begin) * (index + 1) / samples
            detn = min(detector_step(detn, before, after, step, parameters.tau), after + parameters.forward)
            if sets(parameters, after, after - detn):
                return int(begin // period) + 1
    return 0


def smallest_firing_amplitude(parameters, period, pulses=5, largest=4.0):
    """Least amplitude of the train that sets the latch (bisection), or None above largest."""
    if not train_fires(parameters, largest, period, pulses):
        return None
    low, high = 0.0, largest
    for _ in range(30):
        middle = 0.5 * (low + high)
        if train_fires(parameters, middle, period, pulses):
            high = middle
        else:
            low = middle
    return high
