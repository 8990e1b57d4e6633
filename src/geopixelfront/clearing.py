# ============================================================================
# clearing.py    Offsets after a large hit, and the clearing-charge search
# ============================================================================
import numpy as np

from .pulses import sample_at

# Baseline 10 ns before the first hit, offsets 5 ns before each later crossing's hit.
BASELINE_LEAD = 10e-9
SAMPLE_LEAD = 5e-9


def comparator_offsets(time, comparator, amplifier, start, period, crossings):
    """(comparator-input, CSA-output) offsets from their baselines just before crossings 1..crossings."""
    if crossings < 1:
        raise ValueError("at least one crossing is needed")
    baseline = sample_at(time, comparator, start - BASELINE_LEAD)[0], sample_at(time, amplifier, start - BASELINE_LEAD)[0]
    instants = start + period * np.arange(1, crossings + 1) - SAMPLE_LEAD
    return list(zip(sample_at(time, comparator, instants) - baseline[0],
                    sample_at(time, amplifier, instants) - baseline[1]))


def largest_clearing(clears, low, high, resolution):
    """Largest first charge in [low, high] for which clears(charge) holds, to within resolution.

    clears(low) must hold. If clears(high) holds too, high is returned with the flag False
    (the search did not bracket the edge); otherwise the flag is True."""
    if not low < high or resolution <= 0:
        raise ValueError("need low < high and a positive resolution")
    if not clears(low):
        raise ValueError(f"the lower end {low} does not clear")
    if clears(high):
        return high, False
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if clears(middle):
            low = middle
        else:
            high = middle
    return low, True
