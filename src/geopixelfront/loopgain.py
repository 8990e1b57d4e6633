# ============================================================================
# loopgain.py    Loop gain and phase margin from Tian's two runs
# ============================================================================
import numpy as np


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the probe's voltage-injection run (v1, i1) and its
    current-injection run (v2, i2). v is the voltage at the probe's current
    node and i the current through the probe's voltage source, + to -."""
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    determinant = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / determinant)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first crossing of |T| through 1 from above.
    T follows the negative-feedback convention, so a stable loop has T > 0 at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise ValueError("frequency and loop gain must be equal arrays of two or more points")
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("loop gain holds non-finite values")
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    if not above[0]:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise ValueError("loop gain never falls through 1")
    k = crossings[0]
    log_magnitude = np.log10(magnitude[k:k + 2])
    log_frequency = np.log10(frequency[k:k + 2])
    log_unity = np.interp(0.0, log_magnitude[::-1], log_frequency[::-1])
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = np.interp(log_unity, log_frequency, phase[k:k + 2])
    return float(np.degrees(phase_at) + 180.0), float(10.0 ** log_unity)
