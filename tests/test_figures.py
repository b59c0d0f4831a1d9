import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402


def units(current):
    """Raw vectors for 26 array devices that each carry current / 26."""
    return {f"i(@m.xdut.xarray.xu{unit}.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])": current / 26 for unit in range(1, 27)}


def pulse(time, begin, end, high, low=0.0):
    return np.where((time >= begin) & (time <= end), high, low)


# RAW FILE

def test_raw_reads_names_and_values():
    data = figures.read_raw(os.path.join(CASES, "three_points.txt"))
    assert list(data) == ["time", "v(vdd5)", "i(vvdd5)"]
    assert data["v(vdd5)"][1] == 5.0
    assert data["i(vvdd5)"][2] == -1e-6


@pytest.mark.parametrize("name", ["garbled_value.txt", "cut_short.txt", "wrong_count.txt", "absent.txt"])
def test_raw_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        figures.read_raw(os.path.join(CASES, name))


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        figures.esd_peak({"time": np.arange(3.0)})


def test_channel_needs_every_unit():
    data = units(np.ones(3))
    assert figures.channel_current(data) == pytest.approx(np.ones(3))
    del data["i(@m.xdut.xarray.xu7.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])"]
    with pytest.raises(MeasureError):
        figures.channel_current(data)


def test_main_fails_without_raw(tmp_path):
    script = os.path.join(ROOT, "benches", "figures.py")
    result = subprocess.run([sys.executable, script, "step"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# SIGNALS

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert figures.crossings(time, signal, 0.5, "rise") == pytest.approx([0.25])
    assert figures.crossings(time, signal, 0.5, "fall") == pytest.approx([2.75])


def test_last_above_finds_the_last_crossing():
    time = np.linspace(0, 10e-6, 10001)
    current = pulse(time, 1e-6, 2e-6, 0.3) + pulse(time, 4e-6, 4.5e-6, 5e-3)
    assert figures.last_above(time, current, 1e-3) == pytest.approx(4.5e-6, abs=2e-9)
    assert figures.last_above(time, current * 0.1, 1e-3) == pytest.approx(2e-6, abs=2e-9)


def test_last_above_is_none_without_a_crossing():
    time = np.linspace(0, 1e-6, 101)
    assert figures.last_above(time, np.full(101, 0.9e-3), 1e-3) is None


def test_first_stretch_is_the_first_pulse():
    time = np.linspace(0, 10e-6, 10001)
    current = pulse(time, 1e-6, 1.6e-6, 0.3) + pulse(time, 3e-6, 6e-6, 0.3)
    assert figures.first_stretch_above(time, current, 0.1) == pytest.approx(0.6e-6, abs=2e-9)
    assert figures.first_stretch_above(time, current * 0.2, 0.1) == 0.0


def test_count_sets_ignores_noise_inside_the_margin():
    difference = np.array([0.0, 0.05, -0.05, 2.0, 2.0, 0.05, 2.0, -2.0, 2.0, -2.0])
    assert figures.count_sets(difference, 0.1) == 2


def test_window_mean_and_range():
    time = np.linspace(0, 1.0, 11)
    assert figures.window_mean(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        figures.window_mean(time, time, 0.5, 1.5)


@pytest.mark.parametrize("rise_delay,fall_delay", [(5e-9, 20e-9), (20e-9, 5e-9)])
def test_edge_delays_keep_the_worst_in_either_order(rise_delay, fall_delay):
    time = np.linspace(0, 4e-6, 40001)
    first = pulse(time, 1e-6, 2e-6, 1.0, -1.0)
    second = pulse(time, 1e-6 + rise_delay, 2e-6 + fall_delay, 1.0, -1.0)
    delays = figures.edge_delays(time, first, second, 0.5e-6)
    assert max(delays) == pytest.approx(20e-9, abs=2e-10)
    assert min(delays) == pytest.approx(5e-9, abs=2e-10)


def test_edge_delays_allow_an_early_edge():
    time = np.linspace(0, 4e-6, 40001)
    first = pulse(time, 1e-6, 2e-6, 1.0, -1.0)
    second = pulse(time, 0.99e-6, 2.03e-6, 1.0, -1.0)
    delays = figures.edge_delays(time, first, second, 0.5e-6)
    assert sorted(delays) == pytest.approx([-10e-9, 30e-9], abs=2e-10)


def test_edge_delays_fail_on_a_missing_edge():
    time = np.linspace(0, 4e-6, 4001)
    first = pulse(time, 1e-6, 2e-6, 1.0, -1.0)
    with pytest.raises(MeasureError):
        figures.edge_delays(time, first, np.full(time.size, -1.0), 0.5e-6)
    with pytest.raises(MeasureError):
        figures.edge_delays(time, first, first, 3e-6)


# BENCH FIGURES

def test_step_figures():
    time = np.linspace(0, 12e-6, 12001)
    vdd5 = np.full(time.size, 5.5)
    channel = pulse(time, 10e-9, 810e-9, 0.35) + pulse(time, 810e-9, 2.01e-6, 0.02)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": pulse(time, 10e-9, 700e-9, 5.5)} | units(channel)
    result = figures.step(data)
    assert result["on_time_ns"] == pytest.approx(800, abs=2)
    assert result["release_us"] == pytest.approx(2.01, abs=0.002)
    assert result["sets"] == 1


def test_glitch_settle_with_and_without_a_crossing():
    time = np.linspace(0, 31e-6, 31001)
    vdd5 = np.where(time < 30e-6, 5.5, 6.0)
    base = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": np.zeros(time.size)}
    crossing = base | units(pulse(time, 30e-6, 30.15e-6, 5e-3))
    quiet = base | units(np.full(time.size, 1e-7))
    assert figures.glitch(crossing)["settle_ns"] == pytest.approx(150, abs=2)
    assert figures.glitch(quiet) == {"latch_set": 0, "settle_ns": 0.0, "set_peak_v": 0.0}


def test_latch_state_at_the_end():
    time = np.linspace(0, 1.0, 11)
    vdd5 = np.full(11, 5.5)
    high = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": np.full(11, 4.0)} | units(np.zeros(11))
    low = high | {"v(xdut.xcore.set)": np.full(11, 1.0)}
    assert figures.ramp(high)["latch_set"] == 1
    assert figures.ramp(low)["latch_set"] == 0


def test_tlp_current_is_taken_at_the_end_of_the_flat_top():
    time = np.linspace(0, 200e-9, 2001)
    source = np.interp(time, [0, 10e-9, 110e-9, 120e-9], [0, 57, 57, 0])
    current = np.interp(time, [0, 10e-9, 100e-9, 110e-9, 120e-9], [0, 1.2, 1.0, 1.0, 0])
    data = {"time": time, "v(vdd5)": np.minimum(source, 4.5), "v(tlp)": source, "i(vtlp)": -current}
    result = figures.tlp(data)
    assert result["clamp_current_a"] == pytest.approx(1.0, abs=1e-3)
    assert result["vdd5_peak_v"] == 4.5


def test_test_mode_delay_counts_only_edges_after_3_volts():
    time = np.linspace(0, 40e-6, 400001)
    vdd5 = np.interp(time, [0, 1e-6, 40e-6], [0, 6, 6])
    det = pulse(time, 0.1e-6, 3e-6, 6.0) + pulse(time, 30e-6, 31e-6, 6.0)
    obs = pulse(time, 0.4e-6, 3.01e-6, 1.8) + pulse(time, 30.02e-6, 31.005e-6, 1.8)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.det)": det, "v(trig_obs)": obs,
            "v(vdd18)": np.full(time.size, 1.8)} | units(np.full(time.size, 2e-6))
    result = figures.test_mode(data)
    assert result["obs_delay_ns"] == pytest.approx(20, abs=0.5)
    assert result["clamp_peak_ua"] == pytest.approx(2.0)


def test_idle_power_adds_both_supplies():
    time = np.linspace(0, 100e-6, 1001)
    data = {"time": time, "v(vdd5)": np.full(time.size, 5.0), "v(vdd18)": np.full(time.size, 1.8),
            "i(vvdd5)": np.full(time.size, -0.2e-6), "i(vvdd18)": np.full(time.size, -0.1e-6)}
    result = figures.idle(data)
    assert result["idd5_ua"] == pytest.approx(0.2)
    assert result["power_uw"] == pytest.approx(1.18)
