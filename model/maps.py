import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import clamp_model as model  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RAMP_TIMES = np.logspace(math.log10(10e-9), math.log10(100e-6), 81)
PERIODS = np.logspace(math.log10(100e-9), math.log10(10e-6), 21)
CONDUCTING = 1e-3             # A, a transistor point that conducts without a set
SPREAD = {"tt": 1.0, "ss_cold": 0.87, "ff_hot": 1.15}   # corners' points drawn side by side


class MapError(Exception):
    pass


# INPUTS

def parameters_path(build, corner):
    return Path(build) / corner / "spec" / "model" / corner / "model_parameters.json"


def read_transistor_points(path):
    """Rows of the transistor runs, with numbers parsed; every row must have run."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MapError(f"cannot read {path}: {error}")
    rows = list(csv.DictReader(lines))
    if not rows:
        raise MapError(f"{path}: no points")
    points = []
    for row in rows:
        if row.get("status") != "ok":
            raise MapError(f"{path}: point {row} did not run")
        try:
            points.append({
                "kind": row["kind"], "corner": row["corner"],
                "ramp_time": float(row["ramp_time_s"]) if row["ramp_time_s"] else None,
                "amplitude": float(row["amplitude_v"]) if row["amplitude_v"] else None,
                "period": float(row["period_s"]) if row["period_s"] else None,
                "sets": int(row["sets"]),
                "fire_vdd5": float(row["fire_vdd5_v"]) if row["fire_vdd5_v"] else None,
                "peak": float(row["peak_channel_a"]),
            })
        except (KeyError, ValueError) as error:
            raise MapError(f"{path}: unreadable row {row}: {error}")
    return points


# COMPARISON

def outcome(point):
    if point["sets"] > 0:
        return "set"
    return "conducts" if point["peak"] > CONDUCTING else "quiet"


def compare_ramps(parameters, points):
    """Each transistor ramp beside the model's answer at the same ramp time."""
    rows = []
    for point in points:
        fires, rail = model.ramp_fires(parameters, point["ramp_time"])
        error = None
        if fires and point["fire_vdd5"] is not None:
            error = rail - point["fire_vdd5"]
        rows.append({"ramp_time": point["ramp_time"], "transistor": outcome(point),
                     "transistor_vdd5": point["fire_vdd5"], "model": "set" if fires else "quiet",
                     "model_vdd5": rail, "error_v": error, "peak": point["peak"]})
    return rows


def compare_trains(parameters, points):
    rows = []
    for point in points:
        pulse = model.train_fires(parameters, point["amplitude"], point["period"])
        rows.append({"amplitude": point["amplitude"], "period": point["period"],
                     "transistor": outcome(point), "model": "set" if pulse else "quiet", "peak": point["peak"]})
    return rows


def agreement(rows):
    """Points where the model's set agrees with the transistors firing (a set, or conduction
    without one), and the worst error in VDD5 at the set."""
    agree = sum((row["model"] == "set") == (row["transistor"] != "quiet") for row in rows)
    errors = [abs(row["error_v"]) for row in rows if row.get("error_v") is not None]
    return agree, len(rows), max(errors) if errors else None


# PLOTS

def canvas():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(8, 5), dpi=100)


def finish(figure, axes, path, xlabel, ylabel, title):
    import matplotlib.pyplot as plt
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

def plot_ramps(results, path):
    figure, axes = canvas()
    for corner, (parameters, rows) in results.items():
        firing = [model.ramp_fires(parameters, time) for time in RAMP_TIMES]
        times = [time * 1e6 for time, (fires, _) in zip(RAMP_TIMES, firing) if fires]
        rails = [rail for fires, rail in firing if fires]
        axes.plot(times, rails, color=COLOURS[corner], label=f"model {corner}")
        for row in rows:
            time = row["ramp_time"] * 1e6 * SPREAD[corner]
            if row["transistor"] == "set":
                axes.plot(time, row["transistor_vdd5"], "o", color=COLOURS[corner])
            else:
                marker = "s" if row["transistor"] == "conducts" else "x"
                axes.plot(time, 0.2, marker, color=COLOURS[corner])
    axes.set_xscale("log")
    axes.set_ylim(0, 2.5)
    finish(figure, axes, path, "ramp time, 0 to 5.5 V (us)", "VDD5 when the latch sets (V)",
           "Power-up ramps: lines model, dots transistor sets, x quiet, squares conducting without a set")


def plot_trains(results, path):
    figure, axes = canvas()
    for corner, (parameters, rows) in results.items():
        thresholds = [model.smallest_firing_amplitude(parameters, period) for period in PERIODS]
        axes.plot(PERIODS * 1e6, thresholds, color=COLOURS[corner], label=f"model {corner}: least amplitude that sets")
        for row in rows:
            marker = {"set": "o", "conducts": "s", "quiet": "x"}[row["transistor"]]
            axes.plot(row["period"] * 1e6 * SPREAD[corner], row["amplitude"], marker, color=COLOURS[corner],
                      fillstyle="none")
    axes.set_xscale("log")
    finish(figure, axes, path, "period of the train (us)", "pulse amplitude above 5.5 V (V)",
           "Glitch trains, 2 ns edges: transistor points x quiet, squares conducting without a set, dots sets")


