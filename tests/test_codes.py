import math

import pytest

from mbascal import codes


# IDEAL CODE
def test_ideal_code_scale_and_sign():
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(0.1) == 576          # 64 LSB of 1.5625 mV
    assert codes.ideal_code(-0.1) == 448
    assert codes.ideal_code(codes.LSB_V * 0.49) == 512
    assert codes.ideal_code(codes.LSB_V * 0.51) == 513


def test_ideal_code_clamps():
    assert codes.ideal_code(0.8) == 1023
    assert codes.ideal_code(-0.8) == 0
    assert codes.ideal_code(-0.75) == 32


def test_ideal_code_rejects_nan():
    with pytest.raises(ValueError):
        codes.ideal_code(math.nan)


# CALIBRATED WORD
def test_word_weights_alpha_on_lsb_array_only():
    decisions = [1, -1, -1, -1, -1, -1, 1, 1, 1, 1, 1]     # M = 1, c = -0.5
    assert codes.calibrated_code(decisions, 1.2) == 528   # D = 32 - 0.6
    assert codes.calibrated_code(decisions, 1.0) == 528   # D = 31.5 rounds up
    flipped = [-s for s in decisions]                    # M = -1, c = 0.5
    assert codes.calibrated_code(flipped, 1.2) == 496    # D = -31.4


def test_word_ends():
    assert codes.calibrated_code([1] * 11, 1.0) == 1023
    assert codes.calibrated_code([-1] * 11, 1.0) == 0


def sar(vin, step):
    """Decisions of an ideal bridge SAR whose least MSB step is `step` LSB-array codes."""
    residue = vin / codes.LSB_V * 2 / 32          # in MSB units
    decisions = []
    for weight in [16, 8, 4, 2, 1]:
        s = 1 if residue > 0 else -1
        decisions.append(s)
        residue -= s * weight
    residue *= step
    for weight in [16, 8, 4, 2, 1, 0]:
        s = 1 if residue > 0 else -1
        decisions.append(s)
        residue -= s * weight
    return decisions


@pytest.mark.parametrize("step", [26.8, 29.5, 32.0])
def test_word_recovers_input_for_any_step(step):
    for vin in [-0.75, -0.31, -0.0031, 0.0, 0.0123, 0.2, 0.6, 0.75]:
        code = codes.calibrated_code(sar(vin, step), 32 / step)
        assert abs(code - codes.ideal_code(vin)) <= 1


def test_word_rejects_bad_decisions():
    with pytest.raises(ValueError):
        codes.calibrated_code([1] * 10, 1.0)
    with pytest.raises(ValueError):
        codes.calibrated_code([1] * 10 + [0], 1.0)


# ALPHA WORD
def test_alpha_word():
    assert codes.alpha_word(1.0) == 1024
    assert codes.alpha_word(32 / 26.8) == 1223
    with pytest.raises(ValueError):
        codes.alpha_word(2.0)


# CODE ERROR
def test_errors_signed():
    assert codes.code_errors([515, 509], [0.0, 0.0]) == [3, -3]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_order(order):
    pairs = [(514, 0.0), (509, 0.0), (576, 0.1)][::order]
    found = codes.worst_error([c for c, _ in pairs], [v for _, v in pairs])
    assert found == 3


def test_errors_reject_garbled():
    with pytest.raises(ValueError):
        codes.code_errors([512], [0.0, 0.1])
    with pytest.raises(ValueError):
        codes.code_errors([], [])
    with pytest.raises(ValueError):
        codes.code_errors([1024], [0.0])
    with pytest.raises(ValueError):
        codes.code_errors(["512"], [0.0])


def test_preset_value_is_twos_complement():
    assert codes.preset_value(0) == 0
    assert codes.preset_value(9) == 9
    assert codes.preset_value(55) == -9
    assert codes.preset_value(33) == -31


@pytest.mark.parametrize("word", [-1, 64, 9.0, None])
def test_preset_value_needs_a_six_bit_word(word):
    with pytest.raises(ValueError):
        codes.preset_value(word)
