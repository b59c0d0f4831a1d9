import csv
import glob
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

SCRIPT = "sweeps/transistor_sweeps.py"
CONFIG = "sweeps/transistor_sweeps.toml"
WORK = "build/sweeps"
TABLE = "doc/transistor_sweeps.csv"
PLOTS = "doc/plots"
JOBS = 3

CORNERS = {"tt": 27, "ss_cold": -40, "ff_hot": 105}
DECOUPLING = ["1n", "3.3n", "10n", "33n", "100n", "330n", "1u"]
LIMITS = ["10m", "30m", "100m", "300m", "1"]
LIMITED_DECOUPLING = ["1n", "47n", "1u"]
SETTLE = "10u"
LONG_SETTLE = "100u"
RAIL_UP_V = 5.45

# TLP ladder: 0.25 A per level into 50 ohm, nominal at 7 V
LADDER_STEP_A = 0.25
LADDER_LEVELS = 40
CLAMP_LIMIT_V = 7.0
LADDER_TEMPS = [("tt", 27), ("ss_cold", -40), ("ff_hot", 105), ("ss_cold", 105)]
FLAT_WINDOW = (70e-9, 90e-9)

COLUMNS = [
    "sweep", "corner", "temp_c", "decoupling_f", "supply_limit_a", "level", "open_circuit_v", "status",
    "window_us", "sets", "on_time_ns", "release_us", "clamp_peak_a", "held_at_end", "rail_up", "rise_us",
    "vdd5_peak_v", "vdd5_flat_v", "channel_flat_a", "pin_flat_a",
    "vdd5_low_v", "vdd5_min_v", "pin_current_a", "channel_current_a", "supply_current_a",
    "pin_at_limit_a", "channel_at_limit_a", "run", "error",
]

SI = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class SweepError(Exception):
    pass


def si_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pnum]?)", text)
    if not match:
        raise SweepError(f"unreadable value {text}")
    return float(match.group(1)) * SI[match.group(2)]


# MEASURES

def flat_top(time, source):
    """Begin and end of the flat top of a pulse of either sign, at 99 % of its extreme."""
    extreme = source[np.argmax(np.abs(source))]
    if extreme == 0:
        raise MeasureError("the pulse source never leaves 0 V")
    flat = np.nonzero(source / extreme >= 0.99)[0]
    if flat.size < 2 or np.any(np.diff(flat) != 1):
        raise MeasureError("the pulse has no single flat top")
    return time[flat[0]], time[flat[-1]]


def end_of_flat_top(time, signal, source):
    """Mean over the last tenth of the flat top, as the sign-off TLP bench takes its current."""
    begin, end = flat_top(time, source)
    return figures.window_mean(time, signal, end - 0.1 * (end - begin), end)


def supply_step(data):
    time = figures.vector(data, "time")
    channel = figures.channel_current(data)
    result = figures.step(data)
    result["clamp_peak_a"] = float(np.max(channel))
    result["held_at_end"] = int(channel[-1] > 1e-3)
    result["window_us"] = float(time[-1]) * 1e6
    up = np.nonzero(figures.vector(data, "v(vdd5)") >= RAIL_UP_V)[0]
    result["rail_up"] = int(up.size > 0)
    if up.size:
        result["rise_us"] = float(time[up[0]]) * 1e6
    return result


def tlp_level(data):
    time = figures.vector(data, "time")
    begin, end = FLAT_WINDOW
    return {
        "vdd5_peak_v": figures.peak(data, "v(vdd5)"),
        "vdd5_flat_v": figures.window_mean(time, figures.vector(data, "v(vdd5)"), begin, end),
        "channel_flat_a": figures.window_mean(time, figures.channel_current(data), begin, end),
        "pin_flat_a": figures.window_mean(time, -figures.vector(data, "i(vtlp)"), begin, end),
    }


