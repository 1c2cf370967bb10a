"""Output codes of the converter: ideal code, calibrated word and code error."""

import math

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 0.8            # differential, each way
LSB_V = 2 * FULL_SCALE_V / CODES
ALPHA_FRACTION_BITS = 10


def ideal_code(vin):
    """Code an ideal converter gives for a differential input in volts."""
    if not math.isfinite(vin):
        raise ValueError(f"input is not a number: {vin!r}")
    return min(max(math.floor(vin / LSB_V + CODES / 2 + 0.5), 0), CODES - 1)


def alpha_word(alpha):
    """ALPHA_IN as the sequencer takes it: unsigned, 10 fraction bits, 11 bits wide."""
    word = round(alpha * (1 << ALPHA_FRACTION_BITS))
    if not 0 < word < (1 << (ALPHA_FRACTION_BITS + 1)):
        raise ValueError(f"alpha {alpha} does not fit ALPHA_IN")
    return word


def preset_value(word):
    """The signed preset code P of the six-bit OFFSET_OUT word (two's complement)."""
    if not isinstance(word, int) or not 0 <= word < 64:
        raise ValueError(f"not a six-bit OFFSET_OUT word: {word!r}")
    return word - 64 if word >= 32 else word


def calibrated_code(decisions, alpha):
    """DOUT from the eleven raw decisions (+1 or -1, s0 first) and alpha."""
    if len(decisions) != 11 or any(s not in (-1, 1) for s in decisions):
        raise ValueError(f"need eleven decisions of +1 or -1, got {decisions!r}")
    msb = sum(s << (4 - k) for k, s in enumerate(decisions[:5]))
    lsb = sum(s << (4 - k) for k, s in enumerate(decisions[5:10])) + decisions[10] / 2
    word = 32 * msb + alpha * lsb
    return min(max(math.floor((word + CODES) / 2 + 0.5), 0), CODES - 1)


def code_errors(codes, inputs):
    """Code minus ideal code for each converted input."""
    if len(codes) != len(inputs) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"not a {BITS}-bit code: {code!r}")
    return [code - ideal_code(vin) for code, vin in zip(codes, inputs)]


def worst_error(codes, inputs):
    """Largest code error magnitude, in LSB."""
    return max(abs(error) for error in code_errors(codes, inputs))
