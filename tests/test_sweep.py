# ============================================================================
# test_sweep.py    Sweep points and their slope
# ============================================================================
import numpy as np
import pytest

from geopixelfront.sweep import slope, sweep_points


def write_run(folder, extra, threshold):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param leak_extra = 0\n.param leak_extra={extra}\n")
    (folder / "post.log").write_text(f"threshold_e = {threshold}\ntrim_code = 16\n")


def test_points_sorted_with_appended_values(tmp_path):
    write_run(tmp_path / "b", "5e-10", 1170.0)
    write_run(tmp_path / "a", "-5e-10", 830.0)
    write_run(tmp_path / "c", "0.0", 1000.0)
    points = sweep_points(tmp_path, "leak_extra", "threshold_e")
    assert [p[0] for p in points] == pytest.approx([-5e-10, 0.0, 5e-10])
    assert [p[1] for p in points] == [830.0, 1000.0, 1170.0]


def test_missing_figure_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.sp").write_text(".param leak_extra = 0\n")
    (tmp_path / "a" / "post.log").write_text("trim_code = 16\n")
    with pytest.raises(ValueError):
        sweep_points(tmp_path, "leak_extra", "threshold_e")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_points(tmp_path, "leak_extra", "threshold_e")


def test_slope_known_and_signed():
    current = np.array([0.5, 1.0, 1.5])
    assert slope(current, 1000 + 340 * (current - 1)) == pytest.approx(340.0)
    assert slope(current[::-1], (1000 - 340 * (current - 1))[::-1]) == pytest.approx(-340.0)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]), ([1.0, np.nan], [1.0, 2.0]),
                                  ([1.0, 2.0], [1.0])])
def test_bad_points_fail(x, y):
    with pytest.raises(ValueError):
        slope(x, y)
