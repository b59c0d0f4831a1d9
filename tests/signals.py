import numpy as np

def units(current, substrate=None):
    """The array's summed vectors, as build/array_sums.sp leaves them, for an
    array that carries current in the channel and substrate of
    impact-ionisation current."""
    total = current if substrate is None else current + substrate
    return {"array_channel": current, "array_current": total}


def pulse(time, begin, end, high, low=0.0):
    return np.where((time >= begin) & (time <= end), high, low)
