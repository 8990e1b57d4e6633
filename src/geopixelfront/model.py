# ============================================================================
# model.py    Threshold, trim search and noise of the channel
# ============================================================================
import json
import math
from dataclasses import asdict, dataclass

import numpy as np

BITS = 5
MID_CODE = 1 << (BITS - 1)


def code_bits(code):
    """Bits of a trim code, bit 0 first."""
    if not 0 <= code < (1 << BITS):
        raise ValueError(f"trim code {code} outside 0 to {(1 << BITS) - 1}")
    return np.array([(code >> bit) & 1 for bit in range(BITS)])


@dataclass(frozen=True)
class ChannelModel:
    """One channel, from block runs of its own netlist at one corner.

    A charge q (electrons) gives a shaped pulse of height gain * q at the
    comparator input, peaking peaking_ns after the charge. The comparator input
    rests offset_v below the level at which it switches at the mid code, and
    each high trim bit i lowers it by a further bit_steps_v[i]. The comparator
    needs dynamic_e more charge than the static level implies, because it
    switches only while the pulse stays above that level for long enough.

        threshold(code) = (offset_v + sum_i (b_i(code) - b_i(16)) * bit_steps_v[i]) / gain
                          + dynamic_e

    The injector gives injector_e_per_v * step + injector_offset_e electrons, and
    the channel's noise is enc_e rms at the comparator input, in electrons.
    """

    corner: str
    run: str
    gain_v_per_e: float
    peaking_ns: float
    offset_v: float
    dynamic_e: float
    bit_steps_v: tuple
    injector_e_per_v: float
    injector_offset_e: float
    enc_e: float

    def __post_init__(self):
        values = [self.gain_v_per_e, self.peaking_ns, self.offset_v, self.dynamic_e, self.injector_e_per_v,
                  self.injector_offset_e, self.enc_e, *self.bit_steps_v]
        if len(self.bit_steps_v) != BITS:
            raise ValueError(f"need {BITS} bit steps, got {len(self.bit_steps_v)}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError("model parameters must be finite")
        if self.gain_v_per_e <= 0 or self.injector_e_per_v <= 0 or self.enc_e < 0:
            raise ValueError("gain and injector scale must be positive, and the noise not negative")

    # ------------------------------------------------------------------------
    # Threshold
    # ------------------------------------------------------------------------

    @property
    def bit_steps_e(self):
        return np.asarray(self.bit_steps_v) / self.gain_v_per_e

    @property
    def static_threshold_e(self):
        return self.offset_v / self.gain_v_per_e

    def threshold(self, code):
        """Threshold of a trim code, in electrons."""
        shift = np.dot(code_bits(code) - code_bits(MID_CODE), self.bit_steps_v)
        return float((self.offset_v + shift) / self.gain_v_per_e + self.dynamic_e)

    def thresholds(self):
        return np.array([self.threshold(code) for code in range(1 << BITS)])

    def hit_probability(self, charge, code):
        """Chance that one injection of `charge` electrons gives a hit at `code`."""
        margin = charge - self.threshold(code)
        if self.enc_e == 0:
            return float(margin > 0)
        return 0.5 * (1.0 + math.erf(margin / (math.sqrt(2.0) * self.enc_e)))

    def injected_charge(self, step_v):
        return self.injector_e_per_v * step_v + self.injector_offset_e

    # ------------------------------------------------------------------------
    # Start-up search
    # ------------------------------------------------------------------------

    def trim_search(self, charge, injections, rng):
        """Code that the start-up search ends at. Bits are tried from the MSB, and
        a trial bit is kept when more than half of its injections give a hit."""
        if injections < 1:
            raise ValueError("need one or more injections a step")
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            hits = rng.binomial(injections, self.hit_probability(charge, trial))
            if hits > injections // 2:
                code = trial
        return code

    def scan(self, code, charges, injections, rng):
        """Hits of `injections` injections at each charge, at a fixed code."""
        return np.array([rng.binomial(injections, self.hit_probability(q, code)) for q in charges])

    # ------------------------------------------------------------------------
    # Storage
    # ------------------------------------------------------------------------

    def to_json(self, path, **extra):
        record = asdict(self)
        record["bit_steps_v"] = list(self.bit_steps_v)
        record.update(extra)
        with open(path, "w") as handle:
            json.dump(record, handle, indent=2)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            record = json.load(handle)
        names = cls.__dataclass_fields__
        missing = [name for name in names if name not in record]
        if missing:
            raise ValueError(f"{path}: missing {missing}")
        fields = {name: record[name] for name in names}
        fields["bit_steps_v"] = tuple(float(value) for value in fields["bit_steps_v"])
        return cls(**fields)


def dispersion(models, charge, injections, seed):
    """Threshold spread (sample sigma, electrons) of many channels before trim
    (mid code) and after the start-up search."""
    if len(models) < 2:
        raise ValueError("need two or more channels for a spread")
    rng = np.random.default_rng(seed)
    before = np.array([model.threshold(MID_CODE) for model in models])
    after = np.array([model.threshold(model.trim_search(charge, injections, rng)) for model in models])
    return float(np.std(before, ddof=1)), float(np.std(after, ddof=1))
