import math

import numpy as np
import pytest

from mbascal import linearity
from mbascal.codes import CODES


def bridge(w):
    """Weights of an ideal bridge array whose MSB1 step is w LSB-array codes."""
    msb = [16.0, 8.0, 4.0, 2.0, 1.0]
    return msb, 1.0, [bit / w for bit in msb]


def converted_dnl(w, w_cal):
    msb, lsb = linearity.normalise(*bridge(w))
    codes = linearity.sar_codes(linearity.ramp(), msb, lsb, 32 / w_cal)
    return linearity.dnl_from_histogram(linearity.histogram(codes))


# DNL FROM A HISTOGRAM
def test_uniform_histogram_has_no_dnl():
    dnl = linearity.dnl_from_histogram(np.full(CODES, 40))
    assert dnl.shape == (CODES - 2,)
    assert np.max(np.abs(dnl)) == 0


def test_doubled_and_missing_code():
    counts = np.full(CODES, 64)
    counts[300], counts[301] = 128, 0
    counts[0], counts[-1] = 5000, 1              # end codes are not judged
    dnl = linearity.dnl_from_histogram(counts)
    assert dnl[299] == pytest.approx(1.0)
    assert dnl[300] == pytest.approx(-1.0)
    assert linearity.missing_codes(counts) == 1
    assert linearity.missing_codes(np.full(CODES, 3)) == 0


@pytest.mark.parametrize("values, expected", [([0.5, -0.7], -0.7), ([-0.7, 0.5], -0.7),
                                              ([0.7, -0.5], 0.7), ([-0.5, 0.7], 0.7)])
def test_worst_either_order(values, expected):
    assert linearity.worst(values) == expected


def test_histogram_rejects_garbled():
    with pytest.raises(ValueError):
        linearity.dnl_from_histogram(np.full(CODES - 1, 10))
    with pytest.raises(ValueError):
        linearity.dnl_from_histogram(np.zeros(CODES))
    counts = np.full(CODES, 10.0)
    counts[7] = math.nan
    with pytest.raises(ValueError):
        linearity.dnl_from_histogram(counts)
    with pytest.raises(ValueError):
        linearity.histogram([3, 1024])
    with pytest.raises(ValueError):
        linearity.histogram([])
    with pytest.raises(ValueError):
        linearity.worst([])


# DNL FROM ARRAY WEIGHTS
def test_sar_scale_and_sign():
    msb, lsb = linearity.normalise(*bridge(32.0))
    codes = linearity.sar_codes([100.3, -100.3, 0.3, 2000.0, -2000.0], msb, lsb, 1.0)
    assert list(codes) == [562, 462, 512, 1023, 0]


def test_binary_bridge_is_exact():
    assert np.max(np.abs(converted_dnl(32.0, 32.0))) < 0.01


def test_misplaced_w_gives_the_wide_transition_code():
    # w = 27.49 calibrated 0.15 code low: every MSB transition code is 1.73 LSB wide
    assert np.max(converted_dnl(27.49, 27.34)) == pytest.approx(0.73, abs=0.02)
    exact = converted_dnl(27.49, 27.49)
    assert np.max(exact) == pytest.approx(0.16, abs=0.02)
    assert np.min(exact) == pytest.approx(-0.43, abs=0.02)


def test_array_dnl_searches_the_calibration_error():
    assert linearity.calibration_grid(27.49) == [27.25, 27.375, 27.5, 27.625, 27.75]
    dnl, w_cal = linearity.array_dnl(*bridge(27.49), 27.49)
    assert dnl == pytest.approx(0.73, abs=0.02)
    assert w_cal == 27.25
    placed, _ = linearity.array_dnl(*bridge(27.82), 27.82)
    assert placed < 0.45


def test_step_w_reads_lsb16_against_msb1():
    msb, _, lsb = bridge(26.8)
    assert linearity.step_w(msb, lsb) == pytest.approx(26.8)
    heavy = list(lsb)
    heavy[0] *= 1.02                              # LSB16 2% heavy
    code = sum(heavy) / 31
    assert linearity.step_w(msb, heavy) == pytest.approx(16 + (1.0 - heavy[0]) / code)
    assert linearity.step_w(msb, heavy) < 26.8


def test_weights_reject_garbled():
    msb, sample, lsb = bridge(26.8)
    with pytest.raises(ValueError):
        linearity.normalise(msb[:4], sample, lsb)
    with pytest.raises(ValueError):
        linearity.normalise(msb, 0.0, lsb)
    with pytest.raises(ValueError):
        linearity.step_w(msb[::-1], lsb)
    with pytest.raises(ValueError):
        linearity.step_w(msb, [math.nan] + lsb[1:])


