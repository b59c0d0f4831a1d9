import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402
from signals import pulse, units  # noqa: E402


# RAW FILE

def test_raw_reads_names_and_values():
    data = figures.read_raw(os.path.join(CASES, "three_points.txt"))
    assert list(data) == ["time", "v(vdd5)", "i(vvdd5)"]
    assert data["v(vdd5)"][1] == 5.0
    assert data["i(vvdd5)"][2] == -1e-6


@pytest.mark.parametrize("name, fault", [
    ("garbled_value.txt", "unreadable value"),
    ("cut_short.txt", "expected 3 points of 3 vectors, found 6 values"),
    ("wrong_count.txt", "expected 4 points of 3 vectors, found 12 values"),
    ("header_cut_short.txt", "header cut short, the file ends before the Values section"),
    ("variables_cut_short.txt", "header cut short, the file ends after 2 of 3 variables"),
    ("binary_header.txt", "binary raw file"),
    ("garbled_variable_count.txt", "garbled header line 'No. Variables: x'"),
    ("variable_count_too_large.txt", "garbled variable count, 'No. Variables: 4' but the list holds 3 variables"),
    ("variable_count_too_small.txt", "garbled variable count, 'No. Variables: 2' but the list goes on"),
    ("absent.txt", "cannot read"),
])
def test_raw_refuses_bad_files(name, fault):
    path = os.path.join(CASES, name)
    with pytest.raises(MeasureError) as caught:
        figures.read_raw(path)
    assert path in str(caught.value)
    assert fault in str(caught.value)


# ngspice's default binary format: the header, then doubles, many of them not ASCII
def test_raw_refuses_binary_values(tmp_path):
    path = tmp_path / "hbm.raw"
    header = open(os.path.join(CASES, "binary_header.txt"), "rb").read()
    path.write_bytes(header + struct.pack("<9d", 0.0, 0.0, 0.0, 1e-6, 5.0, -2e-6, 2e-6, 5.5, -1e-6) + b"\xff\xfe")
    with pytest.raises(MeasureError) as caught:
        figures.read_raw(path)
    assert str(path) in str(caught.value)
    assert "binary raw file" in str(caught.value)


def test_missing_vector_names_the_raw_file():
    path = os.path.join(CASES, "three_points.txt")
    data = figures.read_raw(path)
    with pytest.raises(MeasureError) as caught:
        figures.vector(data, "v(xdut.xcore.dis)")
    assert str(caught.value) == f"{path}: vector v(xdut.xcore.dis) is missing"
    assert figures.vector(data, "V(VDD5)")[2] == 5.5


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        figures.esd_peak({"time": np.arange(3.0)})


def test_channel_needs_the_array_sum():
    data = units(np.ones(3))
    assert figures.channel_current(data) == pytest.approx(np.ones(3))
    del data["array_channel"]
    with pytest.raises(MeasureError):
        figures.channel_current(data)


