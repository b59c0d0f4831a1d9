import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402
import clamp_model as model  # noqa: E402


class SimulationError(Exception):
    pass


# Supplies of the driver decks, by node suffix
DRIVER_RAILS = {"2v2": 2.2, "3v3": 3.3, "5v5": 5.5}
DRIVER_EVENT = 12e-6
RELEASE_GATE = np.round(np.arange(0.0, 5.51, 0.1), 2)

# Array sweep grids
DRAIN_STEP, GATE_STEP, TOP = 0.1, 0.05, 10.0
RAIL_STEP = 0.02


# DECKS

def expand(path):
    """Deck text with every .include $ROOT/... written in place and $ROOT resolved."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            lines += expand(ROOT / found.group(1)).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def deck(title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run(folder, name, text, outputs):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}, see {name}.log")


def control(lines):
    return ".control\nset num_threads=1\nset filetype=ascii\n" + "\n".join(lines) + "\n.endc"


def core(suffix, rail_node, gate_node):
    return (f"rtm_{suffix} tm_{suffix} 0 1k\n"
            f"xcore_{suffix} {rail_node} 0 vdd18 tm_{suffix} {gate_node} obs_{suffix} trigger_core\n"
            f"cobs_{suffix} obs_{suffix} 0 50f\n")


DETECTOR = """* The rail settles at 5.5 V, steps up by 0.3 V, a lag well below the set
* point, and later down by 2 V, where DETN is left above the rail.
vsupply supply 0 pwl(0 0 20u 5.5 40u 5.5 40.002u 5.8 50u 5.8 50.002u 3.8)
rsupply supply vdd5 1
vvdd18 vdd18 0 0
{core}cgate gate 0 6.5p
.save v(vdd5) v(xcore_d.detn) v(xcore_d.set)
{control}"""


def detector_deck():
    body = DETECTOR.format(core=core("d", "vdd5", "gate"),
                           control=control(["tran 2n 51u 0 2n", "write detector.raw"]))
    return deck("Detector time constant and forward drop", body)


# Rail of each latch deck and the lowest DETN of its sweep, by node suffix
LATCH_SWEEPS = {"1v5": (1.5, 0.0), "2v2": (2.2, 0.0), "3v3": (3.3, 0.8), "5v5": (5.5, 3.0)}


def latch_deck():
    parts = ["* DETN is forced through 1 kohm and swept at 10 mV/us, down and back, on",
             "* each rail. The rail and DETN come up together over 20 us, so each latch",
             "* starts unset from a ramp and not from an operating point.",
             "vvdd18 vdd18 0 0"]
    saves = []
    for suffix, (volts, bottom) in LATCH_SWEEPS.items():
        turn = 40e-6 + (volts - bottom) / 10e3
        back = turn + (volts - bottom) / 10e3
        parts += [f"vrail_{suffix} vdd5_{suffix} 0 pwl(0 0 20u {volts})",
                  f"vdetn_{suffix} detn_source_{suffix} 0 pwl(0 0 20u {volts} 40u {volts} {turn:.6g} {bottom} "
                  f"{back:.6g} {volts})",
                  f"rdetn_{suffix} detn_source_{suffix} xcore_{suffix}.detn 1k",
                  core(suffix, f"vdd5_{suffix}", f"gate_{suffix}").rstrip(),
                  f"cgate_{suffix} gate_{suffix} 0 6.5p"]
        saves.append(f".save v(vdd5_{suffix}) v(xcore_{suffix}.detn) v(xcore_{suffix}.set)")
    parts += ["* DETN held at VSS while the rail climbs slowly: the least VDD5 that sets",
              "vrail_least vdd5_least 0 pwl(0 0 220u 2.2)",
              "vdetn_least detn_source_least 0 0",
              "rdetn_least detn_source_least xcore_least.detn 1k",
              core("least", "vdd5_least", "gate_least").rstrip(),
              "cgate_least gate_least 0 6.5p"]
    saves.append(".save v(vdd5_least) v(xcore_least.set)")
    body = "\n".join(parts + saves) + "\n" + control(["tran 100n 560u 0 100n", "write latch.raw"])
    return deck("Latch set and reset lags, DETN forced", body)


def driver_deck():
    parts = ["* Each rail comes up slowly and settles. A charge is then drawn from DETN",
             "* at about the slew of a zap's rail, which sets the latch of its own core,",
             "* whose gate drives a whole array through a 0 V sense source. The latch",
             "* resets once DETN has recovered through R_DET, and the pull-down then",
             "* lets the array gate down.",
             "vvdd18 vdd18 0 0"]
    saves = []
    for suffix, volts in DRIVER_RAILS.items():
        width = 2e-9 * volts / 5.5
        parts += [f"vsupply_{suffix} supply_{suffix} 0 pwl(0 0 10u {volts})",
                  f"rsupply_{suffix} supply_{suffix} vdd5_{suffix} 0.1",
                  core(suffix, f"vdd5_{suffix}", f"gate_{suffix}").rstrip(),
                  f"idraw_{suffix} xcore_{suffix}.detn 0 pwl(0 0 {DRIVER_EVENT} 0 {DRIVER_EVENT + 0.1e-9} 5m "
                  f"{DRIVER_EVENT + width} 5m {DRIVER_EVENT + width + 0.1e-9} 0)",
                  f"vsense_{suffix} gate_{suffix} array_gate_{suffix} 0",
                  f"xarray_{suffix} vdd5_{suffix} 0 array_gate_{suffix} drawn_array"]
        saves.append(f".save v(vdd5_{suffix}) v(gate_{suffix}) v(xcore_{suffix}.set) v(xcore_{suffix}.detn) "
                     f"v(xcore_{suffix}.sd) i(vsense_{suffix})")
    body = "\n".join(parts + saves) + "\n" + control([f"tran 1n {DRIVER_EVENT + 8e-6} 0 2n", "write driver.raw"])
    return deck("Driver delay and gate release into the clamp array", ARRAY_WITH_BUS + body)


# the drawn array behind its lumped buses, as the IP's benches see it
ARRAY_WITH_BUS = expand(ROOT / "spice/array_buses.spice") + """
.subckt drawn_array VDD5 VSS GATE
xarray vdd5_array vss_array GATE clamp_array
xbus VDD5 VSS vdd5_array vss_array array_bus
.ends drawn_array
"""


def array_deck():
    body = f"""vdrain drain 0 0
