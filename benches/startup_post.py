# ============================================================================
# startup_post.py    Time until the CSA output is within 1 mV of its baseline
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "src"))
from geopixelfront.wavefile import read_wrdata  # noqa: E402

time, vectors = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"), ["v(xdut.out)"])
out = vectors["v(xdut.out)"]

# The baseline is the mean of the last 5 us, which must itself be flat.
tail = time >= time[-1] - 5e-6
baseline = float(np.mean(out[tail]))
if np.ptp(out[tail]) > 0.2e-3:
    sys.exit(f"startup_post: output still moves {np.ptp(out[tail]) * 1e3:.2f} mV in the last 5 us")
outside = np.nonzero(np.abs(out - baseline) > 1e-3)[0]
settle = float(time[outside[-1] + 1]) if outside.size else 0.0
print(f"settle_us = {settle * 1e6:.2f}")
print(f"baseline_v = {baseline:.4f}")
