# ============================================================================
# test_wavefile.py    wrdata tables
# ============================================================================
import numpy as np
import pytest

from geopixelfront.wavefile import read_wrdata


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_vectors(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    scale, vectors = read_wrdata(path, ["v(b)", "v(a)"])
    assert np.allclose(scale, [0, 1e-9, 2e-9])
    assert np.allclose(vectors["v(a)"], [1, 3, 5])
    assert np.allclose(vectors["v(b)"], [2, 4, 6])


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1e-9 nan\n",
                                  " time v(a)\n 0 1 2\n 1e-9 3 4\n", " time v(a)\n 1e-9 1\n 0 2\n",
                                  " time v(c)\n 0 1\n 1e-9 2\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
