# ============================================================================
# channel.py    Reading a channel bench run
# ============================================================================
import os

import numpy as np

from .deck import deck_parameters
from .wavefile import read_wrdata

LOGIC = ["v(clk_a)", "v(comp_a)", "v(hit_a)", "v(done_a)", "v(strobe_a)",
         "v(trim0_a)", "v(trim1_a)", "v(trim2_a)", "v(trim3_a)", "v(trim4_a)"]


class ChannelRun:
    """Waveforms and schedule of one channel bench run in its run folder."""

    def __init__(self, folder, table, parameters, vectors=(), overrides=()):
        with open(os.path.join(folder, "run.sp")) as handle:
            self.parameters = deck_parameters(handle.read(), list(parameters) + ["vddd"], overrides)
        self.time, self.vectors = read_wrdata(os.path.join(folder, table), LOGIC + list(vectors))
        self.level = 0.5 * self.parameters["vddd"]

    def __getitem__(self, name):
        return self.vectors[name]

    def trim_code(self, instant):
        """Trim code held at the given instant."""
        bits = [np.interp(instant, self.time, self.vectors[f"v(trim{k}_a)"]) > self.level for k in range(5)]
        return int(sum(int(bit) << k for k, bit in enumerate(bits)))

    def trim_done_time(self):
        """First instant at which trim_done is high; the search must have ended."""
        high = self.vectors["v(done_a)"] > self.level
        if not high.any():
            raise ValueError("the start-up trim did not finish")
        return float(self.time[np.argmax(high)])
