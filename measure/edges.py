"""Edge times, frequency and phase error from sampled waveforms."""

import numpy as np


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and equal in length")
    if len(time) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation.

    edge is 'rise' or 'fall'.  A sample exactly on the level counts once.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = check_waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edge_times, skip=0):
    """Mean frequency from successive edges of one kind, skipping the first ones."""
    edges = np.asarray(edge_times, dtype=float)[skip:]
    if len(edges) < 2:
        raise ValueError("fewer than two edges left to measure a frequency")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference time for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so a
    positive error means feedback lags.  Reference edges with no feedback
    edge within half a reference period are an error: the loop is not
    near lock and the pairing would mean nothing.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise ValueError("too few edges to pair")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise ValueError("edge times do not increase")
    half_period = 0.5 * np.min(np.diff(reference))
    place = np.searchsorted(feedback, reference)
    before = feedback[np.clip(place - 1, 0, len(feedback) - 1)]
    after = feedback[np.clip(place, 0, len(feedback) - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    errors = nearest - reference
    if np.any(np.abs(errors) >= half_period):
        worst = errors[np.argmax(np.abs(errors))]
        raise ValueError(f"a feedback edge is {worst * 1e12:.0f} ps from its reference edge, past half a period")
    return errors


def lock_error(reference_edges, feedback_edges, cycles=16):
    """Largest absolute phase error over the last given reference cycles."""
    errors = phase_errors(reference_edges, feedback_edges)
    if len(errors) < cycles:
        raise ValueError(f"only {len(errors)} reference edges, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))