# SNDR
def sine(count, cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def test_sndr_of_known_noise():
    noise = np.random.default_rng(7).normal(0, 0.01, 8192)
    found = linearity.sndr_db(sine(8192, 1021, 1.0) + noise, 1021)
    assert found == pytest.approx(10 * math.log10(0.5 / 0.01 ** 2), abs=0.15)


def test_sndr_of_a_quantised_tone():
    codes = np.floor(sine(8192, 4093, 0.891 * 512) + 512)
    assert linearity.sndr_db(codes, 4093) == pytest.approx(61.96 - 1.0, abs=0.3)


def test_sndr_rejects_garbled():
    with pytest.raises(ValueError):
        linearity.sndr_db(sine(4096, 128, 1.0), 128)       # shares a factor with the length
    with pytest.raises(ValueError):
        linearity.sndr_db(sine(4096, 127, 1.0), 2100)
    with pytest.raises(ValueError):
        linearity.sndr_db([1.0, 2.0], 1)
    garbled = sine(4096, 127, 1.0)
    garbled[9] = math.nan
    with pytest.raises(ValueError):
        linearity.sndr_db(garbled, 127)


# DISTORTION
def tone(count, cycles, levels_dbc, amplitude=0.7):
    """A sine with harmonics at the given levels, harmonic number to dBc."""
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    samples = amplitude * np.sin(phase)
    for harmonic, level in levels_dbc.items():
        samples += amplitude * 10 ** (level / 20) * np.sin(harmonic * phase + 0.1 * harmonic)
    return samples


def test_distortion_sums_known_harmonics():
    found = linearity.distortion(tone(32, 15, {2: -60, 3: -70}), 15)
    assert found["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert found["amplitude"] == pytest.approx(0.7, rel=1e-6)
    assert found["bins"] == {2: 2, 3: 13, 4: 4, 5: 11}


@pytest.mark.parametrize("harmonic, level", [(2, -66), (3, -66), (4, -72), (5, -72)])
def test_distortion_finds_each_alias(harmonic, level):
    found = linearity.distortion(tone(32, 15, {harmonic: level}), 15)
    assert found["thd_db"] == pytest.approx(level, abs=0.01)
    found = linearity.distortion(tone(16, 7, {harmonic: level}), 7)
    assert found["thd_db"] == pytest.approx(level, abs=0.01)


def test_distortion_leaves_other_spurs_to_the_residual():
    samples = tone(32, 15, {2: -70}) + 0.7 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 6 * np.arange(32) / 32)
    found = linearity.distortion(samples, 15)
    assert found["thd_db"] == pytest.approx(-70, abs=0.01)
    assert found["sinad_db"] == pytest.approx(-10 * math.log10(1e-6 + 1e-7), abs=0.01)


def test_distortion_ignores_an_offset():
    found = linearity.distortion(tone(32, 15, {3: -66}) + 0.4, 15)
    assert found["thd_db"] == pytest.approx(-66, abs=0.01)


def test_distortion_rejects_records_that_do_not_fit():
    with pytest.raises(ValueError):
        linearity.distortion(tone(32, 16, {}), 16)              # shares a factor with the length
    with pytest.raises(ValueError):
        linearity.distortion(tone(32, 15, {}), 15.5)
    with pytest.raises(ValueError):
        linearity.distortion(tone(12, 5, {}), 5)                 # too short
    with pytest.raises(ValueError):
        linearity.distortion(tone(16, 5, {}), 5, harmonics=range(2, 10))  # 9 folds onto 7
    with pytest.raises(ValueError):
        linearity.distortion(tone(32, 15, {}), 13)               # the tone is elsewhere
    incoherent = 0.7 * np.sin(2 * np.pi * 15.3 * np.arange(32) / 32)
    with pytest.raises(ValueError):
        linearity.distortion(incoherent, 15)
    garbled = tone(32, 15, {})
    garbled[4] = math.nan
    with pytest.raises(ValueError):
        linearity.distortion(garbled, 15)


# CALIBRATION
def test_calibration_sums():
    found = linearity.calibrate([(12.5, -8.5), (13.5, -8.5), (12.5, -9.5), (13.5, -8.5)])
    assert found["w"] == pytest.approx(16 + 87 / 8)
    assert found["offset"] == pytest.approx(17 / 8)
    assert found["alpha"] == pytest.approx(32 / (16 + 87 / 8))
    assert found["preset"] == 2


def test_negative_offset_keeps_its_sign():
    found = linearity.calibrate([(2.5, -17.5)] * 4)
    assert found["w"] == pytest.approx(26.0)
    assert found["offset"] == pytest.approx(-7.5)
    assert found["preset"] == -7


def test_pair_at_the_window_edge_is_repeated():
    pairs = [(31.5, -8.5), (12.5, -31.5), (10.5, -10.5), (11.5, -10.5), (10.5, -11.5), (11.5, -11.5)]
    found = linearity.calibrate(pairs)
    assert found["w"] == pytest.approx(16 + 88 / 8)
    assert found["offset"] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        linearity.calibrate(pairs[:5])


def test_calibration_rejects_garbled():
    with pytest.raises(ValueError):
        linearity.calibrate([(12.3, -8.5)] * 4)
    with pytest.raises(ValueError):
        linearity.calibrate([(math.nan, -8.5)] * 4)
    with pytest.raises(ValueError):
        linearity.calibrate([(30.5, -30.5)] * 4)       # w = 46.5 restarts
    with pytest.raises(ValueError):
        linearity.calibrate([(31.5, 31.5)] * 8)        # comparator stuck high


@pytest.mark.parametrize("offset, preset", [(9.5, 9), (-9.5, -9), (9.625, 10), (-9.625, -10), (9.375, 9),
                                            (0.5, 0), (-0.625, -1), (0.0, 0), (40.0, 31), (-40.0, -31)])
def test_preset_rounds_ties_toward_zero(offset, preset):
    assert linearity.preset_code(offset) == preset
