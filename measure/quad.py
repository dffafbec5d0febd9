"""Phase steps, quadrature error and duty of four clock phases."""

import numpy as np

from measure import edges

PHASES = ("ck0", "ck90", "ck180", "ck270")


def _rising(time, wave, level, start, name):
    found = edges.crossings(time, wave, level, "rise")
    found = found[found >= start]
    if len(found) < 2:
        raise ValueError(f"{name} has fewer than two rising edges at {level:g} after {start:g} s")
    return found


def phase_steps(time, waves, level, start, cycles=4):
    """Mean phase steps ck0->ck90->ck180->ck270->ck0 in degrees, over whole cycles after start.

    waves holds the four waveforms in that order, sampled at time. Each cycle runs
    from one rising edge of the first wave to the next and must hold exactly one
    rising edge of each other wave, in order. An even number of cycles is used,
    because the TSPC stages on the outputs load them differently on alternate cycles.
    """
    if len(waves) != 4:
        raise ValueError(f"four waveforms are needed, not {len(waves)}")
    found = [_rising(time, wave, level, start, name) for wave, name in zip(waves, PHASES)]
    marks = found[0]
    periods = np.diff(marks)
    if np.any(np.abs(periods - np.median(periods)) > 0.1 * np.median(periods)):
        raise ValueError(f"{PHASES[0]}'s period is not steady after {start:g} s")

    steps = []
    for begin, end in zip(marks[:-1], marks[1:]):
        times = [begin]
        for wave_edges, name in zip(found[1:], PHASES[1:]):
            inside = wave_edges[(wave_edges >= begin) & (wave_edges < end)]
            if len(inside) != 1:
                raise ValueError(f"{name} has {len(inside)} rising edges in one cycle of {PHASES[0]}")
            times.append(inside[0])
        times.append(end)
        if np.any(np.diff(times) <= 0):
            raise ValueError("rising edges are out of the order " + ", ".join(PHASES))
        steps.append(360.0 * np.diff(times) / (end - begin))

    whole = len(steps) - len(steps) % 2
    if whole < cycles:
        raise ValueError(f"only {len(steps)} whole cycles after {start:g} s, {cycles} needed")
    return np.mean(steps[:whole], axis=0)


def error(steps):
    """Largest deviation of a phase step from 90 degrees."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (4,) or not np.all(np.isfinite(steps)):
        raise ValueError("four finite phase steps are needed")
    return float(np.max(np.abs(steps - 90.0)))


def duty(time, wave, level, start, cycles=4):
    """Mean high time over whole periods after start, in percent."""
    rising = _rising(time, wave, level, start, "the waveform")
    falling = edges.crossings(time, wave, level, "fall")
    high = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in one period")
        high.append((inside[0] - begin) / (end - begin))
    whole = len(high) - len(high) % 2
    if whole < cycles:
        raise ValueError(f"only {len(high)} whole periods after {start:g} s, {cycles} needed")
    return 100.0 * float(np.mean(high[:whole]))
