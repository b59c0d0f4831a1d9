import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clamp_model as model  # noqa: E402
import extract  # noqa: E402
from figures import MeasureError  # noqa: E402


def linear_parameters(resistance, set_lag=(100.0,) * 4, tau=1e-6):
    """A clamp that is a plain resistor at every gate voltage, and a latch that never sets."""
    drain = np.linspace(0.0, 10.0, 11)
    gate = np.linspace(0.0, 10.0, 3)
    rails = [2.2, 5.5]
    return model.Parameters(
        tau=tau, forward=0.8, set_supply=0.8, set_lag=set_lag, reset_lag=(0.4, 0.5, 0.8, 1.0),
        release_rails=tuple(rails), driver_delay=(1e-9, 1e-9), rise_delay=1e-9, release_delay=(0.0, 0.0),
        release_gate=(0.0, 5.5), release_current=((1e-6, 1e-6), (1e-6, 1e-6)),
        gate_capacitance=((4e-12, 4e-12), (4e-12, 4e-12)), miller_capacitance=0.0,
        drain_grid=tuple(drain), gate_grid=tuple(gate),
        array_current=tuple(tuple(drain / resistance) for _ in gate),
        rail_grid=tuple(drain), rail_current=tuple(drain / resistance), ip_capacitance=0.0)


# DETECTOR

def test_ramp_lag_known_value():
    assert model.lag_under_ramp(1e6, 1e-6, 1e-6) == pytest.approx(1 - math.exp(-1), rel=1e-12)


def test_detector_steps_follow_the_ramp_closed_form():
    tau, slope, step = 0.7e-6, 2e6, 20e-9
    detn, rail = 0.0, 0.0
    for n in range(1, 201):
        detn = model.detector_step(detn, rail, slope * n * step, step, tau)
        rail = slope * n * step
    lag = rail - detn
    assert lag == pytest.approx(model.lag_under_ramp(slope, tau, 200 * step), rel=1e-9)
    assert lag != pytest.approx(model.lag_under_ramp(slope, 2 * tau, 200 * step), rel=0.1)


def test_detector_step_settles_to_a_flat_rail():
    assert model.detector_step(0.0, 5.0, 5.0, 1e-6, 1e-6) == pytest.approx(5.0 * (1 - math.exp(-1)))


# LATCH

def test_latch_point_is_straight_between_the_supplies():
    points = (0.7, 1.0, 1.2, 1.66)
    assert model.latch_point(points, 2.2) == pytest.approx(1.0)
    assert model.latch_point(points, 4.4) == pytest.approx(1.43)
    assert model.latch_point(points, 1.85) == pytest.approx(0.85)
    assert model.latch_point(points, 7.0) == pytest.approx(1.66)
    assert model.latch_point(points, 0.5) == pytest.approx(0.7)


# RAIL EQUATION

def test_rail_with_linear_clamp_matches_closed_form():
    clamp, source, capacitance = 20.0, 30.0, 100e-12
    parameters = linear_parameters(clamp)
    drive = model.Thevenin([(0, 10.0), (1.0, 10.0)], source)
    response = model.simulate(parameters, drive, 6e-9, 1e-12, rail_capacitance=capacitance)

    parallel = clamp * source / (clamp + source)
    expected = 10.0 * clamp / (clamp + source) * (1 - np.exp(-response.time / (parallel * capacitance)))
    assert np.max(np.abs(response.rail - expected)) < 0.01 * expected[-1]
    assert response.sets == 0

    halved = model.simulate(parameters, drive, 6e-9, 1e-12, rail_capacitance=2 * capacitance)
    assert abs(halved.rail[1200] - expected[1200]) > 0.1 * expected[1200]


def test_clamp_resistance_sets_the_final_rail():
    response = model.simulate(linear_parameters(10.0), model.Thevenin([(0, 6.0), (1.0, 6.0)], 50.0), 20e-9, 10e-12)
    assert response.rail[-1] == pytest.approx(6.0 * 10.0 / 60.0, rel=1e-3)


def test_human_body_source_delivers_its_charge():
    parameters = linear_parameters(1.0)
    response = model.simulate(parameters, model.HumanBody(2000.0), 2e-6, 0.2e-9)
    charge = np.trapezoid(response.channel, response.time)
    assert charge == pytest.approx(2000.0 * 100e-12, rel=0.02)
    assert np.max(response.channel) == pytest.approx(2000.0 / 1501.0, rel=0.1)


# FIGURES

def test_peak_error_is_relative_to_the_transistors_in_both_orders():
    assert model.peak_error_pct(4.2, 4.0) == pytest.approx(5.0)
    assert model.peak_error_pct(4.0, 4.2) == pytest.approx(100 * 0.2 / 4.2)
    with pytest.raises(model.ParameterError):
        model.peak_error_pct(4.0, 0.0)


@pytest.mark.parametrize("first, second", [(8.0, 4.0), (4.0, 8.0)])
def test_peak_rail_takes_the_higher_pulse_in_either_order(first, second):
    parameters = linear_parameters(10.0)
    pulses = model.Thevenin([(0, 0), (1e-9, first), (20e-9, first), (21e-9, 0),
                             (40e-9, 0), (41e-9, second), (60e-9, second), (61e-9, 0)], 10.0)
    assert model.peak_rail(parameters, pulses, duration=80e-9, step=10e-12) == pytest.approx(
        max(first, second) / 2, rel=1e-3)


