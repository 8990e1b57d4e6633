# ============================================================================
# model_bench.py    Channel model of one mismatch sample, and its trim search
# ============================================================================
import json
import os

import numpy as np

from geopixelfront.deck import deck_parameters
from geopixelfront.logic import parameter_default
from geopixelfront.model import MID_CODE
from geopixelfront.modelfit import model_from_block_runs
from geopixelfront.ngspice import signoff_inputs
from geopixelfront.scurve import fit_scurve

SCAN_INJECTIONS = 256
SCAN_POINTS     = 41
SCAN_SPAN_E     = 600

ROOT = os.getcwd()
LOGIC = os.path.join(ROOT, "rtl", "gpf_logic.sv")


def main():
    inputs = signoff_inputs()
    folder = inputs["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    run = f"model bench, {corner}, " + (f"mismatch sample {seed}" if seed else "nominal")

    # block runs, one netlist, one process
    model, details = model_from_block_runs(folder, ROOT, corner, run)

    # The search takes the injections a step of the logic that the flow
    # routes, which is the RTL's default, with noise of the channel's ENC.
    calibration = deck_parameters(open(os.path.join(ROOT, "benches", "channel_run.inc")).read(), ["q_trim"])
    charge = calibration["q_trim"]
    with open(LOGIC) as handle:
        injections = parameter_default(handle.read(), "INJECTIONS")
    rng = np.random.default_rng(int(seed or 0))
    code = model.trim_search(charge, injections, rng)
    threshold = model.threshold(code)

    # threshold scan at the code found
    charges = threshold + np.linspace(-SCAN_SPAN_E / 2, SCAN_SPAN_E / 2, SCAN_POINTS)
    fit = fit_scurve(charges, model.scan(code, charges, SCAN_INJECTIONS, rng), SCAN_INJECTIONS)
    model.to_json(os.path.join(folder, "model.json"), trim_code=code, calibration_charge_e=charge,
                  injections=injections, scan_injections=SCAN_INJECTIONS, **details)

    # the parameters that the logic testbench's channel takes
    view = {"corner": corner, "run": run, "charge_gain_uv_per_e": round(model.gain_v_per_e * 1e6, 4),
            "peaking_ns": round(model.peaking_ns, 2), "threshold_code16_e": round(model.threshold(MID_CODE), 2),
            "bit_steps_e": [round(float(step), 3) for step in model.bit_steps_e],
            "injector_e_per_v": round(model.injector_e_per_v, 1), "enc_e": round(model.enc_e, 2),
            "calibration_charge_e": charge}
    with open(os.path.join(folder, "logic_view.json"), "w") as handle:
        json.dump(view, handle, indent=2)

    print(f"gain_uv_per_e = {model.gain_v_per_e * 1e6:.4f}")
    print(f"peaking_ns = {model.peaking_ns:.1f}")
    print(f"static_threshold_e = {model.static_threshold_e:.1f}")
    print(f"dynamic_e = {model.dynamic_e:.1f}")
    for bit, step in enumerate(model.bit_steps_e):
        print(f"bit{bit}_e = {step:.2f}")
    print(f"injector_e_per_mv = {model.injector_e_per_v * 1e-3:.3f}")
    print(f"enc_e = {model.enc_e:.2f}")
    print(f"threshold_before_e = {model.threshold(MID_CODE):.1f}")
    print(f"search_injections = {injections}")
    print(f"trim_code = {code}")
    print(f"threshold_after_e = {threshold:.1f}")
    print(f"scurve_threshold_e = {fit.threshold_e:.1f}")
    print(f"scurve_noise_e = {fit.noise_e:.1f}")
    print(f"transient_fallbacks = {details['transient_fallbacks']}")


if __name__ == "__main__":
    main()
