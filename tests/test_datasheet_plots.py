"""Datasheet plot scaling"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots  # noqa: E402


@pytest.mark.parametrize("amplitude, expected_db", [(1.0, 0.0), (0.5, -6.0206)])
def test_coherent_sine_reads_its_level_in_dbfs(amplitude, expected_db):
    print(f"a sine of {amplitude} full scale at bin 101")
    length = 65536
    word = 1e6 * amplitude * np.sin(2 * np.pi * 101 * np.arange(length) / length)
    spectrum = datasheet_plots.spectrum_dbfs(word, length)
    assert spectrum[101] == pytest.approx(expected_db, abs=0.01)
    assert np.argmax(spectrum) == 101


def test_short_word_fails():
    with pytest.raises(ValueError):
        datasheet_plots.spectrum_dbfs(np.zeros(100), 65536)
