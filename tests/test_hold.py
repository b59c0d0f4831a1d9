import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402
from signals import pulse  # noqa: E402


def hold_run(decision, end, rail=3.0, run=10e-6):
    """SD high for 1 ns at decision on a 7 V rail, which then falls to rail;
    HON high from the decision to end."""
    time = np.linspace(0, run, 100001)
    vdd5 = np.where(time < decision + 2e-9, 7.0, rail)
    sd = pulse(time, decision, decision + 1e-9, 7.0)
    hon = np.where((time >= decision + 0.5e-9) & (time <= end), vdd5, 0.0)
    return {"time": time, "v(vdd5)": vdd5, "v(sd)": sd, "v(hon)": hon}


# HOLD

def test_hold_runs_from_the_decision_to_the_end_of_hon():
    result = figures.hold(hold_run(2e-6, 4e-6))
    assert result["hold_us"] == pytest.approx(2.0, abs=0.001)


def test_hold_is_measured_against_half_of_a_collapsed_rail():
    data = hold_run(2e-6, 4e-6, rail=1.0)
    time = data["time"]
    # HON sagging to 0.6 V on a 1 V rail is still above half of it
    data["v(hon)"] = np.where((time > 3e-6) & (time <= 4e-6), 0.6, data["v(hon)"])
    assert figures.hold(data)["hold_us"] == pytest.approx(2.0, abs=0.001)
    data["v(hon)"] = np.where((time > 3e-6) & (time <= 4e-6), 0.4, data["v(hon)"])
    assert figures.hold(data)["hold_us"] == pytest.approx(1.0, abs=0.001)


def test_hold_is_zero_when_hon_never_rises():
    data = hold_run(2e-6, 4e-6)
    data["v(hon)"] = np.zeros_like(data["time"])
    assert figures.hold(data)["hold_us"] == 0.0


def test_hold_that_never_ends_fails():
    with pytest.raises(MeasureError, match="never ends"):
        figures.hold(hold_run(2e-6, 11e-6))


def test_hold_without_a_decision_fails():
    data = hold_run(2e-6, 4e-6)
    data["v(sd)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="no decision"):
        figures.hold(data)


def test_hold_without_hon_fails():
    data = hold_run(2e-6, 4e-6)
    del data["v(hon)"]
    with pytest.raises(MeasureError):
        figures.hold(data)


def test_hold_bench_is_known_to_the_command_line():
    assert figures.BENCHES["hold"] is figures.hold
