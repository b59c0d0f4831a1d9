import numpy as np

PARTS = ("id", "isub", "igidl", "ibd")


def units(current, substrate=None):
    """Raw vectors for 26 array devices that each carry current / 26 in the
    channel and substrate / 26 of impact-ionisation current."""
    shares = {"id": current / 26, "isub": np.zeros_like(current) if substrate is None else substrate / 26,
              "igidl": np.zeros_like(current), "ibd": np.zeros_like(current)}
    return {f"i(@m.xdut.xarray.xu{unit}.xm1.msky130_fd_pr__nfet_g5v0d10v5[{part}])": shares[part]
            for unit in range(1, 27) for part in PARTS}


def pulse(time, begin, end, high, low=0.0):
    return np.where((time >= begin) & (time <= end), high, low)
