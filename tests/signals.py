import numpy as np


def units(current):
    """Raw vectors for 26 array devices that each carry current / 26."""
    return {f"i(@m.xdut.xarray.xu{unit}.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])": current / 26 for unit in range(1, 27)}


def pulse(time, begin, end, high, low=0.0):
    return np.where((time >= begin) & (time <= end), high, low)
