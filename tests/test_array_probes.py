import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import array_probes  # noqa: E402
import figures  # noqa: E402
from array_probes import NetlistError  # noqa: E402

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"


def extracted(fingers=208, width=12.5, swapped=3, subckt="clamp_array"):
    """An array as Magic writes it: one finger a line, every third one with
    drain and source named the other way round, and a wire piece between."""
    lines = [f".subckt {subckt} VDD5 VSS GATE"]
    for index in range(fingers):
        drain, source = ("VSS", "VDD5") if index % swapped == 0 else ("VDD5", "VSS")
        lines.append(f"X{index} {drain} GATE {source} VSS {DEVICE} ad=1.8 pd=13.1 as=1.8 ps=13.1 "
                     f"w={width} l=0.5")
        if index == 100:
            lines.append("R0 VDD5 VDD5__1 0.01")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# NETLIST

def test_devices_in_netlist_order():
    names = array_probes.array_devices(extracted(), "clamp_array")
    assert len(names) == 208
    assert names[:2] == ["x0", "x1"]


def test_continuation_lines_are_joined():
    text = extracted().replace(" w=12.5 l=0.5", "\n+ w=12.5 l=0.5")
    assert len(array_probes.array_devices(text, "clamp_array")) == 208


def test_each_array_has_its_width():
    assert len(array_probes.array_devices(extracted(fingers=128, subckt="tm_clamp"), "tm_clamp")) == 128
    with pytest.raises(NetlistError) as caught:
        array_probes.array_devices(extracted(subckt="tm_clamp"), "tm_clamp")
    assert "tm_clamp add up to 2600 um, not 1600 um" in str(caught.value)


@pytest.mark.parametrize("text, fault", [
    (extracted().replace(".ends", ""), "has no .ends"),
    (extracted(fingers=104), "add up to 1300 um, not 2600 um"),
    (extracted(width=25.0), "add up to 5200 um"),
    (extracted().replace("w=12.5", "W_12.5", 1), "device X0 has no w="),
])
def test_bad_netlists_fail(text, fault):
    with pytest.raises(NetlistError) as caught:
        array_probes.array_devices(text, "clamp_array")
    assert fault in str(caught.value)


@pytest.mark.parametrize("text, fault", [
    (extracted(subckt="clamp_unit"), "found none"),
    (extracted() + extracted(fingers=128, subckt="tm_clamp"), "found ['clamp_array', 'tm_clamp']"),
])
def test_one_known_array_a_netlist(text, fault):
    with pytest.raises(NetlistError) as caught:
        array_probes.subckt_of(text)
    assert fault in str(caught.value)


def run_script(tmp_path, *netlists):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "array_probes.py"),
                           str(tmp_path / "s.inc"), str(tmp_path / "s.sp"), *map(str, netlists)],
                          capture_output=True, text=True)


def test_script_refuses_a_missing_netlist(tmp_path):
    result = run_script(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "s.inc").exists()


def test_script_writes_both_arrays(tmp_path):
    (tmp_path / "array.spice").write_text(extracted())
    (tmp_path / "tm.spice").write_text(extracted(fingers=128, subckt="tm_clamp"))
    assert run_script(tmp_path, tmp_path / "array.spice", tmp_path / "tm.spice").returncode == 0
    saves = (tmp_path / "s.inc").read_text()
    assert saves.count("@m.xdut.xarray.") == 208 * 2
    assert saves.count("@m.xdut.xtm.xclamp.") == 128
    assert "let tm_channel = tm_channel + @m.xdut.xtm.xclamp.x127." in (tmp_path / "s.sp").read_text()


# SUMS IN NGSPICE

# BSIM4 with its default parameters stands in for the kit's device, under the
# kit's subcircuit and device names, so that the vector names are the benches'.
DECK = """array sums test
.model nbsim nmos level=54 version=4.5 alpha0=1e-5 beta0=10
.subckt {device} d g s b w=1 l=1
m{device} d g s b nbsim w={{w*1e-6}} l={{l*1e-6}}
.ends
{array}
.subckt vdd5_clamp VDD5 VSS GATE
xarray VDD5 VSS GATE clamp_array
.ends
vdrain VDD5 0 pwl(0 0 0.5u {volts})
vgate GATE 0 pwl(0 0 0.5u {volts})
xdut VDD5 0 GATE vdd5_clamp
.include {saves}
.save i(vdrain)
.control
set filetype=ascii
tran 50n 1u
source {sums}
write {raw}
.endc
.end
"""


def run_sums(tmp_path, volts):
    netlist = tmp_path / "array.spice"
    netlist.write_text(extracted())
    saves, sums, raw = tmp_path / "saves.inc", tmp_path / "sums.sp", tmp_path / "test.raw"
    array_probes.main([str(saves), str(sums), str(netlist)])
    deck = tmp_path / "test.sp"
    deck.write_text(DECK.format(device=DEVICE, array=extracted(), volts=volts, saves=saves, sums=sums, raw=raw))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures.read_raw(raw)


def test_sums_match_the_supply_current(tmp_path):
    data = run_sums(tmp_path, 3.0)
    supply = -data["i(vdrain)"]
    channel, current = data["array_channel"][-1], data["array_current"][-1]
    assert supply[-1] > 1e-3
    assert current == pytest.approx(supply[-1], rel=1e-4)
    assert 0.02 < 1 - channel / current < 0.5


def test_sums_drop_the_device_vectors(tmp_path):
    data = run_sums(tmp_path, 3.0)
    assert not [name for name in data if "@m." in name]
    assert {"array_channel", "array_current"} <= set(data)
