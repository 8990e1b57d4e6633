# ============================================================================
# hits_post.py    Pulses and latched hit bits of case 1
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "src"))
from geopixelfront.channel import ChannelRun  # noqa: E402
from geopixelfront.pulses import count_pulses, latched_hits  # noqa: E402

run = ChannelRun(os.environ["SIGNOFF_DIR"], "hits.txt", ["t_case", "period"])
start, period = run.parameters["t_case"], run.parameters["period"]
done = run.trim_done_time()
if done >= start:
    sys.exit(f"hits_post: the trim ended at {done:.3e} s, after case 1 began")

pulses = count_pulses(run.time, run["v(comp_a)"], run.level, start, start + 2 * period)
counted = latched_hits(run.time, run["v(clk_a)"], run["v(hit_a)"], run.level, start, start + 3 * period)
print(f"pulses = {pulses}")
print(f"counted = {counted}")
print(f"trim_code = {run.trim_code(start)}")
