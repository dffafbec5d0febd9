"""Supply power from a sampled supply current."""

import numpy as np

from measure.edges import check_waveform


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts between start and stop.

    current is ngspice's branch current of the supply source, which is
    negative while the source delivers power.  The mean is the time
    integral over the window, so uneven time steps weigh correctly.
    """
    time, current = check_waveform(time, current)
    if not stop > start:
        raise ValueError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window is not inside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return -vdd * charge / (stop - start)
