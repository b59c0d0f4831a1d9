#!/usr/bin/env python3
import argparse
import csv
import glob
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from figures import MeasureError, channel_current, count_sets, read_raw, vector  # noqa: E402
from transistor_sweeps import si_value as seconds  # noqa: E402

CONFIG = "sweeps/false_trigger.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RAMP_TIMES = ["50n", "300n", "1u", "2u", "3u", "4u", "6u", "10u", "100u"]
AMPLITUDES = ["0.25", "0.5", "1.0", "1.5", "2.0"]
PERIODS = ["100n", "1u", "10u"]
JOBS = 3

# SET counts as risen once it is 0.1 V above VDD5/2, the entry level of
# count_sets, so a point with no set event has no firing voltage.
SET_MARGIN = 0.1

# the train deck's rail: 20 us up, 10 us settled, five pulses, 10 us after
TRAIN_START = 30e-6
PULSES = 5
TAIL = 10e-6

COLUMNS = ["kind", "corner", "ramp_time_s", "amplitude_v", "period_s", "sets", "fire_vdd5_v", "peak_channel_a", "status"]


# POINTS

def points(corners=CORNERS, kinds=("ramp", "train")):
    found = []
    for corner in corners:
        if "ramp" in kinds:
            for ramp_time in RAMP_TIMES:
                found.append({"kind": "ramp", "corner": corner, "at": {"ramp_time": ramp_time}})
        if "train" in kinds:
            for period in PERIODS:
                for amplitude in AMPLITUDES:
                    found.append({"kind": "train", "corner": corner, "at": {"amplitude": amplitude, "period": period}})
    return found


def window(point):
    """Length of the point's run, as its deck sets it."""
    if point["kind"] == "ramp":
        return seconds(point["at"]["ramp_time"]) + 10e-6
    return TRAIN_START + PULSES * seconds(point["at"]["period"]) + TAIL


def folder(work, point):
    tag = "_".join(f"{name}_{value}" for name, value in point["at"].items())
    return os.path.join(work, point["kind"], point["corner"], tag)


# MEASURES

def first_fire(time, set_node, vdd5, margin=SET_MARGIN):
    """VDD5 at the first rise of SET through VDD5/2 + margin, None if it never rises."""
    difference = set_node - vdd5 / 2 - margin
    if difference[0] > 0:
        raise MeasureError("SET starts above VDD5/2")
    rises = np.nonzero((difference[:-1] <= 0) & (difference[1:] > 0))[0]
    if rises.size == 0:
        return None
    index = rises[0]
    share = -difference[index] / (difference[index + 1] - difference[index])
    return float(vdd5[index] + share * (vdd5[index + 1] - vdd5[index]))


def point_figures(data, length):
    time = vector(data, "time")
    if time[-1] < length * (1 - 1e-6):
        raise MeasureError(f"run ends at {time[-1]:.4g} s, short of {length:.4g} s")
    vdd5 = vector(data, "v(vdd5)")
    set_node = vector(data, "v(xdut.xcore.set)")
    return {
        "sets": count_sets(set_node - vdd5 / 2, SET_MARGIN),
        "fire_vdd5_v": first_fire(time, set_node, vdd5),
        "peak_channel_a": float(np.max(channel_current(data))),
    }


def measure_folder(out, bench, length):
    raws = glob.glob(os.path.join(out, "spec", bench, "*", f"{bench}.raw"))
    if len(raws) != 1:
        raise MeasureError(f"expected one {bench}.raw under {out}, found {len(raws)}")
    return point_figures(read_raw(raws[0]), length)


# RUNS

def run_point(point, work):
    out = folder(work, point)
    bench = f"ft_{point['kind']}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", point["corner"], "--out", out]
    for name, value in point["at"].items():
        command += ["--at", f"{name}={value}"]
    try:
        os.makedirs(out, exist_ok=True)
        with open(out + ".log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasureError(f"signoff sim exited with {result.returncode}")
        return {**point, **measure_folder(out, bench, window(point)), "status": "ok"}
    except (MeasureError, OSError) as error:
        print(f"{bench} {point['corner']} {point['at']}: {error}", file=sys.stderr)
        return {**point, "status": "failed"}


def number(value):
    return "" if value is None else f"{value:.6g}"


def row(result):
    at = result["at"]
    return {
        "kind": result["kind"],
        "corner": result["corner"],
        "ramp_time_s": number(seconds(at["ramp_time"])) if "ramp_time" in at else "",
        "amplitude_v": number(float(at["amplitude"])) if "amplitude" in at else "",
        "period_s": number(seconds(at["period"])) if "period" in at else "",
        "sets": str(result["sets"]) if "sets" in result else "",
        "fire_vdd5_v": number(result.get("fire_vdd5_v")),
        "peak_channel_a": number(result.get("peak_channel_a")),
        "status": result["status"],
    }


def write_csv(path, results, corners):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by sweeps/false_trigger_runs.py from signoff sim {CONFIG} at {' '.join(corners)} "
                     "with the trigger core extracted (C only) and the clamp array schematic\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for result in results:
            writer.writerow(row(result))


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor points of the false-trigger maps")
    parser.add_argument("--out", default="doc/false_trigger_transistor.csv")
    parser.add_argument("--work", default="build/false_trigger")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--kind", action="append", choices=["ramp", "train"])
    options = parser.parse_args(argv)
    corners = options.corner or CORNERS
    kinds = options.kind or ["ramp", "train"]

    work = os.path.join(ROOT, options.work)
    todo = points(corners, kinds)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda point: run_point(point, work), todo))

    write_csv(os.path.join(ROOT, options.out), results, corners)
    failed = [result for result in results if result["status"] != "ok"]
    print(f"{len(results) - len(failed)} of {len(results)} points ok, written to {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
