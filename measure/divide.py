"""Divider periods counted in cycles of the clock that drives it."""

import numpy as np

from measure.edges import check_waveform, crossings

# an output period counts as wrong when it is this many input cycles off the ratio
TOLERANCE = 0.25


def rising_edges(time, value, low, high):
    """Rising edges that swing from below low to above high, timed where they cross the middle.

    A pulse that turns back between low and high is no edge, so a runt never
    passes for a clock edge.
    """
    if not low < high:
        raise ValueError(f"low level {low} is not below high level {high}")
    time, value = check_waveform(time, value)
    state = np.where(value >= high, 1, np.where(value <= low, -1, 0))
    known = np.nonzero(state)[0]
    if len(known) < 2:
        return np.array([])
    levels = state[known]
    arrivals = known[1:][(levels[:-1] == -1) & (levels[1:] == 1)]
    middle = crossings(time, value, 0.5 * (low + high), "rise")
    place = np.searchsorted(middle, time[arrivals], side="right") - 1
    return middle[place]


def input_cycles(input_rises, times):
    """Input cycles elapsed at each of times, counted from the input's first rising crossing."""
    input_rises = np.asarray(input_rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(input_rises) < 2 or np.any(np.diff(input_rises) <= 0):
        raise ValueError("the input needs two or more rising crossings in increasing order")
    if np.any(times < input_rises[0]) or np.any(times > input_rises[-1]):
        raise ValueError("a time lies outside the input's rising crossings")
    return np.interp(times, input_rises, np.arange(len(input_rises)))


def divide_errors(input_rises, output_rises, start, stop, ratio=2, tolerance=TOLERANCE):
    """Output periods between start and stop that are not ratio input periods.

    The stretch from start to the first output edge, and from the last one to
    stop, counts as well once it is already longer than a period, so an output
    that stops or never starts is an error too.
    """
    if not start < stop:
        raise ValueError(f"window start {start} is not before its stop {stop}")
    output_rises = np.asarray(output_rises, dtype=float)
    if np.any(np.diff(output_rises) <= 0):
        raise ValueError("output edge times do not increase")
    inside = output_rises[(output_rises >= start) & (output_rises <= stop)]
    marks = np.concatenate([[start], inside, [stop]])
    cycles = np.diff(input_cycles(input_rises, marks))
    if len(inside) == 0:
        if cycles[0] <= ratio + tolerance:
            raise ValueError(f"the window holds only {cycles[0]:.2f} input cycles, too few to judge a period")
        return 1
    closed = cycles[1:-1]
    wrong = int(np.count_nonzero(np.abs(closed - ratio) > tolerance))
    open_ends = int(np.count_nonzero(cycles[[0, -1]] > ratio + tolerance))
    return wrong + open_ends