def plot_zaps(build, parameters, path):
    """The model's 1 A TLP beside the transistors', from each corner's model run."""
    figure, axes = canvas()
    for corner in CORNERS:
        try:
            data = figures.read_raw(parameters_path(build, corner).parent / "tlp.raw")
        except figures.MeasureError as error:
            raise MapError(str(error))
        axes.plot(data["time"] * 1e9, data["v(vdd5)"], color=COLOURS[corner], label=f"transistors {corner}")
        response = model.simulate(parameters[corner], model.tlp_source(1.0), 200e-9, 50e-12)
        axes.plot(response.time * 1e9, response.rail, color=COLOURS[corner], linestyle="--",
                  label=f"model {corner}")
    finish(figure, axes, path, "time (ns)", "VDD5 (V)", "1 A TLP into the unpowered rail (50 ohm, 10 ns rise, 100 ns)")


# REPORT

def number(value, scale=1.0, digits=3):
    return "" if value is None else f"{value * scale:.{digits}g}"


def write_tables(results, path):
    lines = ["Generated by model/maps.py from the model bench's parameters and the transistor points.", ""]
    for corner, (parameters, ramps, trains) in results.items():
        slowest = model.slowest_firing_ramp(parameters)
        level = model.hbm_level(parameters)
        lines.append(f"{corner}: model slowest firing ramp {slowest * 1e6:.2f} us, "
                     f"HBM level at which VDD5 reaches 7.0 V {number(level, 1e-3)} kV")
        lines.append("")
        lines.append("| ramp time (us) | transistor | VDD5 at set (V) | model | VDD5 at set (V) | peak channel (A) |")
        lines.append("|---|---|---|---|---|---|")
        for row in ramps:
            lines.append(f"| {number(row['ramp_time'], 1e6)} | {row['transistor']} | {number(row['transistor_vdd5'])} "
                         f"| {row['model']} | {number(row['model_vdd5'])} | {number(row['peak'])} |")
        lines.append("")
        lines.append("| amplitude (V) | period (us) | transistor | model | peak channel (A) |")
        lines.append("|---|---|---|---|---|")
        for row in trains:
            lines.append(f"| {number(row['amplitude'])} | {number(row['period'], 1e6)} | {row['transistor']} "
                         f"| {row['model']} | {number(row['peak'])} |")
        agree_ramps, count_ramps, worst = agreement(ramps)
        agree_trains, count_trains, _ = agreement(trains)
        lines.append("")
        lines.append(f"Ramps: the model's set and the transistors' firing agree at {agree_ramps} of {count_ramps} points, "
                     f"largest error in VDD5 at the set {number(worst)} V. Trains: {agree_trains} of {count_trains}.")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build" / "model"))
    parser.add_argument("--points", default=str(ROOT / "doc" / "false_trigger_transistor.csv"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--tables", default=str(ROOT / "doc" / "false_trigger_tables.md"))
    arguments = parser.parse_args(argv)

    try:
        points = read_transistor_points(arguments.points)
        parameters = {corner: model.load_parameters(parameters_path(arguments.build, corner)) for corner in CORNERS}
    except (MapError, model.ParameterError) as error:
        print(f"maps: {error}", file=sys.stderr)
        return 1

    results = {}
    for corner in CORNERS:
        mine = [point for point in points if point["corner"] == corner]
        ramps = compare_ramps(parameters[corner], [point for point in mine if point["kind"] == "ramp"])
        trains = compare_trains(parameters[corner], [point for point in mine if point["kind"] == "train"])
        if not ramps or not trains:
            print(f"maps: no transistor ramps or trains at {corner}", file=sys.stderr)
            return 1
        results[corner] = (parameters[corner], ramps, trains)

    plot_ramps({corner: (found[0], found[1]) for corner, found in results.items()},
               Path(arguments.plots) / "ramp_map.png")
    plot_trains({corner: (found[0], found[2]) for corner, found in results.items()},
                Path(arguments.plots) / "glitch_map.png")
    try:
        plot_zaps(arguments.build, parameters, Path(arguments.plots) / "tlp_model.png")
    except MapError as error:
        print(f"maps: {error}", file=sys.stderr)
        return 1
    write_tables(results, arguments.tables)
    for corner, (parameters_of_corner, ramps, trains) in results.items():
        agree_ramps, count_ramps, worst = agreement(ramps)
        agree_trains, count_trains, _ = agreement(trains)
        print(f"{corner}: slowest firing ramp {model.slowest_firing_ramp(parameters_of_corner) * 1e6:.2f} us, "
              f"ramps agree {agree_ramps}/{count_ramps} (worst VDD5 error {number(worst)} V), "
              f"trains agree {agree_trains}/{count_trains}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