vgate gate 0 0
xgrid drain 0 gate drawn_array
vrail rail 0 0
xrail rail 0 rail drawn_array
vramp ramp 0 pwl(0 0 100n 5)
xramp ramp 0 0 drawn_array
vmiller_drain miller_drain 0 pwl(0 0 100n 5)
vmiller_gate miller_gate 0 1
xmiller miller_drain 0 miller_gate drawn_array
{control([
        "set wr_singlescale", "set wr_vecnames",
        f"dc vdrain 0 {TOP} {DRAIN_STEP} vgate 0 {TOP} {GATE_STEP}", "wrdata array_grid.txt i(vdrain)",
        f"dc vrail 0 {TOP} {RAIL_STEP}", "wrdata array_rail.txt i(vrail)",
        "tran 0.1n 100n", "wrdata array_ramp.txt i(vramp)", "wrdata array_miller.txt i(vmiller_gate)"])}"""
    return deck("Clamp array I-V with its bus resistance", ARRAY_WITH_BUS + body)


def tlp_deck():
    title, body = expand(ROOT / "benches/tlp.sp").split("\n", 1)
    return deck(title, body.replace("\n.end\n", "\n"))


# FIGURES OF THE BLOCK DECKS

def detector_figures(data):
    time = figures.vector(data, "time")
    rail = figures.vector(data, "v(vdd5)")
    detn = figures.vector(data, "v(xcore_d.detn)")
    if np.any(figures.vector(data, "v(xcore_d.set)")[time > 21e-6] > rail[time > 21e-6] / 2):
        raise MeasureError("the latch set in the detector deck")

    step_at = 40e-6
    base = float(np.interp(step_at, time, detn))
    top = float(np.interp(step_at + 9e-6, time, rail))
    after = time > step_at
    lower = figures.crossings(time[after], detn[after], base + 0.2 * (top - base), "rise")
    upper = figures.crossings(time[after], detn[after], base + 0.6 * (top - base), "rise")
    if lower.size == 0 or upper.size == 0:
        raise MeasureError("DETN never follows the rail step")
    forward = float(np.interp(50.1e-6, time, detn) - np.interp(50.1e-6, time, rail))
    return {"tau": (upper[0] - lower[0]) / math.log(2.0), "forward": forward}


def latch_figures(data):
    renamed = dict(data)
    for suffix in LATCH_SWEEPS:
        renamed[f"v(detn_{suffix})"] = figures.vector(data, f"v(xcore_{suffix}.detn)")
        renamed[f"v(set_{suffix})"] = figures.vector(data, f"v(xcore_{suffix}.set)")
    found = figures.latch(renamed, {suffix: volts for suffix, (volts, _) in LATCH_SWEEPS.items()})

    time = figures.vector(data, "time")
    rail = figures.vector(data, "v(vdd5_least)")
    rises = figures.crossings(time, figures.vector(data, "v(xcore_least.set)") - rail / 2, 0.0, "rise")
    if rises.size == 0:
        raise MeasureError("the latch never sets with DETN at VSS on a 2.2 V rail")
    return ([found[f"set_lag_{suffix}"] for suffix in LATCH_SWEEPS],
            [found[f"reset_lag_{suffix}"] for suffix in LATCH_SWEEPS],
            float(np.interp(rises[0], time, rail)))


def release_tables(time, gate, current):
    """Pull-down current and gate capacitance in 0.1 V bins of the falling gate.

    Each bin's charge is the sense current integrated between the instants the
    gate passes its edges, so a short spike in the current does not move it.
    Bins that the gate never spans, or that carry no charge, take the value of
    the nearest bin above that does.
    """
    half = 0.05
    currents = np.full(RELEASE_GATE.size, np.nan)
    capacitances = np.full(RELEASE_GATE.size, np.nan)
    for index, level in enumerate(RELEASE_GATE):
        upper = figures.crossings(time, gate, level + half, "fall")
        lower = figures.crossings(time, gate, max(level - half, 0.002), "fall")
        if upper.size == 0 or lower.size == 0 or lower[0] <= upper[0]:
            continue
        window = (time >= upper[0]) & (time <= lower[0])
        if np.count_nonzero(window) < 2:
            continue
        charge = np.trapezoid(current[window], time[window])
        if charge > 0:
            currents[index] = charge / (lower[0] - upper[0])
            capacitances[index] = charge / (2 * half)
    valid = np.flatnonzero(np.isfinite(currents))
    if valid.size < 5:
        raise MeasureError("the gate fall spans fewer than five bins")
    for table in (currents, capacitances):
        for index in range(RELEASE_GATE.size):
            if not np.isfinite(table[index]):
                above = valid[valid > index]
                table[index] = table[above[0]] if above.size else table[valid[-1]]
    return currents.tolist(), capacitances.tolist()


def driver_figures(data, set_lag):
    """Delay from the lag passing the set point to the gate at half swing, and the release."""
    everywhere = figures.vector(data, "time")
    event = everywhere > DRIVER_EVENT - 1e-6
    time = everywhere[event]
    delays, release_delays, currents, capacitances = [], [], [], []
    for suffix, volts in DRIVER_RAILS.items():
        rail = figures.vector(data, f"v(vdd5_{suffix})")[event]
        lag = rail - figures.vector(data, f"v(xcore_{suffix}.detn)")[event]
        gate = figures.vector(data, f"v(gate_{suffix})")[event]
        state = figures.vector(data, f"v(xcore_{suffix}.set)")[event]
        pulldown = -figures.vector(data, f"i(vsense_{suffix})")[event]
        lag_rise = figures.crossings(time, lag, model.latch_point(set_lag, volts), "rise")
        gate_rise = figures.crossings(time, gate, volts / 2, "rise")
        set_fall = figures.crossings(time, state, volts / 2, "fall")
        if lag_rise.size != 1 or gate_rise.size != 1 or set_fall.size != 1:
            raise MeasureError(f"{suffix}: expected one set, one gate rise and one reset after the event")
        delays.append(gate_rise[0] - lag_rise[0])

        held = float(np.interp(set_fall[0], time, gate))
        started = figures.crossings(time, gate, 0.95 * held, "fall")
        started = started[started >= set_fall[0]]
        if started.size == 0 or gate[-1] > 0.1 * held:
            raise MeasureError(f"{suffix}: the gate is not down by the end of the run")
        release_delays.append(started[0] - set_fall[0])
        falling = time >= set_fall[0]
        current, capacitance = release_tables(time[falling], gate[falling], pulldown[falling])
        currents.append(current)
        capacitances.append(capacitance)
    return {"driver_delay": delays, "release_delay": release_delays, "rise_delay": rise_delay(data),
            "release_current": currents, "gate_capacitance": capacitances}


def rise_delay(data, rail="2v2"):
    """SD rising to the gate at half swing on the lowest settled rail.

    On a rail that rises from 0 V, HOLD starts low and SD is up before the
    latch sets, so the drive takes only this part of the settled rail's delay.
    """
    everywhere = figures.vector(data, "time")
    event = everywhere > DRIVER_EVENT - 1e-6
    time = everywhere[event]
    volts = DRIVER_RAILS[rail]
    enable = figures.crossings(time, figures.vector(data, f"v(xcore_{rail}.sd)")[event], volts / 2, "rise")
    gate = figures.crossings(time, figures.vector(data, f"v(gate_{rail})")[event], volts / 2, "rise")
    if enable.size != 1 or gate.size != 1:
        raise MeasureError(f"{rail}: expected one rise of SD and of the gate after the event")
    return float(gate[0] - enable[0])


def read_columns(path, rows=None):
    """Two columns written by wrdata under a line of names; rows checked where known."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if table.shape[1] != 2 or table.shape[0] < 2 or (rows is not None and table.shape[0] != rows):
        raise MeasureError(f"{path}: expected {rows or 'some'} rows of 2 numbers, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")
    return table


