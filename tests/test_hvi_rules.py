"""The HVI rules check (layout/hvi_rules.py) on small layouts drawn here,
and on the hold timer with its strip devices moved back onto the RT ring."""
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import hvi_rules  # noqa: E402

# typed here rather than taken from the check, so that a wrong layer there fails
HVI = (75, 20)
TAP = (65, 44)
DIFF = (65, 20)
# an HVI square 4 um wide at the origin
HVI_BOX = (0.0, 0.0, 4.0, 4.0)


def draw(tmp_path, shapes, name="probe"):
    """Writes a GDS with one cell named name holding (layer, box in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, (x0, y0, x1, y1) in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tap_below(gap, layer=TAP):
    return (layer, (1.0, -gap - 0.3, 3.0, -gap))


def rules(found):
    return [rule for rule, _ in found]


@pytest.mark.parametrize("gap", [0.17, 0.09])
def test_tap_closer_than_the_rule_is_found(tmp_path, gap):
    found = hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), tap_below(gap)]))
    assert rules(found) == ["diff/tap.23"]
    x, y = found[0][1]
    assert x == pytest.approx(2.0, abs=0.01)
    assert y == pytest.approx(-gap / 2, abs=0.01)


@pytest.mark.parametrize("gap", [0.18, 0.36])
def test_tap_at_the_rule_passes(tmp_path, gap):
    assert hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), tap_below(gap)])) == []


def test_diffusion_counts_as_tap(tmp_path):
    assert rules(hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), tap_below(0.1, DIFF)]))) == ["diff/tap.23"]


@pytest.mark.parametrize("box", [
    (4.1, 1.0, 4.5, 3.0),     # right
    (-0.5, 1.0, -0.1, 3.0),   # left
    (1.0, 4.1, 3.0, 4.5),     # above
])
def test_every_side_is_measured(tmp_path, box):
    assert rules(hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), (TAP, box)]))) == ["diff/tap.23"]


def test_tap_inside_hvi_is_not_measured_to_its_edge(tmp_path):
    inside = (TAP, (1.0, 0.05, 3.0, 0.4))
    assert hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), inside])) == []


@pytest.mark.parametrize("box", [
    (1.0, -0.3, 3.0, 0.3),    # across the edge
    (1.0, -0.3, 3.0, 0.0),    # touching it from outside
])
def test_tap_across_or_on_the_edge_is_found(tmp_path, box):
    assert "diff/tap.21" in rules(hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX), (TAP, box)])))


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_near_tap_is_found_in_either_order(tmp_path, order):
    near = (TAP, (1.0, -0.4, 3.0, -0.1))
    far = (TAP, (1.0, 4.3, 3.0, 4.6))
    found = hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX)] + [near, far][::order]))
    assert rules(found) == ["diff/tap.23"]
    assert found[0][1][1] == pytest.approx(-0.05, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(hvi_rules.Unreadable):
        hvi_rules.check(tmp_path / "probe.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "probe.gds"
    path.write_text("not a layout\n")
    with pytest.raises(hvi_rules.Unreadable):
        hvi_rules.check(path)


def test_cell_not_named_as_the_file_fails(tmp_path):
    path = draw(tmp_path, [(HVI, HVI_BOX), tap_below(0.5)], name="other")
    path = path.rename(tmp_path / "probe.gds")
    with pytest.raises(hvi_rules.Unreadable):
        hvi_rules.check(path)


def test_layout_without_diffusion_fails(tmp_path):
    with pytest.raises(hvi_rules.Unreadable):
        hvi_rules.check(draw(tmp_path, [(HVI, HVI_BOX)]))


def test_exit_status(tmp_path, capsys):
    clean = draw(tmp_path, [(HVI, HVI_BOX), tap_below(0.2)], name="clean")
    broken = draw(tmp_path, [(HVI, HVI_BOX), tap_below(0.1)], name="broken")
    assert hvi_rules.main([str(clean)]) == 0
    assert hvi_rules.main([str(clean), str(broken)]) == 1
    assert hvi_rules.main([str(broken), str(tmp_path / "absent.gds")]) == 2
    assert hvi_rules.main([]) == 2
    assert "broken: diff/tap.23 at (2.0, -0.05)" in capsys.readouterr().out


def build_hold_timer(tmp_path, patch=None):
    """Draws the hold timer with Magic from a copy of layout/, after the
    patch if one is given, and returns its GDS."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tmp_path, check=True)
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/hold_timer.tcl"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=300)
    gds = tmp_path / "build/layout/hold_timer.gds"
    assert gds.is_file(), "Magic wrote no hold_timer.gds"
    return gds


def test_hold_timer_as_drawn_is_clean(tmp_path):
    assert hvi_rules.check(build_hold_timer(tmp_path)) == []


def test_strip_on_the_rt_ring_is_found(tmp_path):
    found = hvi_rules.check(build_hold_timer(tmp_path, "tests/faults/strip_on_rt_ring.patch"))
    assert rules(found) == ["diff/tap.23"] * 4
    assert {y for _, (_, y) in found} == {36.51}
