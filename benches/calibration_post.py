# ============================================================================
# calibration_post.py    Threshold from the charge staircase
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "src"))
from geopixelfront.channel import ChannelRun  # noqa: E402
from geopixelfront.pulses import count_pulses, rising_edges  # noqa: E402
from geopixelfront.staircase import threshold_from_staircase  # noqa: E402

run = ChannelRun(os.environ["SIGNOFF_DIR"], "calibration.txt",
                 ["t_stair", "period", "q_start", "q_step", "steps"])
p = run.parameters
spacing = 3 * p["period"]
steps = int(p["steps"])
if run.trim_done_time() >= p["t_stair"]:
    sys.exit("calibration_post: the trim ended after the staircase began")

starts = p["t_stair"] + spacing * np.arange(steps)
strobes = rising_edges(run.time, run["v(strobe_a)"], run.level, starts[0] - 20e-9, starts[-1] + spacing)
if strobes.size != steps or np.any(np.abs(strobes - starts) > 20e-9):
    sys.exit(f"calibration_post: expected {steps} injections on schedule, found {strobes.size}")

charges = p["q_start"] + p["q_step"] * np.arange(steps)
hits = [count_pulses(run.time, run["v(comp_a)"], run.level, start, start + p["period"]) for start in starts]
if max(hits) > 1:
    sys.exit(f"calibration_post: an injection gave {max(hits)} comparator pulses")
print(f"threshold_e = {threshold_from_staircase(charges, hits):.1f}")
print(f"trim_code = {run.trim_code(p['t_stair'])}")
