# ============================================================================
# plot_model.py    Datasheet plots of the model, dispersion and agreement
# ============================================================================
# Usage: plot_model.py SPEC_FOLDER OUTPUT_FOLDER
# SPEC_FOLDER is the spec folder of a signoff run (build/signoff/geopixelfront/spec)
# holding model/tt, model/tt_sample_* and agreement/tt.
import glob
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.special import erf  # noqa: E402

from geopixelfront.model import MID_CODE, ChannelModel  # noqa: E402
from geopixelfront.scurve import fit_scurve  # noqa: E402

INJECTIONS = 256
SEED = 7

spec, output = sys.argv[1], sys.argv[2]
os.makedirs(output, exist_ok=True)

# ----------------------------------------------------------------------------
# S-curves of the nominal channel at mid code and after the search
# ----------------------------------------------------------------------------
nominal_path = os.path.join(spec, "model", "tt", "model.json")
nominal = ChannelModel.from_json(nominal_path)
with open(nominal_path) as handle:
    trimmed = json.load(handle)["trim_code"]
rng = np.random.default_rng(SEED)
figure, axis = plt.subplots(figsize=(6.5, 4))
for code, colour in ((MID_CODE, "tab:blue"), (trimmed, "tab:red")):
    centre = nominal.threshold(code)
    charges = centre + np.linspace(-300, 300, 31)
    hits = nominal.scan(code, charges, INJECTIONS, rng)
    fit = fit_scurve(charges, hits, INJECTIONS)
    line = np.linspace(charges[0], charges[-1], 300)
    axis.plot(charges, hits / INJECTIONS, "o", color=colour, markersize=3)
    axis.plot(line, 0.5 * (1 + erf((line - fit.threshold_e) / (np.sqrt(2) * fit.noise_e))), color=colour,
              label=f"code {code}: {fit.threshold_e:.0f} e, noise {fit.noise_e:.0f} e")
axis.axvline(1000.0, color="grey", linewidth=0.5)
axis.set_xlabel("injected charge (e)")
axis.set_ylabel("hit fraction")
axis.set_title(f"Model threshold scans and erf fits, tt, {INJECTIONS} injections a point")
axis.legend(loc="lower right", fontsize=8)
figure.tight_layout()
figure.savefig(os.path.join(output, "scurves_tt.png"), dpi=90)

# ----------------------------------------------------------------------------
# Dispersion before and after the search
# ----------------------------------------------------------------------------
samples = sorted(glob.glob(os.path.join(spec, "model", "tt_sample_*", "model.json")))
if len(samples) < 2:
    sys.exit(f"plot_model: fewer than two mismatch samples under {spec}/model")
models = [ChannelModel.from_json(path) for path in samples]
codes = []
injections = set()
for path in samples:
    with open(path) as handle:
        record = json.load(handle)
    codes.append(record["trim_code"])
    injections.add(record["injections"])
if len(injections) != 1:
    sys.exit(f"plot_model: the samples' searches used {sorted(injections)} injections a step")
before = np.array([model.threshold(MID_CODE) for model in models])
after = np.array([model.threshold(code) for model, code in zip(models, codes)])
figure, axis = plt.subplots(figsize=(6.5, 4))
bins = np.arange(min(before.min(), after.min()) - 20, max(before.max(), after.max()) + 40, 20)
axis.hist(before, bins=bins, alpha=0.6, label=f"before trim (code 16): sigma {np.std(before, ddof=1):.0f} e")
axis.hist(after, bins=bins, alpha=0.8, label=f"after trim, {injections.pop()} injections a step: sigma {np.std(after, ddof=1):.1f} e")
axis.set_xlabel("threshold (e)")
axis.set_ylabel("channels")
axis.set_title(f"Model threshold of {len(models)} fixed-seed mismatch samples, tt")
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(os.path.join(output, "dispersion_tt.png"), dpi=90)

# ----------------------------------------------------------------------------
# Model against transistors per code
# ----------------------------------------------------------------------------
table = np.genfromtxt(os.path.join(spec, "agreement", "tt", "agreement.csv"), delimiter=",", names=True)
figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
upper.plot(table["code"], table["model_e"], "-", label="model")
upper.plot(table["code"], table["transistor_e"], "o", markersize=3, label="transistors, bisection")
upper.set_ylabel("threshold (e)")
upper.legend(fontsize=8)
upper.set_title("Threshold of each trim code, tt, nominal channel")
lower.bar(table["code"], table["transistor_e"] - table["model_e"])
lower.axhline(40, color="grey", linewidth=0.5)
lower.axhline(-40, color="grey", linewidth=0.5)
lower.set_ylabel("transistor - model (e)")
lower.set_xlabel("trim code")
figure.tight_layout()
figure.savefig(os.path.join(output, "agreement_tt.png"), dpi=90)
print(f"plot_model: wrote scurves_tt.png, dispersion_tt.png and agreement_tt.png in {output}")
