import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

import transistor_sweeps as sweeps  # noqa: E402
from figures import MeasureError  # noqa: E402
from signals import pulse, units  # noqa: E402


def tlp_source(time, start, level):
    return np.interp(time, [0, start, start + 10e-9, start + 110e-9, start + 120e-9, 1], [0, 0, level, level, 0, 0])


# SUPPLY STEP

def supply_run(channel_end, rail_end=5.5):
    time = np.linspace(0, 12e-6, 12001)
    channel = pulse(time, 10e-9, 1.01e-6, 0.6) + pulse(time, 1.011e-6, 3e-6, 0.05) + pulse(time, 11e-6, 12e-6, channel_end)
    vdd5 = np.interp(time, [0, 1.1e-6, 12e-6], [0, rail_end, rail_end])
    return {"time": time, "v(vdd5)": vdd5, "v(xdut.xcore.set)": pulse(time, 10e-9, 1e-6, 5.5),
            "v(xdut.xcore.sd)": pulse(time, 10e-9, 1e-6, 5.5)} | units(channel)


def test_supply_step_adds_the_peak_and_the_window():
    result = sweeps.supply_step(supply_run(0.0))
    assert result["clamp_peak_a"] == pytest.approx(0.6)
    assert result["on_time_ns"] == pytest.approx(1000, abs=2)
    assert result["release_us"] == pytest.approx(3.0, abs=0.002)
    assert result["window_us"] == pytest.approx(12.0)
    assert result["sets"] == 1
    assert result["held_at_end"] == 0
    assert result["rail_up"] == 1
    assert result["rise_us"] == pytest.approx(1.09, abs=0.002)


def test_supply_step_flags_a_rail_that_stays_down():
    result = sweeps.supply_step(supply_run(2e-3, rail_end=1.0))
    assert result["rail_up"] == 0
    assert "rise_us" not in result


def test_supply_step_flags_a_clamp_still_on():
    result = sweeps.supply_step(supply_run(2e-3))
    assert result["held_at_end"] == 1
    assert result["release_us"] == pytest.approx(12.0)


def test_supply_step_needs_the_latch():
    data = supply_run(0.0)
    del data["v(xdut.xcore.sd)"]
    with pytest.raises(MeasureError):
        sweeps.supply_step(data)


# TLP LEVEL

def test_tlp_level_means_over_70_to_90_ns():
    time = np.linspace(0, 200e-9, 4001)
    source = tlp_source(time, 0, 132)
    vdd5 = np.interp(time, [0, 10e-9, 12e-9, 110e-9, 120e-9, 200e-9], [0, 8.0, 6.0, 7.0, 0, 0])
    channel = np.interp(time, [0, 10e-9, 110e-9, 120e-9, 200e-9], [0, 2.0, 3.0, 0, 0])
    pin = np.interp(time, [0, 10e-9, 110e-9, 120e-9], [0, 2.5, 2.5, 0])
    data = {"time": time, "v(vdd5)": vdd5, "v(tlp)": source, "i(vtlp)": -pin} | units(channel)
    result = sweeps.tlp_level(data)
    assert result["vdd5_peak_v"] == pytest.approx(8.0)
    assert result["vdd5_flat_v"] == pytest.approx(6.0 + 68 / 98, abs=1e-3)
    assert result["channel_flat_a"] == pytest.approx(2.7, abs=1e-3)
    assert result["pin_flat_a"] == pytest.approx(2.5, abs=1e-3)


def test_tlp_level_needs_the_window():
    time = np.linspace(0, 80e-9, 801)
    data = {"time": time, "v(vdd5)": np.full(time.size, 5.0), "i(vtlp)": np.full(time.size, -1.0)}
    with pytest.raises(MeasureError):
        sweeps.tlp_level(data | units(np.ones(time.size)))


# ZAPS

