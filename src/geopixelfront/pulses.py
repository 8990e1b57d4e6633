# ============================================================================
# pulses.py    Pulse and edge counting on logic waveforms
# ============================================================================
import numpy as np


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, signal


def rising_edges(time, signal, level, start=None, stop=None):
    """Times at which signal rises through level, within [start, stop)."""
    time, signal = _check(time, signal)
    high = signal > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    edges = t0 + (level - s0) * (t1 - t0) / (s1 - s0)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges < stop]
    return edges


def count_pulses(time, signal, level, start=None, stop=None):
    """Number of pulses (rising edges through level) within [start, stop)."""
    return int(rising_edges(time, signal, level, start, stop).size)


def sample_at(time, signal, instants):
    """Signal values at the given instants, by linear interpolation; every instant must lie in the record."""
    time, signal = _check(time, signal)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the record")
    return np.interp(instants, time, signal)


def latched_hits(time, clock, hit, level, start=None, stop=None, delay=20e-9):
    """Hit bits latched by the periphery: hit sampled `delay` after each rising clock edge within [start, stop)."""
    edges = rising_edges(time, clock, level, start, stop)
    instants = edges + delay
    instants = instants[instants <= np.asarray(time)[-1]]
    return int(np.count_nonzero(sample_at(time, hit, instants) > level))
