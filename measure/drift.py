"""Frequency drift of a free-running oscillator from its rising edges."""

import numpy as np

from measure import edges


def window_frequencies(edge_times, start, span, window):
    """Mean frequency over each whole window from start to start + span, with the window centres."""
    times = np.asarray(edge_times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError("edge times must be one-dimensional and finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times do not increase")
    if not (window > 0 and span >= 2 * window):
        raise ValueError("the span must hold at least two windows")
    if len(times) < 2 or times[0] > start or times[-1] < start + span:
        raise ValueError(f"the edges cover {times[0] * 1e9 if len(times) else 0:.1f} to "
                         f"{times[-1] * 1e9 if len(times) else 0:.1f} ns, not {start * 1e9:.1f} to "
                         f"{(start + span) * 1e9:.1f} ns")
    count = int(round(span / window))
    centres, frequencies = [], []
    for index in range(count):
        early = start + index * window
        inside = times[(times >= early) & (times < early + window)]
        frequencies.append(edges.frequency(inside))
        centres.append(early + window / 2)
    return np.array(centres), np.array(frequencies)


def drift(edge_times, start, span, window):
    """Highest less lowest window frequency over the span."""
    _, frequencies = window_frequencies(edge_times, start, span, window)
    return float(np.max(frequencies) - np.min(frequencies))
