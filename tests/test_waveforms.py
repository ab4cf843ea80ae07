import os

import numpy as np
import pytest

from simulation.waveforms import WaveformError, crossings, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
SIGNALS = ["cmp_i", "cmp_r", "park_i"]


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25), [0.25, 3.25])
    assert np.allclose(crossings(time, value, 0.25, rising=False), [2.75])


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(os.path.join(CASES, "no_such_file.dat"), SIGNALS)


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="line 3"):
        read_table(os.path.join(CASES, "garbled_convert.dat"), ["cmp_i", "cmp_r"])


def test_unparsed_number_fails():
    with pytest.raises(WaveformError, match="unparsed"):
        read_table(os.path.join(CASES, "unparsed_convert.dat"), ["cmp_i", "cmp_r"])


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="no column park_i"):
        read_table(os.path.join(CASES, "garbled_convert.dat"), ["cmp_i", "park_i"])
