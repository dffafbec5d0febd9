"""Phase-step response of the loop model from a locked state."""

import dataclasses

import numpy as np
from scipy.optimize import brentq

from model.loop import Loop


@dataclasses.dataclass
class StepResponse:
    times_s: np.ndarray   # reference edges, from the edge that carries the step
    errors_s: np.ndarray  # feedback minus reference at each of them
    vctrl_v: np.ndarray   # vctrl at each of them, ahead of its pump pulse
    lock_vctrl_v: float


def lock_voltage(parameters, band, reference_hz, frequency_offset_hz=0.0):
    """vctrl at which the band runs at divide times the reference, inside its measured span."""
    vctrl = parameters.tuning[band][0] if band in parameters.tuning else parameters.tuning[min(parameters.tuning)][0]
    target = parameters.divide * reference_hz - frequency_offset_hz

    def miss(v):
        return parameters.frequency(band, v) - target
    low, high = float(vctrl[0]), float(vctrl[-1])
    if miss(low) * miss(high) > 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz between {low} and {high} V")
    return brentq(miss, low, high, xtol=1e-9)


def step_response(parameters, band, reference_hz, step_s, *, step_edge=0, edges=150, frequency_offset_hz=0.0,
                  vctrl=None):
    """Phase error at each reference edge after the reference moves earlier by step_s.

    The filter starts charged to the lock voltage (or vctrl), the oscillator
    settled, and the first feedback edge at the zero-charge phase, so the
    error before the step is the static one. Edges are counted from the
    first comparison after the detector is released; from edge step_edge on
    every reference edge comes step_s earlier, so a positive step makes the
    feedback lag. Returns edges - step_edge edges from the step on.
    """
    if not 0 <= step_edge < edges:
        raise ValueError("step_edge must lie inside the run")
    if vctrl is None:
        vctrl = lock_voltage(parameters, band, reference_hz, frequency_offset_hz)
    period = 1 / reference_hz
    loop = Loop(parameters, reference_hz, frequency_offset_hz=frequency_offset_hz, vctrl=vctrl)
    loop.start_settled(band)
    loop.release_latency_cycles = float(parameters.pump.offset(vctrl)) * loop.frequency()

    # the detector is released on the edge at time 0, so comparison j falls at (j + 1) periods
    loop.advance((step_edge + 0.5) * period)
    loop.move_reference(-step_s)
    samples = []
    for edge in range(step_edge, edges):
        loop.advance((edge + 1) * period - step_s)
        samples.append(loop.vctrl)
    loop.advance((edges + 0.75) * period)

    recorded = np.array(loop.errors[step_edge:edges])
    if len(recorded) != edges - step_edge:
        raise ValueError(f"only {len(recorded) + step_edge} of {edges} reference edges were compared")
    times = recorded[:, 0] - ((step_edge + 1) * period - step_s)
    return StepResponse(times, recorded[:, 1], np.array(samples), float(vctrl))
