# ============================================================================
# staircase.py    Injection scale and threshold from a charge staircase
# ============================================================================
import numpy as np


def injection_scale(reference_charge, reference_step, step_volts, steps):
    """Charge per volt and intercept of the injector, in electrons.

    reference_step is the CSA output step of a known sensor charge; steps are the
    output steps for the injector voltage steps step_volts (two or more sizes).
    Returns (electrons per volt, electrons at zero volts)."""
    step_volts = np.asarray(step_volts, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if step_volts.size < 2 or step_volts.shape != steps.shape:
        raise ValueError("need two or more injector steps, each with its output step")
    if len(np.unique(step_volts)) < 2:
        raise ValueError("injector steps must differ in size")
    if not (reference_charge > 0 and reference_step > 0):
        raise ValueError("reference charge and its output step must be positive")
    if not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError("injector output steps must be positive and finite")
    charges = steps * (reference_charge / reference_step)
    slope, intercept = np.polyfit(step_volts, charges, 1)
    if slope <= 0:
        raise ValueError("injected charge does not grow with the step")
    return float(slope), float(intercept)


def step_for_charge(charge, slope, intercept):
    """Injector voltage step that injects `charge` electrons."""
    return (charge - intercept) / slope


def threshold_from_staircase(charges, hits):
    """Threshold as the midpoint between the largest charge without a hit and the smallest with one.
    The staircase must be noiseless and monotonic: misses, then hits."""
    charges = np.asarray(charges, dtype=float)
    hits = np.asarray(hits)
    if charges.size < 2 or charges.shape != hits.shape:
        raise ValueError("charges and hits must be equal arrays of two or more steps")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charges must rise step by step")
    if not np.all(np.isin(hits, (0, 1))):
        raise ValueError("hits must be 0 or 1 for each step")
    hits = hits.astype(int)
    if hits[0] == 1:
        raise ValueError("the first step already hits: threshold below the staircase")
    if hits[-1] == 0:
        raise ValueError("no step hits: threshold above the staircase")
    first = int(np.argmax(hits))
    if np.any(hits[first:] == 0):
        raise ValueError("staircase is not monotonic")
    return float(0.5 * (charges[first - 1] + charges[first]))