def test_main_fails_without_raw(tmp_path):
    script = os.path.join(ROOT, "benches", "figures.py")
    result = subprocess.run([sys.executable, script, "step"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_main_names_an_unknown_bench():
    script = os.path.join(ROOT, "benches", "figures.py")
    result = subprocess.run([sys.executable, script, "hbm2k"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown bench 'hbm2k'" in result.stderr
    assert "the known benches are hbm, tlp, " in result.stderr
    assert all(name in result.stderr for name in figures.BENCHES)
    assert result.stdout == ""


def test_main_reports_a_bad_raw_file(tmp_path):
    shutil.copy(os.path.join(CASES, "variables_cut_short.txt"), tmp_path / "hbm.raw")
    script = os.path.join(ROOT, "benches", "figures.py")
    result = subprocess.run([sys.executable, script, "hbm"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == f"hbm: {tmp_path / 'hbm.raw'}: header cut short, the file ends after 2 of 3 variables\n"
    assert result.stdout == ""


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
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": pulse(time, 10e-9, 700e-9, 5.5),
            "v(xdut.xcore.sd)": pulse(time, 10e-9, 700e-9, 5.5)} | units(channel)
    result = figures.step(data)
    assert result["on_time_ns"] == pytest.approx(800, abs=2)
    assert result["release_us"] == pytest.approx(2.01, abs=0.002)
    assert result["sets"] == 1


def test_glitch_settle_with_and_without_a_crossing():
    time = np.linspace(0, 31e-6, 31001)
    vdd5 = np.where(time < 30e-6, 5.5, 6.0)
    base = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": np.zeros(time.size), "v(xdut.xcore.sd)": np.zeros(time.size)}
    crossing = base | units(pulse(time, 30e-6, 30.15e-6, 5e-3))
    quiet = base | units(np.full(time.size, 1e-7))
    assert figures.glitch(crossing)["settle_ns"] == pytest.approx(150, abs=2)
    assert figures.glitch(quiet) == {"latch_set": 0, "sets": 0, "settle_ns": 0.0, "set_peak_v": 0.0,
                                     "clamp_peak_ma": pytest.approx(1e-4)}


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
    dis = pulse(time, 5e-9, 6e-9, 0.3)
    data = {"time": time, "v(vdd5)": np.minimum(source, 4.5), "v(tlp)": source, "i(vtlp)": -current,
            "v(xdut.xcore.dis)": dis}
    result = figures.tlp(data)
    assert result["clamp_current_a"] == pytest.approx(1.0, abs=1e-3)
    assert result["vdd5_peak_v"] == 4.5
    assert result["dis_peak_v"] == 0.3


def test_macro_tlp_reads_the_pins_alone():
    time = np.linspace(0, 200e-9, 2001)
    source = np.interp(time, [0, 10e-9, 110e-9, 120e-9], [0, 57, 57, 0])
    current = np.interp(time, [0, 10e-9, 100e-9, 110e-9, 120e-9], [0, 1.2, 1.0, 1.0, 0])
    vdd5 = np.interp(time, [0, 8e-9, 20e-9, 200e-9], [0, 6.2, 4.5, 4.5])
    result = figures.macro_tlp({"time": time, "v(vdd5)": vdd5, "v(tlp)": source, "i(vtlp)": -current})
    assert result["pin_current_a"] == pytest.approx(1.0, abs=1e-3)
    assert result["vdd5_peak_v"] == pytest.approx(6.2, abs=0.01)


def test_macro_tlp_needs_the_source_current():
    time = np.linspace(0, 200e-9, 201)
    with pytest.raises(MeasureError):
        figures.macro_tlp({"time": time, "v(vdd5)": time, "v(tlp)": time})


# ZAPS WITH THE DISABLE

def zap(late_level):
    time = np.linspace(0, 1.5e-6, 1501)
    vdd5 = np.interp(time, [0, 10e-9, 150e-9, 250e-9, 700e-9, 1.5e-6], [0, 10, 6, 4, late_level, 0])
    dis = pulse(time, 2e-9, 4e-9, 0.25)
    return {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.dis)": dis}


# 5 V is the rail at 200 ns on its way down from the 10 V peak
@pytest.mark.parametrize("late_level, late_peak", [(3.0, 5.0), (13.5, 13.5)])
def test_late_zap_peak_ignores_the_first_200_ns(late_level, late_peak):
    result = figures.late_zap(zap(late_level))
    assert result["vdd5_late_peak_v"] == pytest.approx(late_peak, abs=0.01)
    assert result["dis_peak_v"] == 0.25


def test_late_zap_needs_a_run_past_200_ns():
    data = zap(3.0)
    short = {name: values[:150] for name, values in data.items()}
    with pytest.raises(MeasureError):
        figures.late_zap(short)


def test_late_zap_needs_the_disable():
    data = zap(3.0)
    del data["v(xdut.xcore.dis)"]
    with pytest.raises(MeasureError):
        figures.late_zap(data)


def test_fast_ramp_on_time_and_disable():
    time = np.linspace(0, 4e-6, 4001)
    channel = pulse(time, 0.1e-6, 1.4e-6, 2.0) + pulse(time, 2e-6, 2.2e-6, 0.5)
    data = {"time": time, "v(xdut.xcore.dis)": pulse(time, 0.5e-6, 0.6e-6, 0.1)} | units(channel)
    result = figures.fast_ramp(data)
    assert result["on_time_ns"] == pytest.approx(1300, abs=2)
    assert result["dis_peak_v"] == 0.1


def test_test_mode_delay_counts_only_edges_after_3_volts():
    time = np.linspace(0, 40e-6, 400001)
    vdd5 = np.interp(time, [0, 1e-6, 40e-6], [0, 6, 6])
    det = pulse(time, 0.1e-6, 3e-6, 6.0) + pulse(time, 30e-6, 31e-6, 6.0)
    obs = pulse(time, 0.4e-6, 3.01e-6, 1.8) + pulse(time, 30.02e-6, 31.005e-6, 1.8)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.xobserve_rep)": det, "v(trig_obs)": obs,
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


def latch_copy(supply, level, set_lag, reset_lag):
    """One latch copy: DETN falls to a 2.5 V lag and returns, SET snaps at the given lags."""
    time = np.linspace(0, 500e-6, 5001)
    lag = np.interp(time, [0, 50e-6, 250e-6, 450e-6, 500e-6], [0, 0, 2.5, 0, 0])
    high = np.where(time < 250e-6, lag > set_lag, lag > reset_lag)
    return {"time": time, f"v(vdd5_{supply})": np.full(time.size, level), f"v(detn_{supply})": level - lag,
            f"v(set_{supply})": np.where(high, level, 0.0)}


def test_latch_lags_at_both_supplies():
    data = latch_copy("2v2", 2.2, 1.2, 0.9) | latch_copy("5v5", 5.5, 1.3, 1.15)
    result = figures.latch(data)
    assert result["set_lag_2v2"] == pytest.approx(1.2, abs=2e-3)
    assert result["reset_lag_2v2"] == pytest.approx(0.9, abs=2e-3)
    assert result["hysteresis_2v2"] == pytest.approx(0.3, abs=4e-3)
    assert result["set_lag_5v5"] == pytest.approx(1.3, abs=2e-3)
    assert result["reset_lag_5v5"] == pytest.approx(1.15, abs=2e-3)
    assert result["hysteresis_5v5"] == pytest.approx(0.15, abs=4e-3)
    assert result["hysteresis_2v2"] > 0 and result["hysteresis_5v5"] > 0


def test_latch_fails_without_a_set_edge():
    data = latch_copy("2v2", 2.2, 1.2, 0.9) | latch_copy("5v5", 5.5, 1.3, 1.15)
    data["v(set_5v5)"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        figures.latch(data)


def test_latch_fails_on_a_second_set_edge():
    data = latch_copy("2v2", 2.2, 1.2, 0.9) | latch_copy("5v5", 5.5, 1.3, 1.15)
    time = data["time"]
    data["v(set_2v2)"] = np.maximum(data["v(set_2v2)"], pulse(time, 460e-6, 470e-6, 2.2))
    with pytest.raises(MeasureError):
        figures.latch(data)


# TRIGGER DELAY

def test_trigger_delay_from_rail_to_gate():
    time = np.linspace(0, 10e-9, 10001)
    rail = np.interp(time, [0, 1e-9, 5e-9], [0, 0, 8])     # 1.5 V at 1.75 ns
    gate = np.interp(time, [0, 2e-9, 3e-9], [0, 0, 5])     # 2.5 V at 2.5 ns
    result = figures.trigger_delay({"time": time, "v(vdd5)": rail, "v(xdut.gate)": gate})
    assert result["trigger_delay_ns"] == pytest.approx(0.75, abs=0.01)


def test_trigger_delay_fails_when_the_gate_stays_low():
    time = np.linspace(0, 10e-9, 101)
    data = {"time": time, "v(vdd5)": np.linspace(0, 8, 101), "v(xdut.gate)": np.full(101, 2.0)}
    with pytest.raises(MeasureError):
        figures.trigger_delay(data)


# WHOLE CLAMP CURRENT

def test_clamp_current_adds_the_substrate():
    data = units(np.full(3, 0.26), substrate=np.full(3, 0.52))
    assert figures.clamp_current(data) == pytest.approx(np.full(3, 0.78))
    assert figures.channel_current(data) == pytest.approx(np.full(3, 0.26))


def test_clamp_current_needs_the_array_sum():
    data = units(np.ones(3))
    del data["array_current"]
    with pytest.raises(MeasureError):
        figures.clamp_current(data)


def test_latch_sets_count_decisions():
    time = np.linspace(0, 10e-6, 10001)
    vdd5 = np.full(time.size, 5.5)
    decision = pulse(time, 1e-6, 2e-6, 5.5) + pulse(time, 5e-6, 6e-6, 5.5)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.sd)": decision}
    assert figures.latch_sets(data) == 2
    assert figures.latch_sets(data, 3e-6) == 1
    assert figures.latch_sets(data, 0.0, 3e-6) == 1


def test_a_decision_cut_short_still_counts():
    time = np.linspace(0, 10e-6, 10001)
    vdd5 = np.full(time.size, 6.7)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.sd)": pulse(time, 1e-6, 1.01e-6, 1.75)}
    assert figures.latch_sets(data) == 1
    data["v(xdut.xcore.sd)"] = pulse(time, 1e-6, 1.01e-6, 1.0)
    assert figures.latch_sets(data) == 0


# POWERED RAIL

def powered_run(first_edge, second_edge, late=4.2, release=1.5e-6):
    """Two 100 ns lines on 5.5 V, the rail peaking on each edge and the clamp
    current falling 1 mA at release after the second line."""
    time = np.linspace(0, 6e-6, 60001)
    line = pulse(time, 1e-6, 1.1e-6, 57) + pulse(time, 3e-6, 3.1e-6, 57)
    vdd5 = np.full(time.size, 5.5)
    for begin, peak in ((1e-6, first_edge), (3e-6, second_edge)):
        vdd5 = np.where((time >= begin) & (time < begin + 10e-9), peak, vdd5)
        vdd5 = np.where((time >= begin + 30e-9) & (time <= begin + 100e-9), late, vdd5)
    vdd5 = np.where((time > 3.1e-6) & (time < 3.6e-6), 2.0, vdd5)
    current = pulse(time, 1e-6, 3.1e-6 + release, 0.5)
    decision = pulse(time, 1e-6, 1.002e-6, 5.5) + pulse(time, 3e-6, 3.002e-6, 5.5)
    return {"time": time, "v(tlp)": line, "v(vdd5)": vdd5, "v(xdut.xcore.sd)": decision} | units(current)


@pytest.mark.parametrize("first, second", [(7.4, 6.9), (6.9, 7.4)])
def test_powered_zap_takes_the_higher_edge_in_either_order(first, second):
    result = figures.powered_zap(powered_run(first, second))
    assert result["vdd5_peak_v"] == pytest.approx(7.4)
    assert result["second_peak_v"] == pytest.approx(second)
    assert result["vdd5_late_peak_v"] == pytest.approx(5.5)
    assert result["release_us"] == pytest.approx(1.5, abs=0.001)
    assert result["sets"] == 2
    assert result["low_us"] == pytest.approx(0.5, abs=0.001)
    assert result["least_v"] == pytest.approx(2.0)


def test_powered_zap_least_rail_counts_only_after_the_last_line():
    data = powered_run(7.0, 7.0)
    time = data["time"]
    data["v(vdd5)"] = np.where((time > 1.2e-6) & (time < 1.3e-6), 0.5, data["v(vdd5)"])
    data["v(vdd5)"] = np.where((time > 3.6e-6) & (time < 3.7e-6), 3.5, data["v(vdd5)"])
    result = figures.powered_zap(data)
    assert result["least_v"] == pytest.approx(2.0)
    assert result["low_us"] == pytest.approx(0.6, abs=0.001)


def test_powered_zap_late_peak_is_after_the_edge_window():
    data = powered_run(7.0, 7.0)
    time = data["time"]
    data["v(vdd5)"] = np.where((time > 1.05e-6) & (time < 1.06e-6), 8.0, data["v(vdd5)"])
    result = figures.powered_zap(data)
    assert result["vdd5_late_peak_v"] == pytest.approx(8.0)
    assert result["vdd5_peak_v"] == pytest.approx(7.0)


def test_powered_zap_refuses_a_line_cut_off_by_the_run():
    data = powered_run(7.0, 7.0)
    keep = data["time"] < 3.05e-6
    with pytest.raises(MeasureError):
        figures.powered_zap({name: values[keep] for name, values in data.items()})


def test_weak_supply_release_and_sets():
    time = np.linspace(0, 20e-6, 20001)
    vdd5 = np.full(time.size, 5.5)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.sd)": pulse(time, 1e-6, 2e-6, 5.5),
            "v(xdut.xcore.hon)": np.zeros(time.size), "v(xdut.xcore.set)": np.zeros(time.size)}
    result = figures.weak_supply(data | units(pulse(time, 0.5e-6, 3.2e-6, 0.01)))
    assert result["release_us"] == pytest.approx(3.2, abs=0.002)
    assert result["sets"] == 1



# POWER CYCLE

def power_cycle_run(first_ua, back_ua, off_us=100):
    """The deck's supply with a current bump in the first ramp, one in the
    power-down that neither window may count, and one in the ramp back."""
    back = 46 + off_us
    time = np.linspace(0, (back + 25) * 1e-6, 20001)
    supply = np.interp(time * 1e6, [0, 20, 45, 46, back, back + 20, back + 25], [0, 5.5, 5.5, 0, 0, 5.5, 5.5])
    current = (pulse(time, 10e-6, 11e-6, first_ua * 1e-6) + pulse(time, 46.5e-6, 47e-6, 500e-6)
               + pulse(time, (back + 4) * 1e-6, (back + 5) * 1e-6, back_ua * 1e-6))
    plate = np.where(time * 1e6 < back, 4.4, 1.0)
    hon = pulse(time, (back + 4) * 1e-6, (back + 5) * 1e-6, 1.2)
    return {"time": time, "v(supply)": supply, "v(xdut.xcore.xtimer_ts)": plate,
            "v(xdut.xcore.hon)": hon} | units(current)


@pytest.mark.parametrize("first, back", [(0.5, 2000.0), (30.0, 3.0)])
def test_power_cycle_windows_in_either_order(first, back):
    result = figures.power_cycle(power_cycle_run(first, back))
    assert result["clamp_peak_ua"] == pytest.approx(back)
    assert result["first_peak_ua"] == pytest.approx(first)
    assert result["ts_start_v"] == pytest.approx(4.4)
    assert result["hon_peak_v"] == pytest.approx(1.2)


def test_power_cycle_finds_the_ramp_back_after_a_long_off_time():
    result = figures.power_cycle(power_cycle_run(0.5, 7.0, off_us=1000))
    assert result["clamp_peak_ua"] == pytest.approx(7.0)


def test_power_cycle_reads_the_schematic_plate():
    data = power_cycle_run(0.5, 7.0)
    data["v(xdut.xcore.xtimer.ts)"] = data.pop("v(xdut.xcore.xtimer_ts)")
    assert figures.power_cycle(data)["ts_start_v"] == pytest.approx(4.4)


def test_power_cycle_needs_a_power_down_and_a_ramp_back():
    data = power_cycle_run(0.5, 7.0)
    time = data["time"]
    data["v(supply)"] = np.interp(time * 1e6, [0, 20, 200], [0, 5.5, 5.5])
    with pytest.raises(MeasureError):
        figures.power_cycle(data)
    data = power_cycle_run(0.5, 7.0)
    keep = data["time"] < 150e-6
    with pytest.raises(MeasureError):
        figures.power_cycle({name: values[keep] for name, values in data.items()})


@pytest.mark.parametrize("name", ["v(supply)", "v(xdut.xcore.xtimer_ts)", "v(xdut.xcore.hon)", "array_channel"])
def test_power_cycle_fails_without_a_vector(name):
    data = power_cycle_run(0.5, 7.0)
    del data[name]
    with pytest.raises(MeasureError):
        figures.power_cycle(data)

def test_decision_lag_and_time():
    time = np.linspace(0, 10e-9, 10001)
    vdd5 = 5.5 + 0.9e9 * time
    gate = np.clip((time - 2e-9) * 2.5e9, 0, 5.5)
    data = {"time": time, "v(vdd5)": vdd5, "v(detn)": np.full(time.size, 5.5), "v(gate)": gate}
    result = figures.decision(data)
    assert result["lag_v"] == pytest.approx(0.9 * 2.2, abs=1e-3)
    assert result["decision_ns"] == pytest.approx(0.8, abs=1e-3)
    assert result["edge_estimate_v"] == pytest.approx(5.5 + 1.98 + 0.72, abs=2e-3)


def test_decision_fails_when_the_gate_never_moves():
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(vdd5)": np.full(11, 6.0), "v(detn)": np.full(11, 5.5), "v(gate)": np.zeros(11)}
    with pytest.raises(MeasureError):
        figures.decision(data)


@pytest.mark.parametrize("inv1, replica", [(1.2, 1.3), (1.3, 1.2)])
def test_replica_difference_keeps_its_sign(inv1, replica):
    time = np.linspace(0, 200e-6, 20001)
    vdd5 = np.minimum(time / 20e-6, 1.0) * 5.5
    lag = np.where(time > 40e-6, (time - 40e-6) * 1e4, 0.0)
    data = {"time": time, "v(vdd5)": vdd5, "v(detn)": vdd5 - lag,
            "v(set)": np.where(lag > inv1, 5.5, 0.0), "v(xobserve.rep)": np.where(lag > replica, 5.5, 0.0)}
    result = figures.replica(data)
    assert result["inv1_lag_v"] == pytest.approx(inv1, abs=2e-3)
    assert result["replica_lag_v"] == pytest.approx(replica, abs=2e-3)
    assert result["difference_v"] == pytest.approx(replica - inv1, abs=3e-3)
    assert result["difference_abs_v"] == pytest.approx(0.1, abs=3e-3)


def test_glitch_train_figures():
    time = np.linspace(25e-6, 56e-6, 31001)
    vdd5 = np.full(time.size, 5.5) + pulse(time, 30e-6, 40e-6, 1.5)
    for begin in np.arange(45e-6, 55e-6, 1e-6):
        vdd5 = vdd5 + pulse(time, begin, begin + 0.5e-6, 1.5)
    decision = pulse(time, 30e-6, 30.5e-6, 7.0) + pulse(time, 47e-6, 47.2e-6, 7.0) + pulse(time, 49e-6, 49.2e-6, 7.0)
    current = pulse(time, 30e-6, 31e-6, 0.4) + pulse(time, 45e-6, 56e-6, 0.1)
    data = {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.sd)": decision} | units(current)
    result = figures.glitch_train(data)
    assert result["step_sets"] == 1
    assert result["step_settle_ns"] == pytest.approx(1000, abs=2)
    assert result["train_sets"] == 2
    assert result["train_mean_ma"] == pytest.approx(100, abs=1)


def test_a_short_dip_after_the_set_is_not_a_reset():
    rises, falls = figures.without_kicks(np.array([10e-6, 10.04e-6]), np.array([10.0004e-6, 300e-6]))
    assert list(rises) == [10e-6]
    assert list(falls) == [300e-6]


def test_a_long_dip_stays_a_reset():
    rises, falls = figures.without_kicks(np.array([10e-6, 20e-6]), np.array([12e-6, 300e-6]))
    assert list(rises) == [10e-6, 20e-6]
    assert list(falls) == [12e-6, 300e-6]
