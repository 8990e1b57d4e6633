# ============================================================================
# deck.py    Parameters of a SPICE deck, as written
# ============================================================================
import re

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """Value of a SPICE number such as 307.7n, 1.5meg or 2e-9."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SUFFIX.get(suffix, 1.0)


def deck_parameters(text, names, overrides=()):
    """Plain numeric .param values of a deck. A name may be repeated only with the same value,
    except a name in overrides, whose last value wins (signoff sim --at appends one)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match.group(1) in names:
            value = spice_number(match.group(2))
            if match.group(1) not in overrides and found.get(match.group(1), value) != value:
                raise ValueError(f"parameter {match.group(1)} is set to two values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"parameters not found: {missing}")
    return found
