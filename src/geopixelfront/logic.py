# ============================================================================
# logic.py    Logic testbench counts and RTL parameter defaults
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


def parameter_default(text, name):
    """Default of one whole-number parameter in a SystemVerilog source, so that
    a bench takes the value the flow routes instead of keeping its own."""
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.findall(rf"\bparameter\s+(?:int\s+)?{re.escape(name)}\s*=([^,;)]*)", code)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one parameter default, found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise ValueError(f"{name}: not a whole-number default: {value!r}")
    return int(value)
