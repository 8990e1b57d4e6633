# ============================================================================
# noise_post.py    ENC and its shares from the noise bench
# ============================================================================
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "src"))
from geopixelfront.noise import group_shares, parse_noise_totals  # noqa: E402

GROUPS = {
    "input": r"xcsa\.xm1\.",
    "amplifier": r"xcsa\.xm(2|3|4a|4b|pb|pn|nb|rp|rn|rc|cp|cn|cc|su)\.|xcsa\.xrcas\.",
    "feedback": r"xcsa\.xm(k|kp|kt|kd)\d*\.|xcsa\.xckd",
    "leakage": r"^dleak",
    "followers": r"xcsa\.xm(f|s)[12]\.",
    "gain": r"\.xgain\.",
}

log = open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read()

# An operating point with the amplifier at a rail gives a meaningless ENC.
rest = re.findall(r"^csa_rest_v\s*=\s*(\S+)", log, re.M)
if len(rest) != 1 or not 0.45 < float(rest[0]) < 0.75:
    sys.exit(f"noise_post: CSA output not at its operating point ({rest})")

total, devices = parse_noise_totals(log)
found = re.findall(r"^signal_v_per_e\s*=\s*(\S+)\s*$", log, re.M)
if len(found) != 1:
    sys.exit("noise_post: no single signal_v_per_e line in run.log")
signal = float(found[0])
shares = group_shares(devices, GROUPS, signal)
print(f"enc_e = {total / signal:.2f}")
for name, share in shares.items():
    print(f"share_{name}_e = {share:.2f}")
