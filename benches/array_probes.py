"""Writes the saves and the current sums of the clamp arrays' devices for the benches.

usage: array_probes.py SAVES SUMS NETLIST...

Each NETLIST holds one drawn array as Magic extracts it, one line a device.
SAVES gets a .save line for each current of each device, and SUMS an ngspice
script that the decks source after the transient: it adds the currents into
the sums below and drops the device vectors, so that the raw files stay small.
"""

import re
import sys

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"

# ngspice reports id and isub as positive channel and substrate currents
# whichever diffusion Magic calls the drain, so the sums hold for either
# orientation. GIDL and junction currents are left out: the whole IP leaks
# 0.71 uA at ff_hot, and the figures that use array_current judge 1 mA or
# more.
CHANNEL = ("id",)
CURRENT = ("id", "isub")

# subcircuit: instance in the benches, width in um, and the sums with their parts
ARRAYS = {
    "clamp_array": ("xdut.xarray", 2600.0, {"array_channel": CHANNEL, "array_current": CURRENT}),
    "tm_clamp": ("xdut.xtm.xclamp", 1600.0, {"tm_channel": CHANNEL}),
}


class NetlistError(Exception):
    pass


def array_devices(text, subckt):
    """Instance names of the array's devices, in netlist order."""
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
    expected = ARRAYS[subckt][1]
    total = sum(width for _, width in devices)
    if abs(total - expected) > 0.01 * expected:
        raise NetlistError(f"the devices of {subckt} add up to {total:g} um, not {expected:g} um")
    return [name for name, _ in devices]


def subckt_of(text):
    """The one array that the netlist defines."""
    found = [name for name in ARRAYS if re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I)]
    if len(found) != 1:
        raise NetlistError(f"expected one of {', '.join(ARRAYS)}, found {found or 'none'}")
    return found[0]


def vector(instance, name, part):
    return f"@m.{instance}.{name}.m{DEVICE}[{part}]"


def parts(sums):
    return sorted({part for totals in sums.values() for part in totals})


def saves(subckt, names):
    instance, _, sums = ARRAYS[subckt]
    return "".join(f".save {vector(instance, name, part)}\n" for name in names for part in parts(sums))


def sum_lines(subckt, names):
    instance, _, sums = ARRAYS[subckt]
    lines = []
    for total, terms in sums.items():
        lines.append(f"let {total} = 0 * time")
        for name in names:
            for part in terms:
                lines.append(f"let {total} = {total} + {vector(instance, name, part)}")
    for name in names:
        lines.append("unlet " + " ".join(vector(instance, name, part) for part in parts(sums)))
    return lines


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    save_path, sum_path, netlists = arguments[0], arguments[1], arguments[2:]
    save_text = ""
    lines = ["clamp array current sums", ".control"]
    for netlist in netlists:
        try:
            with open(netlist) as handle:
                text = handle.read()
            subckt = subckt_of(text)
            names = array_devices(text, subckt)
        except (OSError, NetlistError) as error:
            raise SystemExit(f"array_probes: {netlist}: {error}")
        save_text += saves(subckt, names)
        lines += sum_lines(subckt, names)
    lines += [".endc", ".end"]
    with open(save_path, "w") as handle:
        handle.write(save_text)
    with open(sum_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
