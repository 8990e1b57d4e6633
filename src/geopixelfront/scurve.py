# ============================================================================
# scurve.py    Threshold and noise from an S-curve erf fit
# ============================================================================
import argparse
import csv
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erf

EDGES            = ("rising", "falling")
COLUMNS          = ("charge_e", "injections", "hits")
MINIMUM_POINTS   = 5
MINIMUM_INSIDE   = 2
MONOTONIC_SIGMAS = 4.0
REWEIGHTS        = 3


@dataclass(frozen=True)
class ScurveFit:
    threshold_e: float
    noise_e: float
    threshold_error_e: float
    noise_error_e: float
    edge: str


class Scan(NamedTuple):
    charges_e: np.ndarray
    injections: np.ndarray
    hits: np.ndarray


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def scurve(charges_e, threshold_e, noise_e, edge="rising"):
    """Hit fraction of an erf edge at the given charges."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    sign = 1.0 if edge == "rising" else -1.0
    return 0.5 * (1.0 + sign * erf((np.asarray(charges_e, dtype=float) - threshold_e) / (np.sqrt(2.0) * noise_e)))


def guarded_fraction(hits, injections):
    """Hit fraction pulled half a count inside 0 and 1, so a full or empty point keeps a variance."""
    return (hits + 0.5) / (injections + 1.0)


def binomial_variance(hits, injections):
    fraction = guarded_fraction(hits, injections)
    return fraction * (1.0 - fraction) / injections


# ----------------------------------------------------------------------------
# Scan checks
# ----------------------------------------------------------------------------

def checked_scan(charges_e, hits, injections):
    """Charges, hits and injections as float arrays, or ValueError on a garbled scan."""
    charges_e = np.asarray(charges_e, dtype=float)
    hits = np.asarray(hits, dtype=float)
    injections = np.asarray(injections, dtype=float)
    if injections.ndim == 0:
        injections = np.full(hits.shape, float(injections))
    if charges_e.ndim != 1 or charges_e.shape != hits.shape or hits.shape != injections.shape:
        raise ValueError(f"charges ({charges_e.size}), hits ({hits.size}) and injections ({injections.size}) "
                         "must be one-dimensional and of equal length")

    for name, values in (("charges", charges_e), ("hits", hits), ("injections", injections)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be finite, found {values[~np.isfinite(values)][0]}")
    if np.any(injections < 1) or np.any(injections != np.round(injections)):
        raise ValueError("injections must be whole numbers of at least 1")
    if np.any(hits != np.round(hits)):
        raise ValueError("hits must be whole numbers")
    outside = (hits < 0) | (hits > injections)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise ValueError(f"hit fraction outside 0 to 1 at {charges_e[index]:g} e "
                         f"({hits[index]:g} hits of {injections[index]:g})")

    if charges_e.size < MINIMUM_POINTS:
        raise ValueError(f"{charges_e.size} points, at least {MINIMUM_POINTS} are needed")
    steps = np.diff(charges_e)
    if np.any(steps == 0):
        index = int(np.argmax(steps == 0))
        raise ValueError(f"charge {charges_e[index]:g} e is repeated")
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0))
        raise ValueError(f"charges must rise strictly, {charges_e[index + 1]:g} e follows {charges_e[index]:g} e")

    if np.all(hits == 0):
        raise ValueError("no transition, no point has a hit")
    if np.all(hits == injections):
        raise ValueError("no transition, every injection hit at every point")
    inside = np.count_nonzero((hits > 0) & (hits < injections))
    if inside < MINIMUM_INSIDE:
        raise ValueError(f"{inside} point(s) strictly between 0 and 1, at least {MINIMUM_INSIDE} are needed")
    return charges_e, hits, injections


def scan_edge(fractions):
    """Edge of the scan from the signs of every later-minus-earlier fraction difference."""
    differences = fractions[None, :] - fractions[:, None]
    score = np.sum(np.sign(np.triu(differences, 1)))
    if score > 0:
        return "rising"
    if score < 0:
        return "falling"
    raise ValueError("the scan neither rises nor falls with charge")


def check_monotonic(charges_e, hits, injections, edge):
    """ValueError when the scan steps against its edge by more than binomial noise explains.

    On a rising edge no fraction may exceed the fraction at any higher charge by
    more than MONOTONIC_SIGMAS standard deviations of their difference, and on a
    falling edge none may fall short of it by as much. Each point's variance is
    f (1 - f) / n with f = (hits + 0.5) / (n + 1). Every pair is compared, not
    only neighbours, so a slow dip over several points is caught too."""
    fractions = hits / injections
    variances = binomial_variance(hits, injections)
    sign = 1.0 if edge == "rising" else -1.0
    against = sign * (fractions[:, None] - fractions[None, :])
    sigmas = np.sqrt(variances[:, None] + variances[None, :])
    score = np.triu(against / sigmas, 1)
    if score.max() > MONOTONIC_SIGMAS:
        first, second = np.unravel_index(np.argmax(score), score.shape)
        raise ValueError(f"scan is not monotonic: {fractions[first]:.3f} at {charges_e[first]:g} e against "
                         f"{fractions[second]:.3f} at {charges_e[second]:g} e on a {edge} edge, "
                         f"{score[first, second]:.1f} binomial sigma (limit {MONOTONIC_SIGMAS:g})")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_scurve(charges_e, hits, injections, edge="rising"):
    """Threshold and noise in electrons of an erf S-curve, with their 1-sigma fit errors.

    injections is one count for every point or one per point. edge is "rising",
    "falling", or None to take it from the scan. Points are weighted by their
    binomial variance. A garbled scan raises ValueError."""
    if edge is not None and edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)} or None, not {edge!r}")
    charges_e, hits, injections = checked_scan(charges_e, hits, injections)
    fractions = hits / injections

    found = scan_edge(fractions)
    if edge is not None and edge != found:
        raise ValueError(f"the scan has a {found} edge, not the {edge} edge that was named")
    edge = found
    check_monotonic(charges_e, hits, injections, edge)

    # start values
    inside = (hits > 0) & (hits < injections)
    middle = charges_e[inside]
    start_threshold = charges_e[np.argmin(np.abs(fractions - 0.5))]
    start_noise = max(0.25 * (middle.max() - middle.min()), 0.5 * np.min(np.diff(charges_e)))

    # Charges are centred and scaled before the fit to keep the two parameters
    # of one order for the optimizer.
    centre, scale = start_threshold, start_noise

    def model(charge, threshold, noise):
        return scurve(charge, threshold, noise, edge)

    # The weights start from the measured fractions and are then taken from the
    # fitted curve, which removes the pull of low-count tail points on the noise.
    scaled = (charges_e - centre) / scale
    values = np.array([0.0, 1.0])
    for fit in range(REWEIGHTS + 1):
        if fit == 0:
            sigma = np.sqrt(binomial_variance(hits, injections))
        else:
            sigma = np.sqrt(binomial_variance(injections * model(scaled, *values), injections))
        try:
            values, covariance = curve_fit(model, scaled, fractions, p0=values, sigma=sigma,
                                           absolute_sigma=True, maxfev=2000)
        except (RuntimeError, ValueError) as error:
            raise ValueError(f"the erf fit did not converge: {error}") from None
        if not np.all(np.isfinite(values)):
            raise ValueError("the erf fit did not converge to finite values")
        if values[1] <= 0:
            raise ValueError(f"the erf fit gave a noise of {scale * values[1]:g} e, which is not positive")

    threshold, noise = centre + scale * values[0], scale * values[1]
    errors = scale * np.sqrt(np.diag(covariance))
    if not np.all(np.isfinite(errors)):
        raise ValueError("the erf fit gave no finite errors")
    if not charges_e[0] <= threshold <= charges_e[-1]:
        raise ValueError(f"the fitted threshold {threshold:.1f} e lies outside the scan "
                         f"({charges_e[0]:g} to {charges_e[-1]:g} e)")
    if noise > charges_e[-1] - charges_e[0]:
        raise ValueError(f"the fitted noise {noise:.1f} e is wider than the scan")
    return ScurveFit(float(threshold), float(noise), float(errors[0]), float(errors[1]), edge)


# ----------------------------------------------------------------------------
# Scan files
# ----------------------------------------------------------------------------

def write_scan(path, charges_e, injections, hits, comment=None):
    """Write a scan as CSV with the columns charge_e, injections, hits, after an optional '#' line."""
    injections = np.broadcast_to(np.asarray(injections, dtype=float), np.shape(charges_e))
    if not len(charges_e) == len(injections) == len(hits):
        raise ValueError("charges, injections and hits must be of equal length")
    with open(path, "w", newline="") as handle:
        if comment:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in zip(charges_e, injections, hits):
            writer.writerow(f"{float(value):.10g}" for value in row)


def read_scan(path):
    """Scan from a CSV written by write_scan. Lines starting with '#' are skipped."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or tuple(field.strip() for field in rows[0]) != COLUMNS:
        raise ValueError(f"{path}: the header must be {','.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: data row {number - 1} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ValueError(f"{path}: data row {number - 1} is not numeric: {','.join(row)}") from None
    table = np.array(values, dtype=float).reshape(-1, len(COLUMNS))
    return Scan(table[:, 0], table[:, 1], table[:, 2])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geopixelfront.scurve",
                                     description="Fit an erf to an S-curve scan.")
    parser.add_argument("scan", help="CSV with the columns charge_e, injections, hits")
    parser.add_argument("--edge", choices=EDGES, help="edge polarity, taken from the scan when not given")
    arguments = parser.parse_args(argv)

    try:
        scan = read_scan(arguments.scan)
    except (OSError, ValueError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1
    try:
        result = fit_scurve(scan.charges_e, scan.hits, scan.injections, edge=arguments.edge)
    except ValueError as error:
        print(f"scurve: {arguments.scan}: {error}", file=sys.stderr)
        return 1
    print(f"scurve_threshold_e = {result.threshold_e:.2f}")
    print(f"scurve_noise_e = {result.noise_e:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
