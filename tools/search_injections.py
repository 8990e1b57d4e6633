# ============================================================================
# search_injections.py    Model dispersion against injections a trim step
# ============================================================================
# Usage: search_injections.py SPEC_FOLDER
# SPEC_FOLDER is the spec folder of a signoff run holding model/tt_sample_*.
import dataclasses
import glob
import json
import os
import sys

import numpy as np

from geopixelfront.logic import parameter_default
from geopixelfront.model import ChannelModel

INJECTIONS  = [1, 3, 15, 31, 63, 127, 255]
DRAWS       = 3000
SEED        = 2024
WINDOW_E    = (940.0, 1060.0)
CROSSING_NS = 307.7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = sys.argv[1]
paths = sorted(glob.glob(os.path.join(spec, "model", "tt_sample_*", "model.json")))
if len(paths) < 2:
    sys.exit(f"search_injections: fewer than two mismatch samples under {spec}/model")
models = [ChannelModel.from_json(path) for path in paths]

# the samples' own calibration charge, and the routed logic's SETTLE
charges = set()
for path in paths:
    with open(path) as handle:
        charges.add(json.load(handle)["calibration_charge_e"])
if len(charges) != 1:
    sys.exit(f"search_injections: the samples were searched with charges {sorted(charges)}")
CHARGE_E = charges.pop()
with open(os.path.join(ROOT, "rtl", "gpf_logic.sv")) as handle:
    SETTLE = parameter_default(handle.read(), "SETTLE")

print(f"{len(models)} samples, {DRAWS} search draws each, seed {SEED}, calibration charge {CHARGE_E:g} e, "
      f"SETTLE {SETTLE}")

quiet = [dataclasses.replace(model, enc_e=0.0) for model in models]
rng = np.random.default_rng(SEED)
noiseless = np.std([model.threshold(model.trim_search(CHARGE_E, 1, rng)) for model in quiet], ddof=1)
print(f"without noise: dispersion {noiseless:.1f} e")
print("injections  dispersion_mean_e  dispersion_p95_e  outside_window  trim_crossings  trim_time_us")
for injections in INJECTIONS:
    rng = np.random.default_rng(SEED)
    thresholds = np.array([[model.threshold(model.trim_search(CHARGE_E, injections, rng)) for model in models]
                           for _ in range(DRAWS)])
    spread = thresholds.std(axis=1, ddof=1)
    outside = np.count_nonzero((thresholds < WINDOW_E[0]) | (thresholds > WINDOW_E[1])) / thresholds.size

    # release, SETTLE crossings, then five trials of one set-up crossing and four per injection
    crossings = 2 + SETTLE + 5 * (1 + 4 * injections)
    print(f"{injections:10d}  {spread.mean():17.1f}  {np.percentile(spread, 95):16.1f}  {outside:14.1e}  "
          f"{crossings:14d}  {crossings * CROSSING_NS * 1e-3:12.1f}")
