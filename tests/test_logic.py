# ============================================================================
# test_logic.py    Counts printed by the logic testbenches
# ============================================================================
import pytest

from geopixelfront.logic import bench_counts, printed_count

LOG = """case offset -400 e    code 28  model 28  misses 0
MISS 10312.0 ns [offset -150 e] code 0, model 22 (trim=00000 done=1)
checks = 979
failures = 3
"""


def test_known_log():
    assert printed_count(LOG, "checks") == 979
    assert printed_count(LOG, "failures") == 3
    assert bench_counts(LOG, "checks", "failures") == (979, 3)


def test_names_are_not_swapped():
    text = "samples = 12\nunknown_outputs = 5\n"
    assert bench_counts(text, "samples", "unknown_outputs") == (12, 5)
    with pytest.raises(ValueError):
        bench_counts(text, "unknown_outputs", "samples")


@pytest.mark.parametrize("text", [
    "checks = 979\n",
    "checks = 979\nfailures = 1\nfailures = 0\n",
    "checks = 979\nfailures = x\n",
    "checks = 979\nfailures = -1\n",
    "checks = 979\nfailures = nan\n",
    "checks = 979\nfailures = 1.5\n",
    "checks = 979\nfailures =\n",
    "checks = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(ValueError):
        bench_counts(text, "checks", "failures")