def test_flat_top_of_either_sign():
    time = np.linspace(0, 200e-9, 2001)
    for level in (57, -57):
        begin, end = sweeps.flat_top(time, tlp_source(time, 0, level))
        assert begin == pytest.approx(10e-9, abs=0.2e-9)
        assert end == pytest.approx(110e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        sweeps.flat_top(time, np.zeros(time.size))


def powered_run(sets):
    time = np.linspace(0, 40e-6, 400001)
    start = 25e-6
    source = tlp_source(time, start, 57)
    vdd5 = np.interp(time, [0, 20e-6, start, start + 10e-9, start + 110e-9, start + 130e-9, start + 500e-9, 40e-6],
                     [0, 5.0, 5.0, 6.2, 6.9, 3.5, 5.0, 5.0])
    latch = pulse(time, start, start + 2e-6, 6.0) if sets else np.zeros(time.size)
    channel = np.interp(time, [0, start, start + 10e-9, start + 110e-9, start + 120e-9, 40e-6], [0, 0, 0.9, 0.5, 0, 0])
    pin = np.interp(time, [0, start, start + 10e-9, start + 110e-9, start + 120e-9, 40e-6], [0, 0, 1.0, 1.0, 0, 0])
    supply = np.where((time > start) & (time < start + 120e-9), 0.2, -0.01)
    return {"time": time, "v(vdd5)": vdd5, "v(tlp)": source, "v(xdut.xcore.set)": latch, "i(vtlp)": -pin,
            "i(vvdd5)": supply} | units(channel)


def test_powered_zap_takes_the_end_of_the_flat_top():
    result = sweeps.powered_zap(powered_run(sets=False))
    assert result["vdd5_peak_v"] == pytest.approx(6.9)
    assert result["vdd5_low_v"] == pytest.approx(3.5)
    assert result["channel_current_a"] == pytest.approx(0.52, abs=2e-3)
    assert result["pin_current_a"] == pytest.approx(1.0, abs=1e-3)
    assert result["supply_current_a"] == pytest.approx(-0.2, abs=1e-3)
    assert result["sets"] == 0
    assert sweeps.powered_zap(powered_run(sets=True))["sets"] == 1


def test_powered_zap_needs_the_supply_current():
    data = powered_run(sets=False)
    del data["i(vvdd5)"]
    with pytest.raises(MeasureError):
        sweeps.powered_zap(data)


@pytest.mark.parametrize("early,late", [(-2.3, -2.0), (-2.0, -2.3)])
def test_reverse_zap_keeps_the_most_negative_rail(early, late):
    time = np.linspace(0, 200e-9, 2001)
    source = tlp_source(time, 0, -57)
    vdd5 = np.interp(time, [0, 10e-9, 20e-9, 100e-9, 110e-9, 120e-9, 200e-9], [0, early, -1.9, -1.9, late, 0, 0])
    pin = np.interp(time, [0, 10e-9, 110e-9, 120e-9], [0, -1.1, -1.1, 0])
    data = {"time": time, "v(vdd5)": vdd5, "v(tlp)": source, "i(vtlp)": -pin}
    result = sweeps.reverse_zap(data)
    assert result["vdd5_min_v"] == pytest.approx(-2.3)
    assert result["pin_current_a"] == pytest.approx(-1.1, abs=1e-3)


def test_reverse_zap_needs_the_source():
    time = np.linspace(0, 200e-9, 2001)
    data = {"time": time, "v(vdd5)": np.full(time.size, -2.0), "i(vtlp)": np.full(time.size, 1.0)}
    with pytest.raises(MeasureError):
        sweeps.reverse_zap(data)


# LADDER

def test_current_at_limit_interpolates():
    assert sweeps.current_at_limit([1.0, 1.5, 2.0], [6.0, 6.5, 7.5], 7.0) == pytest.approx(1.75)
    assert sweeps.current_at_limit([1.0, 1.5, 2.0], [6.0, 6.9, 7.1], 7.0) == pytest.approx(1.75)


def test_current_at_limit_takes_the_first_crossing():
    assert sweeps.current_at_limit([1.0, 2.0, 3.0, 4.0], [6.0, 8.0, 6.5, 7.5], 7.0) == pytest.approx(1.5)
    assert sweeps.current_at_limit([1.0, 2.0, 3.0, 4.0], [6.5, 6.0, 6.0, 8.0], 7.0) == pytest.approx(3.5)


@pytest.mark.parametrize("currents,peaks", [
    ([1.0, 2.0], [6.0, 6.5]),
    ([1.0, 2.0], [7.2, 7.5]),
    ([2.0, 1.0], [6.0, 7.5]),
    ([1.0, 2.0, 3.0], [6.0, 7.5]),
    ([1.0, float("nan")], [6.0, 7.5]),
    ([1.0], [7.5]),
])
def test_current_at_limit_refuses_bad_ladders(currents, peaks):
    with pytest.raises(MeasureError):
        sweeps.current_at_limit(currents, peaks, 7.0)


# FIGURES AND RUNS

def test_parse_figures():
    assert sweeps.parse_figures("sets = 1\nrelease_us = 2.5\n\n") == {"sets": 1.0, "release_us": 2.5}


@pytest.mark.parametrize("text", ["", "sets = 1\nrelease_us 2.5", "sets = one", "sets = nan", "warning: x\nsets = 1"])
def test_parse_figures_refuses_garbled_text(text):
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_figures(text)


def test_si_values():
    assert sweeps.si_value("3.3n") == pytest.approx(3.3e-9)
    assert sweeps.si_value("1u") == pytest.approx(1e-6)
    assert sweeps.si_value("300m") == pytest.approx(0.3)
    assert sweeps.si_value("1") == 1.0
    with pytest.raises(sweeps.SweepError):
        sweeps.si_value("1x")


def test_window_check_fails_a_short_run():
    row = {"status": "ok", "window_us": 12.0}
    assert sweeps.check_window(dict(row), 12e-6)["status"] == "ok"
    assert sweeps.check_window(dict(row), 60e-6)["status"] == "failed"


@pytest.mark.parametrize("raw", [None, "garbled_value.txt"])
def test_figures_command_fails_without_a_good_raw(tmp_path, raw):
    if raw:
        with open(os.path.join(CASES, raw)) as source, open(tmp_path / "tlp_ladder.raw", "w") as target:
            target.write(source.read())
    script = os.path.join(ROOT, "sweeps", "transistor_sweeps.py")
    result = subprocess.run([sys.executable, script, "figures", "tlp_ladder"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_windows():
    assert sweeps.rail_window(1e-6) == pytest.approx(60e-6)
    assert sweeps.rail_window(33e-9) == pytest.approx(12e-6)
    assert sweeps.limited_window(1e-6, 0.01, 10e-6) == pytest.approx(560e-6)
    assert sweeps.limited_window(47e-9, 0.1, 10e-6) == pytest.approx(12.585e-6)
