# ============================================================================
# test_noise.py    ENC shares from the printed noise plot
# ============================================================================
import pytest

from geopixelfront.noise import group_shares, parse_noise_totals

LOG = """
onoise_total = 2.000e-03
onoise_total_dleak = 3.000e-04
onoise_total_dleak_id = 3.000e-04
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_pmos = 1.200e-03
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_pmos_idid = 1.100e-03
onoise_total_n.xdut.xcsa.xmkp2.nsg13_lv_pmos = 1.200e-03
onoise_total_n.xdut.xcsa.xmk2.nsg13_lv_nmos = 5.000e-04
onoise_total_n.xdut.xgain.xmgn.nsg13_lv_pmos = 4.000e-04
"""
GROUPS = {"input": r"xcsa\.xm1\.", "feedback": r"xcsa\.xmk", "leakage": r"^dleak", "gain": r"\.xgain\."}


def test_shares_add_in_quadrature():
    total, devices = parse_noise_totals(LOG)
    assert total == pytest.approx(2e-3)
    assert len(devices) == 5
    shares = group_shares(devices, GROUPS, 20e-6)
    assert shares["input"] == pytest.approx(60.0)
    assert shares["feedback"] == pytest.approx(65.0)
    assert shares["leakage"] == pytest.approx(15.0)
    assert shares["gain"] == pytest.approx(20.0)
    assert shares["other"] == 0.0


def test_share_scales_inversely_with_signal():
    _, devices = parse_noise_totals(LOG)
    small = group_shares(devices, GROUPS, 10e-6)
    large = group_shares(devices, GROUPS, 20e-6)
    assert small["input"] == pytest.approx(2 * large["input"])


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-3\n", "onoise_total = nan\nonoise_total_dleak = 1e-4\n",
                                  "onoise_total = 1e-3\nonoise_total = 2e-3\nonoise_total_dleak = 1e-4\n"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        parse_noise_totals(text)


def test_signal_must_be_positive():
    _, devices = parse_noise_totals(LOG)
    with pytest.raises(ValueError):
        group_shares(devices, GROUPS, 0.0)