def powered_zap(data):
    time = figures.vector(data, "time")
    source = figures.vector(data, "v(tlp)")
    vdd5 = figures.vector(data, "v(vdd5)")
    difference = figures.vector(data, "v(xdut.xcore.set)") - vdd5 / 2
    begin, _ = flat_top(time, source)
    return {
        "vdd5_peak_v": float(np.max(vdd5)),
        "vdd5_low_v": float(np.min(vdd5[time >= begin - 10e-9])),  # from the start of the rise
        "channel_current_a": end_of_flat_top(time, figures.channel_current(data), source),
        "pin_current_a": end_of_flat_top(time, -figures.vector(data, "i(vtlp)"), source),
        "supply_current_a": end_of_flat_top(time, -figures.vector(data, "i(vvdd5)"), source),
        "sets": figures.count_sets(difference, 0.1),
    }


def reverse_zap(data):
    time = figures.vector(data, "time")
    source = figures.vector(data, "v(tlp)")
    return {
        "vdd5_min_v": float(np.min(figures.vector(data, "v(vdd5)"))),
        "pin_current_a": end_of_flat_top(time, -figures.vector(data, "i(vtlp)"), source),
    }


MEASURES = {
    "rail_capacitance": supply_step,
    "current_limited": supply_step,
    "tlp_ladder": tlp_level,
    "powered_zap": powered_zap,
    "reverse_zap": reverse_zap,
}


def current_at_limit(currents, peaks, limit):
    """Current at which the peak first reaches limit, linear between the levels on either side."""
    currents = np.asarray(currents, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if currents.shape != peaks.shape or currents.size < 2:
        raise MeasureError("a ladder needs as many currents as peaks, and two levels at least")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(peaks))):
        raise MeasureError("a ladder value is not finite")
    reached = np.nonzero(peaks >= limit)[0]
    if reached.size == 0:
        raise MeasureError(f"no level reaches {limit:g} V")
    index = reached[0]
    if index == 0:
        raise MeasureError(f"the first level already reaches {limit:g} V")
    if np.any(np.diff(currents[:index + 1]) <= 0):
        raise MeasureError("the ladder current does not rise from level to level")
    below, above = index - 1, index
    share = (limit - peaks[below]) / (peaks[above] - peaks[below])
    return float(currents[below] + share * (currents[above] - currents[below]))


# RUNS

