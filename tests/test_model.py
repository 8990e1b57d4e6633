# ============================================================================
# test_model.py    Channel model, its search and its fit
# ============================================================================
import json
import math

import numpy as np
import pytest

from geopixelfront.model import MID_CODE, ChannelModel, code_bits, dispersion
from geopixelfront.modelfit import pulse_step, shaped_gain

GAIN = 20e-6


def make_model(offset_e=900.0, lsb_e=40.0, enc_e=0.0, dynamic_e=0.0, weights=(1, 2, 4, 8, 16)):
    return ChannelModel(corner="tt", run="test", gain_v_per_e=GAIN, peaking_ns=60.0,
                        offset_v=offset_e * GAIN, dynamic_e=dynamic_e,
                        bit_steps_v=tuple(w * lsb_e * GAIN for w in weights),
                        injector_e_per_v=16000.0, injector_offset_e=30.0, enc_e=enc_e)


# ----------------------------------------------------------------------------
# Threshold of a code
# ----------------------------------------------------------------------------

def test_code_bits():
    assert list(code_bits(19)) == [1, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        code_bits(32)
    with pytest.raises(ValueError):
        code_bits(-1)


def test_threshold_known_codes():
    model = make_model(offset_e=900.0, lsb_e=40.0, dynamic_e=50.0)
    assert model.threshold(MID_CODE) == pytest.approx(950.0)
    assert model.threshold(0) == pytest.approx(950.0 - 16 * 40.0)
    assert model.threshold(31) == pytest.approx(950.0 + 15 * 40.0)
    assert model.threshold(19) == pytest.approx(950.0 + 3 * 40.0)
    assert np.all(np.diff(model.thresholds()) == pytest.approx(40.0))


def test_threshold_follows_bit_order():
    swapped = make_model(weights=(1, 2, 4, 16, 8))
    assert swapped.threshold(MID_CODE + 8) == pytest.approx(900.0 + 640.0)
    assert make_model().threshold(MID_CODE + 8) == pytest.approx(900.0 + 320.0)
    assert not np.all(np.diff(swapped.thresholds()) > 0)


def test_injected_charge():
    assert make_model().injected_charge(0.064) == pytest.approx(16000.0 * 0.064 + 30.0)


def test_hit_probability():
    quiet = make_model(enc_e=0.0)
    assert quiet.hit_probability(901.0, MID_CODE) == 1.0
    assert quiet.hit_probability(899.0, MID_CODE) == 0.0
    noisy = make_model(enc_e=100.0)
    assert noisy.hit_probability(1000.0, MID_CODE) == pytest.approx(0.8413, abs=1e-4)
    assert noisy.hit_probability(800.0, MID_CODE) == pytest.approx(0.1587, abs=1e-4)


# ----------------------------------------------------------------------------
# Start-up search
# ----------------------------------------------------------------------------

def test_search_without_noise_ends_below_charge():
    rng = np.random.default_rng(1)
    # thresholds 260 + 40 * code: the largest one below 1025 e is code 19
    model = make_model(offset_e=900.0, lsb_e=40.0)
    assert model.trim_search(1025.0, 1, rng) == 19
    assert model.trim_search(100.0, 1, rng) == 0
    assert model.trim_search(5000.0, 1, rng) == 31


def test_search_both_offset_signs():
    rng = np.random.default_rng(2)
    assert make_model(offset_e=1300.0).trim_search(1025.0, 1, rng) == 9
    assert make_model(offset_e=700.0).trim_search(1025.0, 1, rng) == 24


def test_search_with_noise_and_many_injections():
    rng = np.random.default_rng(3)
    model = make_model(enc_e=100.0)
    codes = [model.trim_search(1025.0, 256, rng) for _ in range(50)]
    assert set(codes) <= {18, 19, 20}
    assert codes.count(19) > 25


def test_search_needs_injections():
    with pytest.raises(ValueError):
        make_model().trim_search(1025.0, 0, np.random.default_rng(0))


def test_scan_counts():
    rng = np.random.default_rng(4)
    hits = make_model(enc_e=0.0).scan(MID_CODE, [800.0, 1000.0], 64, rng)
    assert list(hits) == [0, 64]


def test_dispersion_before_and_after():
    offsets = [800.0, 900.0, 1000.0, 1100.0]
    models = [make_model(offset_e=value) for value in offsets]
    before, after = dispersion(models, 1025.0, 1, seed=0)
    assert before == pytest.approx(np.std(offsets, ddof=1))
    assert after < 40.0 / math.sqrt(3)
    with pytest.raises(ValueError):
        dispersion(models[:1], 1025.0, 1, seed=0)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        make_model(weights=(1, 2, 4, 8))
    with pytest.raises(ValueError):
        make_model(offset_e=float("nan"))
    with pytest.raises(ValueError):
        ChannelModel(corner="tt", run="x", gain_v_per_e=0.0, peaking_ns=1.0, offset_v=0.0, dynamic_e=0.0,
                     bit_steps_v=(1, 2, 3, 4, 5), injector_e_per_v=1.0, injector_offset_e=0.0, enc_e=1.0)


def test_json_round_trip_and_missing_key(tmp_path):
    model = make_model(enc_e=99.0)
    path = tmp_path / "model.json"
    model.to_json(path, trim_code=19)
    assert ChannelModel.from_json(path) == model
    record = json.loads(path.read_text())
    del record["enc_e"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        ChannelModel.from_json(path)


# ----------------------------------------------------------------------------
# Fit from waveforms
# ----------------------------------------------------------------------------

def test_shaped_gain_known_pulse():
    time = np.arange(0, 1e-6, 0.5e-9)
    start, peak = 0.3e-6, 60e-9
    pulse = np.where(time > start, (time - start) / peak * np.exp(1 - (time - start) / peak), 0.0)
    difference = -0.017 + 2e-3 * pulse
    gain, peaking = shaped_gain(time, difference, start, 100.0)
    assert gain == pytest.approx(20e-6, rel=1e-3)
    assert peaking == pytest.approx(60e-9, abs=1e-9)
    with pytest.raises(ValueError):
        shaped_gain(time, -0.017 - 2e-3 * pulse, start, 100.0)
    with pytest.raises(ValueError):
        shaped_gain(time, difference, start, 0.0)


def test_pulse_step_removes_decaying_baseline():
    time = np.arange(0, 2e-6, 0.5e-9)
    start = 1e-6
    baseline = 0.6 - 1e-3 * time / 1e-6
    step = np.where(time > start + 10e-9, 6.4e-3, 0.0)
    height, _ = pulse_step(time, baseline + step, start)
    assert height == pytest.approx(6.4e-3, abs=0.02e-3)
    with pytest.raises(ValueError):
        pulse_step(time[:10], (baseline + step)[:10], start)
