# ============================================================================
# test_clearing.py    Offsets after a large hit and the clearing search
# ============================================================================
import numpy as np
import pytest

from geopixelfront.clearing import comparator_offsets, largest_clearing


def test_offsets_follow_a_known_decay():
    time = np.linspace(0, 4e-6, 4001)
    start, period = 1e-6, 0.5e-6
    comparator = np.where(time > start, -0.010 * np.exp(-(time - start) / 1e-6), 0.0) + 0.2
    amplifier = np.where(time > start, 0.100 * np.exp(-(time - start) / 0.5e-6), 0.0) + 0.6
    offsets = comparator_offsets(time, comparator, amplifier, start, period, 3)
    assert len(offsets) == 3
    for index, (input_offset, amp_offset) in enumerate(offsets, start=1):
        elapsed = index * period - 5e-9
        assert input_offset == pytest.approx(-0.010 * np.exp(-elapsed / 1e-6), rel=1e-3)
        assert amp_offset == pytest.approx(0.100 * np.exp(-elapsed / 0.5e-6), rel=1e-3)
    assert offsets[0][0] < 0 < offsets[0][1]


def test_offsets_fail_outside_the_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        comparator_offsets(time, time, time, 0.5e-6, 0.3e-6, 3)
    with pytest.raises(ValueError):
        comparator_offsets(time, time, time, 0.5e-6, 0.3e-6, 0)


@pytest.mark.parametrize("edge", [14100.0, 11500.0, 17000.0, 16020.0])
def test_search_finds_a_known_edge(edge):
    calls = []

    def clears(charge):
        calls.append(charge)
        return charge <= edge

    found, bracketed = largest_clearing(clears, 4000, 40000, 500)
    assert bracketed
    assert edge - 500 <= found <= edge
    assert len(calls) <= 2 + int(np.ceil(np.log2(36000 / 500)))


def test_search_reports_an_unbracketed_edge():
    assert largest_clearing(lambda charge: True, 4000, 40000, 500) == (40000, False)


def test_search_refuses_a_failing_lower_end():
    with pytest.raises(ValueError):
        largest_clearing(lambda charge: False, 4000, 40000, 500)
    with pytest.raises(ValueError):
        largest_clearing(lambda charge: True, 40000, 4000, 500)