def parse_figures(text):
    result = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise SweepError(f"unparsed line in the figures: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SweepError(f"unparsed value in the figures: {line.strip()}")
        if not math.isfinite(value):
            raise SweepError(f"value that is not finite: {line.strip()}")
        result[match.group(1)] = value
    if not result:
        raise SweepError("no figures")
    return result


def simulate(bench, corner, at, folder):
    """One signoff sim run; returns its run folder and figures, or raises SweepError."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted(glob.glob(os.path.join(ROOT, folder, "spec", bench, "*", "")))
    run = os.path.relpath(runs[0], ROOT).rstrip("/") if len(runs) == 1 else folder
    if result.returncode != 0:
        said = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith(bench) or "ERROR" in line]
        raise SweepError((said[-1] if said else f"signoff sim exited with {result.returncode}"), run)
    if len(runs) != 1:
        raise SweepError(f"expected one run folder under {folder}, found {len(runs)}", run)
    try:
        with open(os.path.join(ROOT, run, "post.log")) as handle:
            return run, parse_figures(handle.read())
    except OSError as error:
        raise SweepError(f"no figures: {error}", run)
    except SweepError as error:
        raise SweepError(str(error), run)


def point(sweep, bench, corner, temp, at, label, **fields):
    """Run one point and return its row, failed or not."""
    row = {"sweep": sweep, "corner": corner, "temp_c": temp, **fields}
    if temp != CORNERS[corner]:
        at = {**at, "temp": temp}
    folder = f"{WORK}/{sweep}/{corner}_{temp}/{label}"
    try:
        run, result = simulate(bench, corner, at, folder)
        row.update(result)
        row.update(status="ok", run=run)
    except SweepError as error:
        row.update(status="failed", error=error.args[0], run=error.args[1] if len(error.args) > 1 else folder)
    report(row)
    return row


def report(row):
    where = " ".join(f"{name}={row[name]:g}" for name in ("decoupling_f", "supply_limit_a", "open_circuit_v") if name in row)
    shown = {name: row[name] for name in COLUMNS[COLUMNS.index("window_us"):COLUMNS.index("run")] if name in row}
    text = ", ".join(f"{name}={value:.4g}" for name, value in shown.items())
    print(f"{row['sweep']} {row['corner']} {row['temp_c']} C {where}: {row['status']} {text} {row.get('error', '')}",
          flush=True)


# SWEEPS

def check_window(row, window):
    """The run must span its window, which shows that the deck took the swept values."""
    if row["status"] == "ok" and abs(row["window_us"] - window * 1e6) > 1e-3 * window * 1e6:
        row.update(status="failed", error=f"the run spans {row['window_us']:.4g} us, not {window * 1e6:.4g} us")
    return row


def rail_window(capacitance):
    """Five time constants of 10 ohm and the decoupling for the rail, 10 us for the clamp, 12 us at least."""
    return max(12e-6, 5 * 10 * capacitance + 10e-6)


def limited_window(capacitance, current, settle):
    """The rail's rise at the limit, then time to settle."""
    return capacitance * 5.5 / current + settle


def rail_point(corner, decoupling):
    capacitance = si_value(decoupling)
    window = rail_window(capacitance)
    row = point("rail_capacitance", "rail_capacitance", corner, CORNERS[corner],
                {"decoupling": decoupling, "window": f"{window:.6g}"}, decoupling, decoupling_f=capacitance)
    return [check_window(row, window)]


def limited_point(corner, limit, decoupling):
    """One point, and the same point again with a longer settle if the clamp still holds the rail."""
    capacitance, current = si_value(decoupling), si_value(limit)
    rows = []
    for sweep, settle in (("current_limited", SETTLE), ("current_limited_long", LONG_SETTLE)):
        window = limited_window(capacitance, current, si_value(settle))
        row = point(sweep, "current_limited", corner, CORNERS[corner],
                    {"supply_limit": current, "decoupling": decoupling, "window": f"{window:.6g}"},
                    f"{limit}A_{decoupling}", decoupling_f=capacitance, supply_limit_a=current)
        rows.append(check_window(row, window))
        if row["status"] != "ok" or (row["rail_up"] and not row["held_at_end"]):
            break
    return rows


def ladder(corner, temp):
    """Levels up to the first whose VDD5 peak reaches the limit, then the current there."""
    rows = []
    for level in range(1, LADDER_LEVELS + 1):
        open_circuit = CLAMP_LIMIT_V + 50 * LADDER_STEP_A * level
        row = point("tlp_ladder", "tlp_ladder", corner, temp, {"open_circuit": f"{open_circuit:g}"},
                    f"level_{level:02d}", level=level, open_circuit_v=open_circuit)
        rows.append(row)
        if row["status"] != "ok" or row["vdd5_peak_v"] >= CLAMP_LIMIT_V:
            break

    summary = {"sweep": "tlp_ladder_limit", "corner": corner, "temp_c": temp, "status": "ok"}
    done = [row for row in rows if row["status"] == "ok"]
    try:
        if len(done) != len(rows):
            raise MeasureError("a level failed")
        peaks = [row["vdd5_peak_v"] for row in done]
        summary["pin_at_limit_a"] = current_at_limit([row["pin_flat_a"] for row in done], peaks, CLAMP_LIMIT_V)
        summary["channel_at_limit_a"] = current_at_limit([row["channel_flat_a"] for row in done], peaks,
                                                         CLAMP_LIMIT_V)
    except MeasureError as error:
        summary.update(status="failed", error=f"{error} (after {len(rows)} levels)")
    report(summary)
    return rows + [summary]


def zap_point(sweep, corner):
    return [point(sweep, sweep, corner, CORNERS[corner], {}, "run")]


def sweep_jobs():
    """Every job, the longest first, so that three workers finish together."""
    jobs = [(rail_point, corner, "1u") for corner in CORNERS]
    jobs += [(limited_point, corner, "10m", "1u") for corner in CORNERS]
    jobs += [(ladder, corner, temp) for corner, temp in LADDER_TEMPS]
    jobs += [(rail_point, corner, decoupling) for decoupling in DECOUPLING[:-1] for corner in CORNERS]
    jobs += [(limited_point, corner, limit, decoupling) for limit in LIMITS for decoupling in LIMITED_DECOUPLING
             for corner in CORNERS if (limit, decoupling) != ("10m", "1u")]
    jobs += [(zap_point, sweep, corner) for sweep in ("powered_zap", "reverse_zap") for corner in CORNERS]
    return jobs


def order(row):
    sweeps = ["rail_capacitance", "current_limited", "current_limited_long", "tlp_ladder", "tlp_ladder_limit",
              "powered_zap", "reverse_zap"]
    corners = list(CORNERS)
    return (sweeps.index(row["sweep"]), corners.index(row["corner"]), row["temp_c"],
            row.get("supply_limit_a", 0), row.get("decoupling_f", 0), row.get("level", 0))


def write_table(rows):
    path = os.path.join(ROOT, TABLE)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {SCRIPT} (make transistor-sweeps), do not edit\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_cell(row.get(name, "")) for name in COLUMNS})


