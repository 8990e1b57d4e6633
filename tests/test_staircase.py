# ============================================================================
# test_staircase.py    Injection scale and staircase threshold
# ============================================================================
import numpy as np
import pytest

from geopixelfront.staircase import injection_scale, step_for_charge, threshold_from_staircase


def test_scale_recovers_slope_and_feedthrough():
    # 2.5 fF gives 15604 e/V; a feedthrough of 40 e is added to every step
    slope, intercept = 2.5e-15 / 1.602e-19, 40.0
    volts = np.array([0.064, 0.128])
    charges = slope * volts + intercept
    reference_charge, reference_step = 1000.0, 6.41e-3
    steps = charges * reference_step / reference_charge
    got_slope, got_intercept = injection_scale(reference_charge, reference_step, volts, steps)
    assert got_slope == pytest.approx(slope, rel=1e-9)
    assert got_intercept == pytest.approx(intercept, abs=1e-6)
    assert step_for_charge(1000.0, got_slope, got_intercept) == pytest.approx((1000 - 40) / slope)


def test_scale_follows_reference_size():
    volts = np.array([0.064, 0.128])
    steps = np.array([1e-3, 2e-3])
    small, _ = injection_scale(1000.0, 1e-3, volts, steps)
    large, _ = injection_scale(2000.0, 1e-3, volts, steps)
    assert large == pytest.approx(2 * small)


@pytest.mark.parametrize("volts, steps", [([0.064], [1e-3]), ([0.064, 0.064], [1e-3, 1e-3]),
                                          ([0.064, 0.128], [1e-3, np.nan]), ([0.064, 0.128], [2e-3, 1e-3])])
def test_scale_rejects_bad_input(volts, steps):
    with pytest.raises(ValueError):
        injection_scale(1000.0, 1e-3, volts, steps)


def test_threshold_is_midpoint():
    charges = np.arange(900, 1101, 10)
    hits = (charges >= 1030).astype(int)
    assert threshold_from_staircase(charges, hits) == pytest.approx(1025.0)


def test_threshold_does_not_depend_on_sign_of_edge_direction():
    charges = np.arange(900, 1101, 10)
    low = threshold_from_staircase(charges, (charges >= 950).astype(int))
    high = threshold_from_staircase(charges, (charges >= 1080).astype(int))
    assert low < high
    assert high - low == pytest.approx(130.0)


@pytest.mark.parametrize("hits", [[1, 1, 1, 1], [0, 0, 0, 0], [0, 1, 0, 1], [0, 2, 1, 1]])
def test_garbled_staircase_fails(hits):
    with pytest.raises(ValueError):
        threshold_from_staircase([900, 910, 920, 930], hits)
