# ============================================================================
# wavefile.py    Reader for ngspice wrdata tables
# ============================================================================
import warnings

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.
    Returns the scale and a dict of the named vectors, each of which must be present."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata table ({error})") from None
    if len(header) < 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: header of {len(header)} names against a table of {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: scale is not monotonic")
    columns = {name: table[:, k] for k, name in enumerate(header) if k > 0}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}")
    return scale, {name: columns[name] for name in names}
