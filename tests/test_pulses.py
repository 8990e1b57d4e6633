# ============================================================================
# test_pulses.py    Pulse counting and latched hits
# ============================================================================
import numpy as np
import pytest

from geopixelfront.pulses import count_pulses, latched_hits, rising_edges


def square(time, edges, width, high=1.2):
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + width)] = high
    return signal


def test_two_pulses_counted():
    time = np.linspace(0, 1e-6, 10001)
    signal = square(time, [100e-9, 420e-9], 50e-9)
    assert count_pulses(time, signal, 0.6) == 2


def test_edge_time_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0.0, 0.0, 1.2, 1.2])
    edges = rising_edges(time, signal, 0.6)
    assert edges == pytest.approx([1.5e-9])


def test_falling_edges_are_not_counted():
    time = np.linspace(0, 1e-6, 1001)
    signal = square(time, [0.0, 400e-9], 100e-9)
    assert count_pulses(time, signal, 0.6) == 1


def test_window_selects_pulses():
    time = np.linspace(0, 1e-6, 10001)
    signal = square(time, [100e-9, 420e-9, 800e-9], 50e-9)
    assert count_pulses(time, signal, 0.6, start=300e-9, stop=700e-9) == 1


def test_latched_hits_sample_after_clock():
    time = np.linspace(0, 2e-6, 20001)
    clock = square(time, np.arange(0, 2e-6, 307.7e-9), 153.85e-9)
    hit = square(time, [307.7e-9 + 2e-9, 2 * 307.7e-9 + 2e-9], 300e-9)
    assert latched_hits(time, clock, hit, 0.6) == 2


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(bad):
    time = np.linspace(0, 1e-6, 101)
    signal = square(time, [100e-9], 50e-9)
    if bad == "nan":
        signal[5] = np.nan
    elif bad == "short":
        time, signal = time[:1], signal[:1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        count_pulses(time, signal, 0.6)
