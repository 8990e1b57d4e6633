# ============================================================================
# threshold.py    Injection scale and threshold from injection trials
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


def threshold_from_trials(charges, hits):
    """Threshold and its resolution from noiseless injection trials in any order, such as a
    bisection: the midpoint and the width of the gap between the largest charge that missed
    and the smallest that hit. Every miss must lie below every hit."""
    charges = np.asarray(charges, dtype=float)
    hits = np.asarray(hits)
    if charges.ndim != 1 or charges.size < 2 or charges.shape != hits.shape:
        raise ValueError("charges and hits must be equal arrays of two or more trials")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges must be finite")
    if not np.all(np.isin(hits, (0, 1))):
        raise ValueError("hits must be 0 or 1 for each trial")
    hits = hits.astype(bool)
    if hits.all():
        raise ValueError("every trial hit: threshold below the trials")
    if not hits.any():
        raise ValueError("no trial hit: threshold above the trials")
    missed, hit = charges[~hits].max(), charges[hits].min()
    if missed >= hit:
        raise ValueError(f"a trial of {missed:.1f} e missed while one of {hit:.1f} e hit")
    return float(0.5 * (missed + hit)), float(hit - missed)
