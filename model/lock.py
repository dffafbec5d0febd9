"""Lock instant from the phase error at each reference edge."""

import numpy as np


def lock_instant(times_s, errors_s, tolerance_s=20e-12):
    """The first reference edge from which every later error stays within +-tolerance_s."""
    times = np.asarray(times_s, dtype=float)
    errors = np.asarray(errors_s, dtype=float)
    if times.ndim != 1 or errors.ndim != 1 or len(times) != len(errors):
        raise ValueError("times and errors must be one-dimensional and equal in length")
    if len(times) == 0:
        raise ValueError("no phase errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a time or error is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("reference edge times do not increase")
    if not (np.isfinite(tolerance_s) and tolerance_s > 0):
        raise ValueError("tolerance must be positive and finite")

    outside = np.nonzero(np.abs(errors) > tolerance_s)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        raise ValueError(f"the last error ({errors[-1] * 1e12:.1f} ps) is outside +-{tolerance_s * 1e12:.1f} ps, "
                         "so the loop never locked")
    return float(times[outside[-1] + 1])
