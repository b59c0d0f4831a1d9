"""Writes the saves and the current sums of the clamp array's devices for the benches.

usage: array_probes.py NETLIST SAVES SUMS

NETLIST holds the array as the benches simulate it (.subckt clamp_array, one
line a device, as Magic extracts it). SAVES gets a .save line for each current
of each device, and SUMS an ngspice script that the decks source after the
transient: it adds the currents into array_channel and array_current and drops
the device vectors, so that the raw files stay small.
"""

import re
import sys

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
INSTANCE = "xdut.xarray"
ARRAY_WIDTH_UM = 2600.0

# ngspice reports id and isub as positive channel and substrate currents
# whichever diffusion Magic calls the drain, so both sides' GIDL and junction
# currents are added and the sums hold for either orientation.
CHANNEL = ("id",)
CURRENT = ("id", "isub", "igidl", "igisl", "-ibd", "-ibs")


class NetlistError(Exception):
    pass


def array_devices(text, subckt="clamp_array"):
    """Instance names and widths of the array's devices, in netlist order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = False
    devices = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and DEVICE in fields:
            width = re.search(r"\bw=([0-9.eE+-]+)", line)
            if width is None:
                raise NetlistError(f"device {fields[0]} has no w=")
            devices.append((fields[0].lower(), float(width.group(1))))
    if not found:
        raise NetlistError(f"no .subckt {subckt} in the netlist")
    if inside:
        raise NetlistError(f".subckt {subckt} has no .ends")
    total = sum(width for _, width in devices)
    if abs(total - ARRAY_WIDTH_UM) > 0.01 * ARRAY_WIDTH_UM:
        raise NetlistError(f"the array's devices add up to {total:g} um, not {ARRAY_WIDTH_UM:g} um")
    return [name for name, _ in devices]


def vector(name, part):
    return f"@m.{INSTANCE}.{name}.m{DEVICE}[{part}]"


def saves(names):
    parts = sorted({part.lstrip("-") for part in CURRENT})
    return "".join(f".save {vector(name, part)}\n" for name in names for part in parts)


def sums(names):
    lines = ["clamp array current sums", ".control"]
    for total, parts in (("array_channel", CHANNEL), ("array_current", CURRENT)):
        lines.append(f"let {total} = 0 * time")
        for name in names:
            for part in parts:
                sign = "-" if part.startswith("-") else "+"
                lines.append(f"let {total} = {total} {sign} {vector(name, part.lstrip('-'))}")
    parts = sorted({part.lstrip("-") for part in CURRENT})
    for name in names:
        lines.append("unlet " + " ".join(vector(name, part) for part in parts))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    netlist, save_path, sum_path = arguments
    try:
        with open(netlist) as handle:
            names = array_devices(handle.read())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"array_probes: {netlist}: {error}")
    with open(save_path, "w") as handle:
        handle.write(saves(names))
    with open(sum_path, "w") as handle:
        handle.write(sums(names))


if __name__ == "__main__":
    main(sys.argv[1:])
