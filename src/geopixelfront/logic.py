# ============================================================================
# logic.py    Counts printed by the logic testbenches
# ============================================================================
import re


def printed_count(text, name):
    """The one count printed as 'name = N' in a testbench log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one printed count, found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise ValueError(f"{name}: not a count: {found[0]!r}")
    return int(found[0])


def bench_counts(text, total, misses):
    """(total, misses) of one run; a run that checked nothing cannot pass."""
    checked = printed_count(text, total)
    missed = printed_count(text, misses)
    if checked == 0:
        raise ValueError(f"{total}: nothing was checked")
    if missed > checked:
        raise ValueError(f"{misses} = {missed} exceeds {total} = {checked}")
    return checked, missed
