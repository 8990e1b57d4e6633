# ============================================================================
# test_judge.py    Block-check limits
# ============================================================================
import pytest

from geopixelfront.judge import main, printed_figure, within


def test_value_is_found_once():
    assert printed_figure("x = 1\nrecovery_ns = 12.5\n", "recovery_ns") == 12.5


@pytest.mark.parametrize("text", ["", "recovery_ns = 1\nrecovery_ns = 2\n", "recovery_ns = fast\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(ValueError):
        printed_figure(text, "recovery_ns")


def test_bounds_in_both_directions():
    assert within(24.0, "max", 25.0) and not within(26.0, "max", 25.0)
    assert within(46.0, "min", 0.0) and not within(-46.0, "min", 0.0)
    with pytest.raises(ValueError):
        within(1.0, "below", 0.0)


def test_exit_status(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("step16_e = -3.5\n")
    assert main(["judge", str(log), "step16_e", "min", "0"]) == 1
    log.write_text("step16_e = 45\n")
    assert main(["judge", str(log), "step16_e", "min", "0"]) == 0
