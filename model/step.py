"""Phase-step response of the loop model from a locked state."""

import dataclasses

import numpy as np
from model.loop import Loop


@dataclasses.dataclass
class StepResponse:
    times_s: np.ndarray   # reference edges, from the edge that carries the step
    errors_s: np.ndarray  # feedback minus reference at each of them
    vctrl_v: np.ndarray   # vctrl at each of them (a feedback edge that leads has started its pulse)
    lock_vctrl_v: float


def lock_voltage(parameters, band, reference_hz, frequency_offset_hz=0.0):
    """vctrl at which the band, shifted by frequency_offset_hz, runs at divide times the reference."""
    return parameters.lock_voltage(band, parameters.divide * reference_hz - frequency_offset_hz)


def step_response(parameters, band, reference_hz, step_s, *, step_edge=0, edges=150, frequency_offset_hz=0.0,
                  vctrl=None, frequency_step_hz=0.0):
    """Phase error at each reference edge after the reference moves earlier by step_s.

    The filter starts charged to the lock voltage (or vctrl), the oscillator
    settled, and the first feedback edge at the zero-charge phase, so the
    error before the step is the static one. Edges are counted from the
    first comparison after the detector is released; from edge step_edge on
    every reference edge comes step_s earlier, so a positive step makes the
    feedback lag. The VCO runs faster by frequency_step_hz from the same edge.
    Returns edges - step_edge edges from the step on.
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
    start = (step_edge + 1) * period - step_s
    loop.advance(start)
    loop.frequency_offset_hz += frequency_step_hz
    samples = [loop.vctrl]
    for edge in range(step_edge + 1, edges):
        loop.advance(start + (edge - step_edge) * period)
        samples.append(loop.vctrl)
    loop.advance(start + (edges - step_edge - 0.25) * period)

    recorded = np.array(loop.errors[step_edge:edges])
    if len(recorded) != edges - step_edge:
        raise ValueError(f"only {len(recorded) + step_edge} of {edges} reference edges were compared")
    return StepResponse(recorded[:, 0] - start, recorded[:, 1], np.array(samples), float(vctrl))
