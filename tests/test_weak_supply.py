import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402
from signals import pulse, units  # noqa: E402

TIME = np.linspace(0, 10e-6, 10001)
TERMS = ("decision_us", "hold_us", "latch_us", "fall_us")


def run(rail, sd, hon, latch_set, current):
    """A weak-supply run on a flat rail, each signal a list of pulses (begin and end in us,
    then the level as a share of the rail, 1 unless given)."""
    def line(pulses, high):
        signal = np.zeros(TIME.size)
        for begin, end, *share in pulses:
            signal = signal + pulse(TIME, begin * 1e-6, end * 1e-6, high * (share[0] if share else 1.0))
        return signal

    data = {"time": TIME, "v(vdd5)": np.full(TIME.size, rail), "v(xdut.xcore.sd)": line(sd, rail),
            "v(xdut.xcore.hon)": line(hon, rail), "v(xdut.xcore.set)": line(latch_set, rail)}
    return data | units(line(current, 0.01))


# The timer holds the clamp after SET has fallen, on a 5.5 V rail.
HELD = run(5.5, sd=[(1.0, 2.0)], hon=[(1.0, 3.5)], latch_set=[(0.9, 1.5)], current=[(0.95, 4.2)])

# On a rail of about 1 V the timer stays below half the rail and the latch
# alone holds the clamp. The HON bump before the decision must be ignored,
# and so must SET's step to 40 % of the rail after its fall.
LATCHED = run(1.0, sd=[(0.5, 3.0)], hon=[(0.2, 0.4), (0.5, 3.0, 0.4)], latch_set=[(0.45, 3.1), (3.101, 3.15, 0.4)],
              current=[(0.6, 3.2)])

# The clamp current drops below 1 mA before SET falls.
EARLY = run(1.0, sd=[(0.5, 3.0)], hon=[], latch_set=[(0.45, 3.1)], current=[(0.6, 2.9)])

# The hold never ends, so the clamp is still on at the end of the run.
LOCKED = run(1.0, sd=[(0.2, 3.0)], hon=[(0.3, 10.0)], latch_set=[(0.15, 2.0)], current=[(0.25, 10.0)])


@pytest.mark.parametrize("data, expected", [
    (HELD, {"release_us": 4.2, "sets": 1, "decision_us": 1.0, "hold_us": 2.5, "latch_us": 0.0, "fall_us": 0.7}),
    (LATCHED, {"release_us": 3.2, "sets": 1, "decision_us": 0.5, "hold_us": 0.0, "latch_us": 2.6, "fall_us": 0.1}),
    (EARLY, {"release_us": 2.9, "sets": 1, "decision_us": 0.5, "hold_us": 0.0, "latch_us": 2.6, "fall_us": -0.2}),
    (LOCKED, {"release_us": 10.0, "sets": 1, "decision_us": 0.2, "hold_us": 9.8, "latch_us": 0.0, "fall_us": 0.0}),
], ids=["held", "latched", "early", "locked"])
def test_weak_supply_figures(data, expected):
    assert figures.weak_supply(data) == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("data", [HELD, LATCHED, EARLY, LOCKED], ids=["held", "latched", "early", "locked"])
def test_weak_supply_terms_add_up_to_the_release(data):
    result = figures.weak_supply(data)
    assert sum(result[name] for name in TERMS) == pytest.approx(result["release_us"], abs=1e-9)


def test_weak_supply_decision_is_the_first_of_several():
    data = run(5.5, sd=[(1.0, 1.5), (2.0, 2.5)], hon=[(1.0, 3.0)], latch_set=[], current=[(1.0, 3.4)])
    result = figures.weak_supply(data)
    assert result["sets"] == 2
    assert result["decision_us"] == pytest.approx(1.0, abs=3e-3)
    assert result["hold_us"] == pytest.approx(2.0, abs=3e-3)


def test_weak_supply_sd_below_a_fifth_of_the_rail_is_no_decision():
    data = run(5.5, sd=[], hon=[], latch_set=[], current=[])
    data["v(xdut.xcore.sd)"] = np.full(TIME.size, 0.18 * 5.5)
    result = figures.weak_supply(data)
    assert result == {"release_us": 0.0, "sets": 0} | {name: 0.0 for name in TERMS}


def test_weak_supply_without_a_decision_prints_zero_terms():
    data = run(5.5, sd=[], hon=[(1.0, 2.0)], latch_set=[(1.0, 2.0)], current=[(1.0, 2.5)])
    result = figures.weak_supply(data)
    assert result["release_us"] == pytest.approx(2.5, abs=3e-3)
    assert result["sets"] == 0
    assert all(result[name] == 0.0 for name in TERMS)


@pytest.mark.parametrize("name", ["v(xdut.xcore.hon)", "v(xdut.xcore.set)", "v(xdut.xcore.sd)"])
def test_weak_supply_fails_without_its_vectors(name):
    data = dict(HELD)
    del data[name]
    with pytest.raises(MeasureError, match=rf"vector {re.escape(name)} is missing"):
        figures.weak_supply(data)
