# ============================================================================
# noise.py    Equivalent noise charge and its shares by device group
# ============================================================================
import re

import numpy as np

_TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$", re.M)
_DEVICE = re.compile(r"^onoise_total_(\S+)\s*=\s*(\S+)\s*$", re.M)
# Per-mechanism lines of one device (PSP, r3_cmc, diode) repeat what its device line sums
_MECHANISM = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|"
                        r"rsource|rwell|1overf|id|rs|thermal)$")


def parse_noise_totals(text):
    """Integrated output noise (V rms) in total and per device, from ngspice's printed noise2 plot."""
    total = _TOTAL.findall(text)
    if len(total) != 1:
        raise ValueError(f"expected one onoise_total line, found {len(total)}")
    devices = {}
    for name, value in _DEVICE.findall(text):
        if _MECHANISM.search(name):
            continue
        devices[name] = float(value)
    if not devices:
        raise ValueError("no per-device noise lines")
    total = float(total[0])
    if not (np.isfinite(total) and total > 0):
        raise ValueError("total noise is not a positive number")
    return total, devices


def group_shares(devices, groups, volts_per_electron):
    """ENC share of each group in electrons rms. groups maps a group name to a regular expression
    on device names; the first match wins and unmatched devices fall in 'other'."""
    if not volts_per_electron > 0:
        raise ValueError("signal per electron must be positive")
    power = {name: 0.0 for name in groups}
    power["other"] = 0.0
    for device, volts in devices.items():
        for name, pattern in groups.items():
            if re.search(pattern, device):
                power[name] += volts ** 2
                break
        else:
            power["other"] += volts ** 2
    return {name: float(np.sqrt(p)) / volts_per_electron for name, p in power.items()}
