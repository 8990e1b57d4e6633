# ============================================================================
# test_logic.py    Testbench counts and RTL parameter defaults
# ============================================================================
import pytest

from geopixelfront.logic import bench_counts, parameter_default, printed_count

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


# ----------------------------------------------------------------------------
# Parameter defaults
# ----------------------------------------------------------------------------

HEADER = """module gpf_logic #(
  parameter int INJECTIONS = 63,
  parameter int SETTLE     = 256
) (
  input logic clk
);
  localparam int KEEP_LIMIT = INJECTIONS / 2;
endmodule
"""


def test_known_defaults():
    assert parameter_default(HEADER, "INJECTIONS") == 63
    assert parameter_default(HEADER, "SETTLE") == 256


def test_untyped_last_parameter():
    assert parameter_default("module m #(parameter WIDTH=4) ();\nendmodule\n", "WIDTH") == 4


def test_comments_are_not_defaults():
    text = HEADER.replace("  parameter int INJECTIONS = 63,",
                          "  // parameter int INJECTIONS = 1,\n  /* parameter int INJECTIONS = 2, */\n"
                          "  parameter int INJECTIONS = 63,")
    assert parameter_default(text, "INJECTIONS") == 63


def test_shipped_logic_has_defaults():
    with open("rtl/gpf_logic.sv") as handle:
        text = handle.read()
    assert parameter_default(text, "INJECTIONS") >= 1
    assert parameter_default(text, "SETTLE") >= 1


@pytest.mark.parametrize("text, name", [
    (HEADER, "KEEP_LIMIT"),
    (HEADER, "INJECTION"),
    (HEADER + "module other #(parameter int INJECTIONS = 1) ();\nendmodule\n", "INJECTIONS"),
    (HEADER.replace("= 63", "= 2 * 32"), "INJECTIONS"),
    (HEADER.replace("= 63", "= 'd63"), "INJECTIONS"),
    (HEADER.replace("= 63", "= -1"), "INJECTIONS"),
    (HEADER.replace("= 63", "="), "INJECTIONS"),
    ("", "INJECTIONS"),
])
def test_missing_or_garbled_defaults_fail(text, name):
    with pytest.raises(ValueError):
        parameter_default(text, name)
