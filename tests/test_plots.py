import numpy as np
import pytest

from mbascal import plots


def test_full_scale_sine_reads_zero_dbfs():
    count, cycles = 1024, 31
    samples = 512 + 512 * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    power = plots.spectrum_db(samples)
    assert power[cycles] == pytest.approx(0.0, abs=0.01)
    assert power[cycles - 3] < -200


def test_half_scale_sine_reads_minus_six_dbfs():
    count, cycles = 1024, 31
    samples = 512 + 256 * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    assert plots.spectrum_db(samples)[cycles] == pytest.approx(-6.02, abs=0.01)


def test_inl_of_one_wide_code():
    dnl = np.zeros(9)
    dnl[4] = 0.5
    dnl[5] = -0.5
    inl = plots.inl_from_dnl(dnl)
    assert inl[4] == pytest.approx(0.5) and inl[3] == pytest.approx(0.0) and inl[5] == pytest.approx(0.0)


def test_words_of_a_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.words_of(tmp_path, "sine")
