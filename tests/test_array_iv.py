import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "figures.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402


def ramp(points=2001, peak=1.6, knee=3.3, resistance=0.9):
    """A slow ramp into an array that holds knee plus resistance times the pin
    current; ngspice gives the source current flowing out of the line as negative."""
    time = np.linspace(0, 2e-6, points)
    current = np.linspace(0, peak, points)
    return {"time": time, "v(vdd5)": knee + resistance * current, "i(vline)": -current}


def write_raw(path, data):
    names = list(data)
    lines = ["Title: array_iv test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(data["time"])):
        lines.append(f" {point}\t{data[names[0]][point]:.15e}")
        lines += [f"\t{data[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_rail_at_one_ampere():
    assert figures.array_iv(ramp())["vdd5_at_1a_v"] == pytest.approx(4.2, abs=1e-6)


# 1 A falls between two coarse points, where the rail is read by interpolation
def test_rail_is_read_between_points():
    assert figures.array_iv(ramp(points=9))["vdd5_at_1a_v"] == pytest.approx(4.2, abs=1e-6)


def test_the_first_pass_counts():
    time = np.linspace(0, 3e-6, 3001)
    current = np.interp(time, [0, 1e-6, 2e-6, 3e-6], [0, 1.5, 0.5, 1.5])
    vdd5 = np.where(time < 1.5e-6, 3.3, 5.0) + 0.9 * current
    result = figures.array_iv({"time": time, "v(vdd5)": vdd5, "i(vline)": -current})
    assert result["vdd5_at_1a_v"] == pytest.approx(4.2, abs=1e-3)


def test_current_of_the_wrong_sign_fails():
    data = ramp()
    data["i(vline)"] = -data["i(vline)"]
    with pytest.raises(MeasureError, match="never passes 1 A"):
        figures.array_iv(data)


def test_current_short_of_one_ampere_fails():
    with pytest.raises(MeasureError, match="never passes 1 A"):
        figures.array_iv(ramp(peak=0.9))


@pytest.mark.parametrize("missing", ["v(vdd5)", "i(vline)"])
def test_missing_vector_fails(missing):
    data = ramp()
    del data[missing]
    with pytest.raises(MeasureError, match=r"vector .* is missing"):
        figures.array_iv(data)


def test_main_prints_the_figure(tmp_path):
    write_raw(tmp_path / "array_iv.raw", ramp(points=201))
    result = subprocess.run([sys.executable, SCRIPT, "array_iv"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vdd5_at_1a_v = 4.2\n"


def test_main_refuses_a_garbled_raw_file(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_value.txt"), tmp_path / "array_iv.raw")
    result = subprocess.run([sys.executable, SCRIPT, "array_iv"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("array_iv: ")
    assert "unreadable value" in result.stderr
    assert result.stdout == ""
