"""Linear phase-domain model of the third-order charge-pump loop.

Phases are in radians of the reference (feedback phase = VCO phase / N). The
detector gain is Kpd = gain_c_per_s / (2 pi) in A/rad: a phase error of
theta is theta / (2 pi) reference periods, the pump delivers gain_c_per_s
coulombs per second of error each period, so the mean current is
gain_c_per_s * theta / (2 pi) whatever the reference frequency. The
oscillator gives 2 pi Kvco rad/s per volt, so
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


def error_step(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide, times_s):
    """Phase error after a unit step of reference phase, 1 / (1 + G) in time, at times_s from the step."""
    _check(pump_gain_c_per_s, kvco_hz_per_v, r1_ohm, c1_f, c2_f, divide)
    times = np.asarray(times_s, dtype=float)
    # time in units of the zero's time constant keeps the coefficients near one
    unit = r1_ohm * c1_f
    series = c1_f * c2_f / (c1_f + c2_f)
    forward = pump_gain_c_per_s * kvco_hz_per_v * unit ** 2 / (divide * (c1_f + c2_f))
    # 1/(1+G) = s^2 (1 + s a) / (s^2 (1 + s a) + k (1 + s)) with s in 1/unit
    a = r1_ohm * series / unit
    numerator = [a, 1.0, 0.0, 0.0]
    denominator = [a, 1.0, forward, forward]
    a_matrix, b_matrix, c_matrix, d_matrix = signal.tf2ss(numerator, denominator)
    settle = np.linalg.solve(a_matrix, b_matrix)
    error = [float(d_matrix[0, 0] + (c_matrix @ (expm(a_matrix * t / unit) @ settle - settle))[0, 0]) if t >= 0
             else 0.0 for t in times]
    return np.array(error)
