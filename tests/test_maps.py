import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import maps  # noqa: E402

HEADER = "# generated\nkind,corner,ramp_time_s,amplitude_v,period_s,sets,fire_vdd5_v,peak_channel_a,status\n"


def write(tmp_path, rows):
    path = tmp_path / "points.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return path


def test_points_are_read_with_their_numbers(tmp_path):
    path = write(tmp_path, ["ramp,tt,5e-08,,,1,1.31,1.22,ok", "train,ff_hot,,1.5,1e-07,0,,0.85,ok"])
    ramp, train = maps.read_transistor_points(path)
    assert ramp["ramp_time"] == 5e-08 and ramp["fire_vdd5"] == 1.31 and ramp["sets"] == 1
    assert train["amplitude"] == 1.5 and train["period"] == 1e-07 and train["fire_vdd5"] is None


@pytest.mark.parametrize("rows", [
    ["ramp,tt,5e-08,,,1,1.31,1.22,failed"],
    ["ramp,tt,5e-08,,,one,1.31,1.22,ok"],
    ["ramp,tt,abc,,,1,1.31,1.22,ok"],
    [],
])
def test_failed_or_garbled_points_fail(tmp_path, rows):
    with pytest.raises(maps.MapError):
        maps.read_transistor_points(write(tmp_path, rows))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(maps.MapError):
        maps.read_transistor_points(tmp_path / "absent.csv")


def test_outcome_of_a_point():
    assert maps.outcome({"sets": 1, "peak": 1.2}) == "set"
    assert maps.outcome({"sets": 0, "peak": 0.07}) == "conducts"
    assert maps.outcome({"sets": 0, "peak": 1e-6}) == "quiet"


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_counts_firing_and_takes_the_worst_error_in_either_order(order):
    rows = [
        {"model": "set", "transistor": "set", "error_v": 0.1},
        {"model": "set", "transistor": "conducts", "error_v": None},
        {"model": "quiet", "transistor": "set", "error_v": None},
        {"model": "set", "transistor": "set", "error_v": -0.4},
    ][::order]
    agree, count, worst = maps.agreement(rows)
    assert (agree, count) == (3, 4)
    assert worst == pytest.approx(0.4)
