import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "datasheet_table.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_table  # noqa: E402

CONFIG = os.path.join(CASES, "datasheet_config.toml")
VALUES = os.path.join(CASES, "datasheet_values.csv")

EXPECTED = [
    "| Row | Min | Typ | Max | Limit | Unit | Met |",
    "|---|---|---|---|---|---|---|",
    "| HBM peak \\| both temperatures | 3.7 | 4 to 4.6 | 4.8 | at most 7 | V | yes |",
    "| TLP current | 0.98 | 1.06 | 1.08 | at least 1 | A | no |",
    "| glitch settling | 0 | 0 to 120 | 150 | at most 200 | ns | yes |",
    "| 1.5 A TLP peak | 5.9 | 6.2 | 6.6 | at most 6.5 | V | no (stretch, not judged) |",
    "| leakage at ff_hot | 0.7 |  | 0.7 | at most 2 | uA | yes |",
]


@pytest.fixture
def datasheet(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), path)
    return path


def run(values, datasheet, config=CONFIG):
    return subprocess.run([sys.executable, SCRIPT, str(values), str(config), str(datasheet)],
                          capture_output=True, text=True)


# KNOWN ANSWER

def test_table_replaces_the_results(datasheet):
    result = run(VALUES, datasheet)
    assert result.returncode == 0, result.stderr
    lines = datasheet.read_text().splitlines()
    begin = lines.index(datasheet_table.BEGIN)
    end = lines.index(datasheet_table.END)
    assert lines[begin + 1:end] == [""] + EXPECTED + [""]
    assert lines[:begin] == ["# Datasheet", "", "The clamp is described here.", "", "## Results", ""]
    assert lines[end + 1:] == ["", "Notes after the table."]
    assert "stale" not in datasheet.read_text()


def test_second_run_gives_the_same_file(datasheet):
    assert run(VALUES, datasheet).returncode == 0
    first = datasheet.read_text()
    assert run(VALUES, datasheet).returncode == 0
    assert datasheet.read_text() == first


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_min_and_max_in_either_order(tmp_path, order):
    lines = open(VALUES).read().splitlines()
    body = lines[1:] if order == "forward" else lines[:0:-1]
    values = tmp_path / "values.csv"
    values.write_text("\n".join([lines[0]] + body) + "\n")
    temperatures, rows = datasheet_table.read_config(CONFIG)
    table = datasheet_table.build_table(datasheet_table.read_values(str(values)), temperatures, rows)
    assert table == EXPECTED


def test_typical_prefers_tt_at_its_own_temperature():
    entries = [("tt temp=-40", 3.0, "V"), ("tt", 5.0, "V"), ("tt temp=105", 9.0, "V"), ("ff_hot", 1.0, "V")]
    assert datasheet_table.typical(entries, {"tt": 27, "ff_hot": 105}) == "5"
    entries = [("tt temp=105", 9.0, "V"), ("tt temp=27", 5.0, "V")]
    assert datasheet_table.typical(entries, {"tt": 27}) == "5"


def test_limit_with_both_bounds():
    assert datasheet_table.limit_text({"min": 0.4, "max": 1.6}) == "at least 0.4 and at most 1.6"


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("case, message", [
    ("datasheet_short_line.csv", "columns"),
    ("datasheet_bad_value.csv", "not a number"),
    ("datasheet_missing_row.csv", "no values for 1 row(s) of the configuration: leakage"),
    ("datasheet_peak_only.csv", "no values for 4 row(s) of the configuration: current, settle, stretch_peak, leakage"),
    ("absent.csv", "no such file, run `make test` to write it"),
])
def test_bad_values_fail_and_leave_the_datasheet(datasheet, case, message):
    before = datasheet.read_text()
    result = run(os.path.join(CASES, case), datasheet)
    assert result.returncode != 0
    assert message in result.stderr
    assert datasheet.read_text() == before


def test_missing_end_marker_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet_no_end.md"), path)
    before = path.read_text()
    result = run(VALUES, path)
    assert result.returncode != 0
    assert "end of results" in result.stderr
    assert path.read_text() == before


def test_missing_datasheet_fails(tmp_path):
    result = run(VALUES, tmp_path / "datasheet.md")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_values_of_an_unknown_row_fail(tmp_path, datasheet):
    values = tmp_path / "values.csv"
    values.write_text(open(VALUES).read() + "quiescent,tt,0.02,uW,configured\n")
    result = run(values, datasheet)
    assert result.returncode != 0
    assert "quiescent" in result.stderr


def test_missing_values_point_to_make_test(tmp_path, datasheet):
    values = tmp_path / "build" / "signoff" / "vdd5_clamp" / "spec" / "values.csv"
    result = run(values, datasheet)
    assert result.returncode == 1
    assert result.stderr == f"datasheet_table.py: cannot read {values}: no such file, run `make test` to write it\n"
    assert result.stdout == ""