def array_figures(folder):
    drains = int(round(TOP / DRAIN_STEP)) + 1
    gates = int(round(TOP / GATE_STEP)) + 1
    rails = int(round(TOP / RAIL_STEP)) + 1
    grid = read_columns(folder / "array_grid.txt", drains * gates)
    rail = read_columns(folder / "array_rail.txt", rails)
    ramp = read_columns(folder / "array_ramp.txt")
    miller = read_columns(folder / "array_miller.txt")

    drain_grid = np.round(np.arange(drains) * DRAIN_STEP, 6)
    gate_grid = np.round(np.arange(gates) * GATE_STEP, 6)
    if not np.allclose(grid[:drains, 0], drain_grid):
        raise MeasureError("array_grid.txt: the drain sweep is not the inner loop")
    current = -grid[:, 1].reshape(gates, drains)
    slope = 5.0 / 100e-9
    capacitance = -float(np.interp(50e-9, ramp[:, 0], ramp[:, 1])) / slope
    # gate at 1 V, drain from 2.5 to 5 V: the array in saturation as on release
    late = miller[:, 0] >= 50e-9
    miller_capacitance = float(np.mean(miller[late, 1])) / slope
    return {"drain_grid": drain_grid.tolist(), "gate_grid": gate_grid.tolist(),
            "array_current": current.tolist(), "rail_grid": np.round(rail[:, 0], 6).tolist(),
            "rail_current": (-rail[:, 1]).tolist(), "ip_capacitance": capacitance,
            "miller_capacitance": miller_capacitance}


