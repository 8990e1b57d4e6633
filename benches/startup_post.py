# ============================================================================
# startup_post.py    Settling of out and amp to the good operating point
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "src"))
from geopixelfront.judge import printed_figure  # noqa: E402
from geopixelfront.settling import settling_time  # noqa: E402
from geopixelfront.wavefile import read_wrdata  # noqa: E402

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as handle:
    log = handle.read()
time, vectors = read_wrdata(os.path.join(folder, "startup.txt"), ["v(xdut.out)", "v(xdut.xcore.xcsa.amp)"])

# Both must end within 1 mV of the operating point and stay there for 5 us.
try:
    settle_out = settling_time(time, vectors["v(xdut.out)"], printed_figure(log, "reference_out_v"), 1e-3, 5e-6)
    settle_amp = settling_time(time, vectors["v(xdut.xcore.xcsa.amp)"], printed_figure(log, "reference_amp_v"),
                               1e-3, 5e-6)
except ValueError as error:
    sys.exit(f"startup_post: {error}")
print(f"settle_us = {max(settle_out, settle_amp) * 1e6:.2f}")
print(f"settle_out_us = {settle_out * 1e6:.2f}")
print(f"settle_amp_us = {settle_amp * 1e6:.2f}")
