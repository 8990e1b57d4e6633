# ============================================================================
# test_loopgain.py    Tian's loop gain and the phase margin
# ============================================================================
import numpy as np
import pytest

from geopixelfront.loopgain import phase_margin, tian_loop_gain


def probe_runs(frequency, gm, output_admittance, input_admittance, reverse=0.0):
    """Solve a transconductor loop broken by a Tian probe (voltage source + at node x, current into x)."""
    runs = []
    for source, current in ((1.0, 0.0), (0.0, 1.0)):
        v, i = [], []
        for f in frequency:
            s = 2j * np.pi * f
            yout, yin = output_admittance(s), input_admittance(s)
            matrix = np.array([[yout, gm, 1.0], [reverse, yin, -1.0], [1.0, -1.0, 0.0]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([current, 0.0, source], dtype=complex))
            v.append(solution[0])
            i.append(solution[2])
        runs.append((np.array(v), np.array(i)))
    return runs


def test_tian_matches_single_pole_loop():
    frequency = np.logspace(3, 10, 300)
    gm, rout, cout = 1e-3, 1e5, 1e-12
    (v1, i1), (v2, i2) = probe_runs(frequency, gm, lambda s: 1 / rout + s * cout, lambda s: 1e-9 + s * 1e-13)
    loop = tian_loop_gain(v1, i1, v2, i2)
    expected = gm / (1 / rout + 1e-9 + 2j * np.pi * frequency * 1.1e-12)
    assert np.allclose(loop, expected, rtol=1e-6)
    margin, unity = phase_margin(frequency, loop)
    pole = (1 / rout + 1e-9) / (2 * np.pi * 1.1e-12)
    assert unity == pytest.approx(gm / (2 * np.pi * 1.1e-12), rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(unity / pole)), abs=0.2)


def test_two_pole_margin_and_sign():
    frequency = np.logspace(3, 10, 2000)
    pole1, pole2, gain = 1e4, 1e8, 1e4
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    margin, unity = phase_margin(frequency, loop)
    expected_unity = 7.86e7
    assert unity == pytest.approx(expected_unity, rel=0.03)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(unity / pole2)), abs=1.0)
    with pytest.raises(ValueError):
        phase_margin(frequency, -loop / gain * 0.5)


def test_margin_takes_first_crossing_in_either_order():
    frequency = np.logspace(3, 10, 500)
    s = 2j * np.pi * frequency
    fast = 1e3 / (1 + s / (2 * np.pi * 1e4))
    slow = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e6)))
    margin_fast, _ = phase_margin(frequency, fast)
    margin_slow, _ = phase_margin(frequency, slow)
    assert margin_fast > margin_slow
    assert margin_fast == pytest.approx(90.0, abs=1.0)


@pytest.mark.parametrize("bad", ["nan", "mismatch", "low"])
def test_garbled_loop_fails(bad):
    frequency = np.logspace(3, 9, 50)
    loop = 100 / (1 + 2j * np.pi * frequency / 1e5)
    if bad == "nan":
        loop[3] = np.nan
    elif bad == "mismatch":
        frequency = frequency[:-1]
    else:
        loop = loop / 1e3
    with pytest.raises(ValueError):
        phase_margin(frequency, loop)
