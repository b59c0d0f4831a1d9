import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402
from signals import pulse, units  # noqa: E402


# TM ZAP

ZAP_TIME = np.linspace(0, 1e-6, 1001)


def zap(tm, vss=0.0, tmi=0.0, vdd5=0.0, gtm=0.0, ts=0.0, ts_name="v(xdut.xcore.xtest_ts)"):
    """A zap run: each net a constant or a pulse from 0.1 to 0.3 us given as (level, rest)."""
    def net(value):
        if isinstance(value, tuple):
            return pulse(ZAP_TIME, 0.1e-6, 0.3e-6, *value)
        return np.full(ZAP_TIME.size, float(value))

    return {"time": ZAP_TIME, "v(tm)": net(tm), "v(vss)": net(vss), "v(xdut.tmi)": net(tmi),
            "v(vdd5)": net(vdd5), "v(xdut.xtm.gtm)": net(gtm), ts_name: net(ts)}


def test_tm_is_taken_against_a_floating_vss():
    # against VDD18 the zap lifts VSS by a diode drop
    result = figures.tm_zap(zap(tm=(8.0, 0.0), vss=(1.4, 0.0), tmi=(2.0, 0.0), gtm=(8.0, 0.0), ts=(1.0, 0.0)))
    assert result["tm_peak_v"] == pytest.approx(6.6)
    assert result["tm_min_v"] == pytest.approx(0.0)


def test_negative_zap_gives_the_minimum():
    result = figures.tm_zap(zap(tm=(-1.0, 0.0), vss=(0.2, 0.0), tmi=(-0.5, 0.0), vdd5=(5.0, 0.0)))
    assert result["tm_peak_v"] == pytest.approx(0.0)
    assert result["tm_min_v"] == pytest.approx(-1.2)


@pytest.mark.parametrize("mpad, ms1", [(6.9, 4.0), (4.0, 6.9)])
def test_gate_peak_is_the_worst_oxide_in_either_order(mpad, ms1):
    # MPAD's gate against TMI, and MS1's gate against its source ts
    data = zap(tm=(3.0, 0.0), tmi=(-0.5, 0.0), vdd5=(mpad - 0.5, 0.0), ts=(-0.5 - ms1, 0.0))
    result = figures.tm_zap(data)
    assert result["gate_peak_v"] == pytest.approx(max(mpad, ms1))
    assert result["mpad_gate_drain_v"] == pytest.approx(mpad)


def test_gate_peak_counts_either_sign():
    # the primary's gate held at VSS while TM climbs
    result = figures.tm_zap(zap(tm=(7.2, 0.0), tmi=(1.5, 0.0), ts=(0.8, 0.0)))
    assert result["gate_peak_v"] == pytest.approx(7.2)


def test_ts_is_found_under_the_schematic_name():
    data = zap(tm=(3.0, 0.0), tmi=(2.0, 0.0), ts=(-4.0, 0.0), ts_name="v(xdut.xcore.xtest.ts)")
    assert figures.tm_zap(data)["gate_peak_v"] == pytest.approx(6.0)


@pytest.mark.parametrize("missing", ["v(xdut.xtm.gtm)", "v(xdut.xcore.xtest_ts)", "v(vss)"])
def test_zap_fails_without_a_net(missing):
    data = zap(tm=(6.0, 0.0))
    del data[missing]
    with pytest.raises(MeasureError):
        figures.tm_zap(data)


# TESTER EDGE

EDGE_TIME = np.linspace(0, 42e-6, 42001)


def edge(tm_start=0.0, level=5.5):
    """TM from the tester at 2 uA, 12 uA once VDD5 is up at 2 us; the
    primary leaks 0.3 uA and takes 5 uA during the edge."""
    vdd5 = np.interp(EDGE_TIME, [0, 1e-6, 2e-6, 42e-6], [0, 0, 6, 6])
    tm = np.interp(EDGE_TIME, [0, tm_start, tm_start + 10e-9, 42e-6], [0, 0, level, level])
    supply = np.where(EDGE_TIME < 1.5e-6, 2e-6, 12e-6)
    primary = np.where(EDGE_TIME > tm_start, 0.3e-6, 0.0) + pulse(EDGE_TIME, tm_start, tm_start + 20e-9, 4.7e-6)
    array = pulse(EDGE_TIME, 1e-6, 2e-6, 3e-6)
    return {"time": EDGE_TIME, "v(vdd5)": vdd5, "v(tm)": tm, "i(vtm)": -supply} | units(array) | {"tm_channel": primary}


def test_edge_figures():
    result = figures.tm_edge(edge())
    assert result["clamp_peak_ua"] == pytest.approx(3.0)
    assert result["tm_clamp_peak_ua"] == pytest.approx(5.0)
    assert result["tm_clamp_leak_ua"] == pytest.approx(0.3)
    assert result["tm_level_v"] == pytest.approx(5.5)
    assert result["tm_input_ua"] == pytest.approx(12.0)
    assert result["tm_pulldown_ua"] == pytest.approx(10.0)


def test_edge_fails_when_tm_rises_after_vdd5():
    with pytest.raises(MeasureError):
        figures.tm_edge(edge(tm_start=1.5e-6))


def test_edge_needs_the_primary_sum():
    data = edge()
    del data["tm_channel"]
    with pytest.raises(MeasureError):
        figures.tm_edge(data)


def test_edge_fails_without_the_tester_current():
    data = edge()
    del data["i(vtm)"]
    with pytest.raises(MeasureError):
        figures.tm_edge(data)
