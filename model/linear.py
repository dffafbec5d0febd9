"""Linear phase-domain model of the third-order charge-pump loop.

Phase is in radians of the reference. An error of theta lasts theta / (2 pi)
reference periods, so a pump of gain_c_per_s coulombs per second of error
gives a mean current of gain_c_per_s theta / (2 pi) at any reference
frequency: Kpd = gain_c_per_s / (2 pi) A/rad, and
G(s) = Kpd Z(s) 2 pi Kvco / (s N) = gain_c_per_s Kvco Z(s) / (s N).
"""

import math

import numpy as np
from scipy import signal
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

POINTS_PER_DECADE = 400


def _check(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide):
    values = dict(pump_gain_c_per_s=pump_gain_c_per_s, kvco_hz_per_v=kvco_hz_per_v, r1_ohm=r1_ohm,
                  c1_f=c1_f, c2_f=c2_f, divide=divide)
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


def impedance(r1_ohm, c1_f, c2_f):
    """Z(s) of R1 in series with C1, with C2 across, as a function of s."""
    def z(s):
        series = r1_ohm + 1 / (s * c1_f)
        return series / (1 + s * c2_f * series)
    return z


def loop_gain(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide):
    """Open-loop gain G as a function of frequency in Hz."""
    _check(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide)
    z = impedance(r1_ohm, c1_f, c2_f)

    def gain(frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return pump_gain_c_per_s * kvco_hz_per_v * z(s) / (s * divide)
    return gain


def bandwidth_and_peaking(response, low_hz, high_hz):
    """-3 dB frequency and peak in dB of a low-pass response H(f) with |H| = 1 at low frequency.

    The bandwidth is the highest frequency at which |H| falls through -3 dB.
    """
    if not (0 < low_hz < high_hz and math.isfinite(high_hz)):
        raise ValueError("the search span must be positive and increasing")
    decades = math.log10(high_hz / low_hz)
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), int(decades * POINTS_PER_DECADE) + 2)
    magnitude = np.abs(response(frequency))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the response is not finite over the span")
    half = 1 / math.sqrt(2)
    above = np.nonzero(magnitude >= half)[0]
    if len(above) == 0 or above[-1] == len(frequency) - 1:
        raise ValueError("the response does not fall through -3 dB inside the span")
    index = above[-1]
    bandwidth = brentq(lambda f: abs(response(f)) - half, frequency[index], frequency[index + 1], xtol=1e-9,
                       rtol=1e-12)

    top = int(np.argmax(magnitude))
    left = math.log10(frequency[max(top - 1, 0)])
    right = math.log10(frequency[min(top + 1, len(frequency) - 1)])
    best = minimize_scalar(lambda x: -abs(response(10 ** x)), bounds=(left, right), method="bounded",
                           options={"xatol": 1e-9})
    peak = max(magnitude[top], -best.fun)
    return float(bandwidth), float(20 * math.log10(peak))


def closed_loop(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide):
    """-3 dB bandwidth in Hz and peaking in dB of H = G / (1 + G)."""
    gain = loop_gain(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide)
    # crossover of the proportional path sets the scale of the search
    scale = pump_gain_c_per_s * kvco_hz_per_v * r1_ohm / (2 * math.pi * divide)
    zero = 1 / (2 * math.pi * r1_ohm * c1_f)
    low = min(scale, zero) * 1e-4
    high = max(scale, zero) * 1e4

    def response(frequency_hz):
        g = gain(frequency_hz)
        return g / (1 + g)
    return bandwidth_and_peaking(response, low, high)


def band_dynamics(parameters, band, reference_hz):
    """Lock voltage, local Kvco, pulsed pump gain, bandwidth and peaking of one band at one reference."""
    vlock = parameters.lock_voltage(band, parameters.divide * reference_hz)
    kvco = parameters.local_gain(band, vlock)
    gain = parameters.pump.gain(vlock)
    bandwidth, peaking = closed_loop(gain, kvco, parameters.r1_ohm, parameters.c1_f, parameters.c2_f,
                                     parameters.divide)
    return dict(vctrl_v=vlock, kvco_hz_per_v=kvco, pump_gain_c_per_s=gain, bandwidth_hz=bandwidth,
                peaking_db=peaking)


def _error_system(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide, slow_gain_hz_per_v=0.0,
                  slow_tau_s=1e-6):
    """State space of 1 / (1 + G) with time in units of R1 C1, which keeps the coefficients near one.

    With a slow term the oscillator's gain is kvco + slow_gain / (1 + s slow_tau).
    """
    _check(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide)
    if not (math.isfinite(slow_gain_hz_per_v) and math.isfinite(slow_tau_s) and slow_tau_s > 0):
        raise ValueError("the slow term's gain must be finite and its time constant positive")
    unit = r1_ohm * c1_f
    series = c1_f * c2_f / (c1_f + c2_f)
    forward = pump_gain_c_per_s * unit ** 2 / (divide * (c1_f + c2_f))
    # 1/(1+G) = s^2 (1 + s a)(1 + s t) / (s^2 (1 + s a)(1 + s t) + f (1 + s)(kvco (1 + s t) + slow))
    a = r1_ohm * series / unit
    t = slow_tau_s / unit
    numerator = np.polymul([a, 1.0, 0.0, 0.0], [t, 1.0])
    tuning = [kvco_hz_per_v * t, kvco_hz_per_v + slow_gain_hz_per_v]
    denominator = np.polyadd(numerator, forward * np.polymul([1.0, 1.0], tuning))
    if slow_gain_hz_per_v == 0.0:
        numerator, denominator = [a, 1.0, 0.0, 0.0], [a, 1.0, forward * kvco_hz_per_v, forward * kvco_hz_per_v]
    system = signal.tf2ss(numerator, denominator)
    return unit, system


def error_step(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide, times_s, slow_gain_hz_per_v=0.0,
               slow_tau_s=1e-6):
    """Phase error after a unit step of reference phase, 1 / (1 + G) in time, at times_s from the step."""
    unit, (a, b, c, d) = _error_system(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide,
                                       slow_gain_hz_per_v, slow_tau_s)
    settle = np.linalg.solve(a, b)
    return np.array([float(d[0, 0] + (c @ (expm(a * t / unit) @ settle - settle))[0, 0]) if t >= 0 else 0.0
                     for t in np.asarray(times_s, dtype=float)])


def error_frequency_step(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide, times_s):
    """Phase error in seconds after the VCO runs faster by one part (df / f) from time 0.

    A faster VCO brings the feedback edge early, so the error goes negative,
    and the type-2 loop brings it back to zero.
    """
    unit, (a, b, c, d) = _error_system(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide)
    inverse = np.linalg.inv(a)
    identity = np.eye(len(a))
    values = []
    for t in np.asarray(times_s, dtype=float):
        if t < 0:
            values.append(0.0)
            continue
        x = t / unit
        ramp = d[0, 0] * x + (c @ inverse @ (inverse @ (expm(a * x) - identity) - x * identity) @ b)[0, 0]
        values.append(-float(ramp) * unit)
    return np.array(values)
