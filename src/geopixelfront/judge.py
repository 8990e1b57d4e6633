# ============================================================================
# judge.py    Limit on one printed figure of a block check
# ============================================================================
import re
import sys


def printed_figure(text, name):
    """The single value printed as 'name = value' in a run log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one printed value, found {len(found)}")
    return float(found[0])


def within(value, bound, limit):
    if bound == "min":
        return value >= limit
    if bound == "max":
        return value <= limit
    raise ValueError(f"unknown bound {bound!r}")


def main(argv):
    path, name, bound, limit = argv[1], argv[2], argv[3], float(argv[4])
    with open(path) as handle:
        value = printed_figure(handle.read(), name)
    passed = within(value, bound, limit)
    print(f"{name} = {value:g} ({bound} {limit:g}): {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