def test_slowest_firing_ramp_meets_the_closed_form():
    # constant set lag of 1 V: fires while slope * tau * (1 - exp(-T/tau)) > 1 at T
    tau = 1e-6
    parameters = linear_parameters(10.0, set_lag=(1.0,) * 4, tau=tau)
    slowest = model.slowest_firing_ramp(parameters, top=5.5)
    slope = 5.5 / slowest
    assert slope * tau * (1 - math.exp(-slowest / tau)) == pytest.approx(1.0, rel=0.01)
    higher = model.slowest_firing_ramp(linear_parameters(10.0, set_lag=(2.0,) * 4, tau=tau), top=5.5)
    assert higher < slowest


@pytest.mark.parametrize("lag, fires", [((0.8,) * 4, True), ((1.2,) * 4, False)])
def test_train_fires_on_its_first_edge_above_the_set_lag(lag, fires):
    parameters = linear_parameters(10.0, set_lag=lag, tau=1e-6)
    assert model.train_fires(parameters, 1.0, 10e-6) == (1 if fires else 0)


def test_smallest_firing_amplitude_of_a_slow_train_is_the_set_lag():
    parameters = linear_parameters(10.0, set_lag=(0.9,) * 4, tau=1e-6)
    assert model.smallest_firing_amplitude(parameters, 10e-6) == pytest.approx(0.9, abs=0.01)


def test_on_resistance_of_a_resistor():
    assert model.Clamp(linear_parameters(3.0)).on_resistance() == pytest.approx(3.0, rel=1e-6)


# PARAMETER FILES

def raw_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(linear_parameters(10.0), path)
    return json.loads(path.read_text())


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(linear_parameters(10.0), path)
    assert model.load_parameters(path) == linear_parameters(10.0)


@pytest.mark.parametrize("change", [
    lambda raw: raw.pop("tau"),
    lambda raw: raw.update(tau="fast"),
    lambda raw: raw.update(tau=float("nan")),
    lambda raw: raw.update(set_lag=[1.0]),
    lambda raw: raw.update(drain_grid=raw["drain_grid"][::-1]),
    lambda raw: raw["array_current"].pop(),
    lambda raw: raw.update(release_current=[]),
    lambda raw: raw.update(gate_capacitance=[[0.0, 0.0], [0.0, 0.0]]),
])
def test_bad_parameters_fail(change, tmp_path):
    raw = raw_parameters(tmp_path)
    change(raw)
    with pytest.raises(model.ParameterError):
        model.parameters_from_dict(raw)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tau": 7e-7, "forward": ')
    with pytest.raises(model.ParameterError):
        model.load_parameters(garbled)


# BLOCK DECK FIGURES

def test_detector_figures_recover_tau():
    tau = 0.7e-6
    time = np.arange(0, 51e-6, 2e-9)
    rail = np.where(time < 40e-6, 5.5, 5.8)
    rail = np.where(time >= 50e-6, 3.8, rail)
    detn = np.where(time < 40e-6, 5.5, 5.8 - 0.3 * np.exp(-(time - 40e-6) / tau))
    detn = np.where(time >= 50e-6, 3.8 + 0.75, detn)
    data = {"time": time, "v(vdd5)": rail, "v(xcore_d.detn)": detn, "v(xcore_d.set)": np.zeros_like(time)}
    found = extract.detector_figures(data)
    assert found["tau"] == pytest.approx(tau, rel=0.01)
    assert found["forward"] == pytest.approx(0.75)


def test_detector_figures_refuse_a_set_latch():
    time = np.arange(0, 51e-6, 2e-9)
    data = {"time": time, "v(vdd5)": np.full_like(time, 5.5), "v(xcore_d.detn)": np.full_like(time, 5.5),
            "v(xcore_d.set)": np.full_like(time, 5.5)}
    with pytest.raises(MeasureError):
        extract.detector_figures(data)


def test_release_tables_of_a_constant_current_fall():
    # 10 uA out of 4 pF: the gate falls at 2.5 V/us from 5 V
    time = np.arange(0, 3e-6, 1e-9)
    gate = np.maximum(5.0 - 2.5e6 * time, 0.0)
    current = np.where(gate > 0, 10e-6, 0.0)
    currents, capacitances = extract.release_tables(time, gate, current)
    middle = int(np.argmin(np.abs(extract.RELEASE_GATE - 2.5)))
    assert currents[middle] == pytest.approx(10e-6, rel=0.02)
    assert capacitances[middle] == pytest.approx(4e-12, rel=0.02)


def test_read_columns_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v-sweep i(vdrain)\n0 1e-3\n0.1 2e-3\n")
    assert extract.read_columns(good, 2).shape == (2, 2)
    with pytest.raises(MeasureError):
        extract.read_columns(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep i(vdrain)\n0 1e-3\n0.1 abc\n")
    with pytest.raises(MeasureError):
        extract.read_columns(garbled)
    with pytest.raises(MeasureError):
        extract.read_columns(tmp_path / "absent.txt")


def test_failed_simulation_is_an_error(tmp_path):
    deck = "Deck that writes nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(extract.SimulationError):
        extract.run(tmp_path, "nothing", deck, ["nothing.raw"])


def test_hbm_level_scales_with_the_clamp_resistance():
    # a resistor clamp: the peak is proportional to the HBM voltage
    parameters = linear_parameters(2.0)
    per_kilovolt = model.peak_rail(parameters, model.HumanBody(1000.0), duration=150e-9, step=100e-12)
    level = model.hbm_level(parameters, limit=7.0)
    assert level == pytest.approx(7.0 / per_kilovolt * 1000.0, rel=0.01)
    assert model.hbm_level(linear_parameters(4.0), limit=7.0) == pytest.approx(level / 2, rel=0.02)