def format_cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def read_table():
    with open(os.path.join(ROOT, TABLE)) as handle:
        if not handle.readline().startswith("# generated by"):
            raise SweepError(f"{TABLE} has no generated-by line")
        rows = []
        for row in csv.DictReader(handle):
            for name, value in row.items():
                if value and name not in ("sweep", "corner", "status", "run", "error"):
                    row[name] = float(value)
            rows.append({name: value for name, value in row.items() if value != ""})
    return rows


# PLOTS

def select(rows, sweep, **match):
    def agrees(value, wanted):
        if isinstance(wanted, str) or value is None:
            return value == wanted
        return math.isclose(value, wanted, rel_tol=1e-6)

    return [row for row in rows if row["sweep"] == sweep and row["status"] == "ok"
            and all(agrees(row.get(name), value) for name, value in match.items())]


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
NOTE = "extracted trigger core, schematic array; signoff sim; drawn by sweeps/transistor_sweeps.py (make transistor-sweeps)"


def supply_panels(plt, rows, sweep, series, xname, xscale, xlabel, title, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    panels = [("on_time_ns", "on-time above 100 mA (ns)"), ("release_us", "release below 1 mA (us)"),
              ("clamp_peak_a", "peak channel current (A)"), ("sets", "latch set events")]
    for (name, label), axis in zip(panels, axes.flat):
        for corner, match, style in series:
            points = sorted(select(rows, sweep, corner=corner, **match), key=lambda row: row[xname])
            axis.plot([row[xname] * xscale for row in points], [row[name] for row in points], marker="o",
                      markersize=3, color=COLOURS[corner], **style)
            held = [row for row in points if row["held_at_end"]]
            axis.plot([row[xname] * xscale for row in held], [row[name] for row in held], linestyle="none",
                      marker="o", markersize=9, markerfacecolor="none", color="black")
        axis.set_ylabel(label, fontsize=8)
        axis.set_xscale("log")
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel(xlabel, fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.005, NOTE, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def ladder_plot(plt, rows, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5))
    for corner, temp in LADDER_TEMPS:
        points = sorted(select(rows, "tlp_ladder", corner=corner, temp_c=temp), key=lambda row: row["level"])
        style = {"color": COLOURS[corner], "linestyle": "--" if temp != CORNERS[corner] else "-"}
        label = f"{corner}, {temp:g} C"
        left.plot([row["vdd5_flat_v"] for row in points], [row["channel_flat_a"] for row in points], marker="o",
                  markersize=3, label=f"{label}, channel", **style)
        left.plot([row["vdd5_flat_v"] for row in points], [row["pin_flat_a"] for row in points], marker="x",
                  markersize=3, alpha=0.5, **style)
        right.plot([row["pin_flat_a"] for row in points], [row["vdd5_peak_v"] for row in points], marker="o",
                   markersize=3, label=label, **style)
    left.set_xlabel("VDD5, mean of 70 to 90 ns (V)", fontsize=8)
    left.set_ylabel("current, mean of 70 to 90 ns (A): o channel, x pin", fontsize=8)
    right.axhline(CLAMP_LIMIT_V, color="black", linewidth=0.8)
    right.set_xlabel("pin current, mean of 70 to 90 ns (A)", fontsize=8)
    right.set_ylabel("VDD5 peak (V)", fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    right.legend(fontsize=7)
    figure.suptitle("TLP ladder, 100 ns, 10 ns rise, 50 ohm, unpowered rail", fontsize=9)
    figure.text(0.01, 0.005, NOTE, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def zap_plot(plt, rows, sweep, traces, title, path):
    figure, axes = plt.subplots(len(traces), 1, figsize=(8, 5), sharex=True)
    for row in select(rows, sweep):
        data = figures.read_raw(os.path.join(ROOT, row["run"], f"{sweep}.raw"))
        time = data["time"]
        begin, _ = flat_top(time, data["v(tlp)"])
        start = begin - 10e-9
        shown = (time >= start - 50e-9) & (time <= start + 400e-9)
        for axis, (label, signals) in zip(axes, traces):
            for signal, style in zip(signals, ["-", "--"]):
                axis.plot((time[shown] - start) * 1e9, signal(data)[shown], color=COLOURS[row["corner"]],
                          linestyle=style, label=f"{row['corner']}, {row['temp_c']:g} C" if style == "-" else None)
            axis.set_ylabel(label, fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("time from the start of the pulse (ns)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.005, NOTE, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw(rows):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = os.path.join(ROOT, PLOTS)
    os.makedirs(folder, exist_ok=True)
    series = [(corner, {}, {"label": corner}) for corner in CORNERS]
    supply_panels(plt, rows, "rail_capacitance", series, "decoupling_f", 1e9, "rail decoupling (nF)",
                  "10 ohm step to 5.5 V, decoupling beside the 100 pF of the rail; "
                  "ringed: clamp still on at the end of the window",
                  os.path.join(folder, "rail_capacitance.png"))

    styles = {"1n": "-", "47n": "--", "1u": ":"}
    series = [(corner, {"decoupling_f": si_value(decoupling)},
               {"label": f"{corner}, {decoupling}F", "linestyle": styles[decoupling]})
              for corner in CORNERS for decoupling in LIMITED_DECOUPLING]
    supply_panels(plt, rows, "current_limited", series, "supply_limit_a", 1e3, "supply limit (mA)",
                  "5.5 V supply with a current limit; 1 nF solid, 47 nF dashed, 1 uF dotted; "
                  "ringed: clamp still on at the end of the window",
                  os.path.join(folder, "current_limited.png"))

    ladder_plot(plt, rows, os.path.join(folder, "tlp_ladder.png"))

    def vdd5(data):
        return data["v(vdd5)"]

    def latch(data):
        return data["v(xdut.xcore.set)"]

    def pin(data):
        return -data["i(vtlp)"]

    zap_plot(plt, rows, "powered_zap",
             [("VDD5 (V)", [vdd5]), ("SET (V)", [latch]), ("A: pin, channel dashed", [pin, figures.channel_current])],
             "1 A TLP onto the powered rail (corner VDD5, VDD18 up)", os.path.join(folder, "powered_zap.png"))
    zap_plot(plt, rows, "reverse_zap", [("VDD5 (V)", [vdd5]), ("pin current (A)", [pin])],
             "-1 A TLP into the unpowered rail", os.path.join(folder, "reverse_zap.png"))


# MAIN

def run_all():
    jobs = sweep_jobs()
    with ThreadPoolExecutor(JOBS) as pool:
        done = list(pool.map(lambda job: job[0](*job[1:]), jobs))
    rows = sorted((row for rows in done for row in rows), key=order)
    write_table(rows)
    failed = [row for row in rows if row["status"] != "ok"]
    try:
        draw(rows)
    except (MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for row in failed:
        print(f"FAILED {row['sweep']} {row['corner']} {row['temp_c']} C: {row.get('error', '')}", file=sys.stderr)
    print(f"{len(rows)} rows, {len(failed)} failed; {TABLE} and the plots in {PLOTS} written")
    return 1 if failed else 0


def main(argv):
    if len(argv) == 3 and argv[1] == "figures":
        return figures.main([f"{SCRIPT} figures", argv[2]], MEASURES)
    if len(argv) == 2 and argv[1] == "plots":
        draw(read_table())
        return 0
    if len(argv) == 1:
        return run_all()
    print(f"usage: {SCRIPT} [figures BENCH | plots]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
