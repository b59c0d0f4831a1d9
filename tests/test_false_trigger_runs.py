import csv
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import false_trigger_runs as runs  # noqa: E402
from figures import MeasureError  # noqa: E402

UNIT = "i(@m.xdut.xarray.xu{}.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])"


def ramp_run(set_node, channel=None, end=10e-6):
    """VDD5 rising at 0.5 V/us, SET given as a function of VDD5."""
    time = np.linspace(0.0, end, 10001)
    vdd5 = 0.5e6 * time
    if channel is None:
        channel = np.zeros_like(time)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": set_node(time, vdd5)}
    data.update({UNIT.format(unit): channel / 26 for unit in range(1, 27)})
    return data


def high_between(begin, end):
    return lambda time, vdd5: np.where((time >= begin) & (time < end), vdd5, 0.0)


# FIRING VOLTAGE

def test_fire_reads_vdd5_at_the_rise():
    data = ramp_run(high_between(4e-6, 20e-6))
    fire = runs.first_fire(data["time"], data["v(xdut.xcore.set)"], data["v(vdd5)"])
    assert fire == pytest.approx(2.0, abs=0.01)


def test_fire_takes_the_rise_not_the_fall():
    data = ramp_run(high_between(4e-6, 6e-6))
    fire = runs.first_fire(data["time"], data["v(xdut.xcore.set)"], data["v(vdd5)"])
    assert fire == pytest.approx(2.0, abs=0.01)


def test_fire_takes_the_first_of_two_rises():
    data = ramp_run(lambda time, vdd5: np.where((time >= 2e-6) & (time < 3e-6) | (time >= 6e-6), vdd5, 0.0))
    fire = runs.first_fire(data["time"], data["v(xdut.xcore.set)"], data["v(vdd5)"])
    assert fire == pytest.approx(1.0, abs=0.01)


def test_fire_needs_the_margin():
    data = ramp_run(lambda time, vdd5: vdd5 / 2 + 0.05)
    assert runs.first_fire(data["time"], data["v(xdut.xcore.set)"], data["v(vdd5)"]) is None


def test_fire_refuses_set_high_from_the_start():
    data = ramp_run(lambda time, vdd5: np.full_like(time, 1.0))
    with pytest.raises(MeasureError):
        runs.first_fire(data["time"], data["v(xdut.xcore.set)"], data["v(vdd5)"])


# POINT FIGURES

def test_figures_of_a_run_with_two_sets():
    channel = np.zeros(10001)
    channel[3000] = 0.8
    data = ramp_run(lambda time, vdd5: np.where((time >= 2e-6) & (time < 3e-6) | (time >= 6e-6), vdd5, 0.0), channel)
    figures = runs.point_figures(data, 10e-6)
    assert figures["sets"] == 2
    assert figures["fire_vdd5_v"] == pytest.approx(1.0, abs=0.01)
    assert figures["peak_channel_a"] == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [(0.3, 1.2), (1.2, 0.3)])
def test_peak_channel_picks_the_larger(first, second):
    channel = np.zeros(10001)
    channel[2000], channel[8000] = first, second
    figures = runs.point_figures(ramp_run(lambda time, vdd5: np.zeros_like(time), channel), 10e-6)
    assert figures["peak_channel_a"] == pytest.approx(1.2)
    assert figures["sets"] == 0
    assert figures["fire_vdd5_v"] is None


def test_run_short_of_its_window_fails():
    with pytest.raises(MeasureError):
        runs.point_figures(ramp_run(lambda time, vdd5: np.zeros_like(time), end=8e-6), 10e-6)


def test_missing_set_vector_fails():
    data = ramp_run(lambda time, vdd5: np.zeros_like(time))
    del data["v(xdut.xcore.set)"]
    with pytest.raises(MeasureError):
        runs.point_figures(data, 10e-6)


# RUN FOLDERS

def test_folder_without_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.measure_folder(str(tmp_path), "ft_ramp", 1e-6)


def test_folder_with_garbled_raw_fails(tmp_path):
    run = tmp_path / "spec" / "ft_ramp" / "tt_ramp_time_1u"
    run.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "garbled_value.txt"), run / "ft_ramp.raw")
    with pytest.raises(MeasureError):
        runs.measure_folder(str(tmp_path), "ft_ramp", 1e-6)


# POINTS AND TABLE

def test_points_and_windows():
    found = runs.points()
    assert sum(point["kind"] == "ramp" for point in found) == 27
    assert sum(point["kind"] == "train" for point in found) == 45
    assert runs.window({"kind": "ramp", "at": {"ramp_time": "100u"}}) == pytest.approx(110e-6)
    assert runs.window({"kind": "train", "at": {"amplitude": "1.0", "period": "10u"}}) == pytest.approx(90e-6)


def test_seconds_reads_suffixes():
    assert runs.seconds("300n") == pytest.approx(3e-7)
    assert runs.seconds("100u") == pytest.approx(1e-4)
    assert runs.seconds("0.5") == 0.5
    with pytest.raises(ValueError):
        runs.seconds("1x")


def test_table_keeps_failed_points(tmp_path):
    results = [
        {"kind": "ramp", "corner": "tt", "at": {"ramp_time": "50n"}, "sets": 1, "fire_vdd5_v": 1.31,
         "peak_channel_a": 1.22, "status": "ok"},
        {"kind": "train", "corner": "ff_hot", "at": {"amplitude": "0.25", "period": "100n"}, "status": "failed"},
    ]
    path = tmp_path / "points.csv"
    runs.write_csv(str(path), results, ["tt", "ff_hot"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by sweeps/false_trigger_runs.py")
    rows = list(csv.DictReader(lines[1:]))
    assert rows[0] == {"kind": "ramp", "corner": "tt", "ramp_time_s": "5e-08", "amplitude_v": "", "period_s": "",
                       "sets": "1", "fire_vdd5_v": "1.31", "peak_channel_a": "1.22", "status": "ok"}
    assert rows[1]["status"] == "failed"
    assert rows[1]["period_s"] == "1e-07"
    assert rows[1]["sets"] == rows[1]["fire_vdd5_v"] == rows[1]["peak_channel_a"] == ""


# SWEEP

def test_failed_simulation_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(runs.subprocess, "run", lambda *args, **kwargs: runs.subprocess.CompletedProcess(args, 1))
    point = {"kind": "ramp", "corner": "tt", "at": {"ramp_time": "50n"}}
    assert runs.run_point(point, str(tmp_path))["status"] == "failed"


def test_sweep_writes_every_point_then_fails(tmp_path, monkeypatch):
    def fake(point, work):
        failed = point["corner"] == "ss_cold" and point["kind"] == "ramp" and point["at"]["ramp_time"] == "1u"
        if failed:
            return {**point, "status": "failed"}
        return {**point, "sets": 0, "fire_vdd5_v": None, "peak_channel_a": 1e-6, "status": "ok"}

    monkeypatch.setattr(runs, "run_point", fake)
    out = tmp_path / "points.csv"
    assert runs.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 1
    rows = list(csv.DictReader(out.read_text().splitlines()[1:]))
    assert len(rows) == 72
    assert [row["status"] for row in rows].count("failed") == 1