# BENCH

def extract(folder):
    run(folder, "detector", detector_deck(), ["detector.raw"])
    run(folder, "latch", latch_deck(), ["latch.raw"])
    run(folder, "driver", driver_deck(), ["driver.raw"])
    run(folder, "array", array_deck(), ["array_grid.txt", "array_rail.txt", "array_ramp.txt", "array_miller.txt"])
    run(folder, "tlp", tlp_deck(), ["tlp.raw"])

    detector = detector_figures(figures.read_raw(folder / "detector.raw"))
    latch = latch_figures(figures.read_raw(folder / "latch.raw"))
    set_lag, reset_lag, least_supply = latch
    driver = driver_figures(figures.read_raw(folder / "driver.raw"), set_lag)
    array = array_figures(folder)
    transistor = figures.tlp(figures.read_raw(folder / "tlp.raw"))

    raw = dict(detector)
    raw["set_lag"] = set_lag
    raw["reset_lag"] = reset_lag
    raw["set_supply"] = least_supply
    raw["driver_delay"] = driver["driver_delay"]
    raw["rise_delay"] = driver["rise_delay"]
    raw["release_rails"] = list(DRIVER_RAILS.values())
    raw["release_gate"] = RELEASE_GATE.tolist()
    raw["release_delay"] = driver["release_delay"]
    raw["release_current"] = driver["release_current"]
    raw["gate_capacitance"] = driver["gate_capacitance"]
    raw.update(array)
    return model.parameters_from_dict(raw), transistor["vdd5_peak_v"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, transistor_peak = extract(folder)
    except (SimulationError, MeasureError, model.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model.save_parameters(parameters, folder / "model_parameters.json")

    model_peak = model.peak_rail(parameters, model.tlp_source(1.0))
    step = model.step_response(parameters)
    clamp = model.Clamp(parameters)
    release_index = int(np.argmin(np.abs(np.array(parameters.release_gate) - 2.75)))
    printed = {
        "peak_error_pct": model.peak_error_pct(model_peak, transistor_peak),
        "peak_model_v": model_peak,
        "peak_transistor_v": transistor_peak,
        "tau_us": parameters.tau * 1e6,
        "forward_v": parameters.forward,
        "set_supply_v": parameters.set_supply,
        **{f"set_lag_{suffix}_v": lag for suffix, lag in zip(LATCH_SWEEPS, parameters.set_lag)},
        **{f"reset_lag_{suffix}_v": lag for suffix, lag in zip(LATCH_SWEEPS, parameters.reset_lag)},
        "driver_delay_ns": parameters.driver_delay[-1] * 1e9,
        "rise_delay_ns": parameters.rise_delay * 1e9,
        "release_current_ua": parameters.release_current[-1][release_index] * 1e6,
        "gate_capacitance_pf": parameters.gate_capacitance[-1][release_index] * 1e12,
        "miller_capacitance_pf": parameters.miller_capacitance * 1e12,
        "on_resistance_ohm": clamp.on_resistance(),
        "on_time_ns": step["on_time"] * 1e9,
        "release_us": step["release"] * 1e6,
        "step_sets": step["sets"],
        "slowest_firing_ramp_us": model.slowest_firing_ramp(parameters) * 1e6,
        "hbm_peak_v": model.peak_rail(parameters, model.HumanBody(2000.0), duration=400e-9, step=50e-12),
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
