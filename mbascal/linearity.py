"""Linearity of the converter: DNL from codes or array weights, SNDR of a sine, and the calibration's sums."""

import math

import numpy as np

from mbascal.codes import BITS, CODES

MSB_BITS = (16, 8, 4, 2, 1)
WINDOW = 31.5                 # LSB-array codes either way
PAIRS = 4
W_RANGE = (24.0, 33.0)        # a w outside restarts the calibration
LEAKAGE = 1e-4                # -40 dBc beside a coherent tone


# DNL
def dnl_from_histogram(counts):
    """DNL of every code but the two end codes, from a histogram of a uniform ramp."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise ValueError(f"need {CODES} code counts, got shape {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("code counts must be finite and not negative")
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise ValueError("no code inside the range was hit")
    return inner / inner.mean() - 1


def histogram(codes):
    """Counts of each code; a code outside the range is an error."""
    codes = np.asarray(codes)
    if codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("need a non-empty list of integer codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"a code lies outside 0 to {CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def missing_codes(counts):
    """Codes inside the range that never appear."""
    return int(np.count_nonzero(np.asarray(counts)[1:-1] == 0))


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])


# CONVERSION FROM ARRAY WEIGHTS
def normalise(msb, sample, lsb):
    """Weights in D units, half an output LSB, so that the 32 sampling units carry 1024."""
    msb, lsb = _five(msb, "msb"), _five(lsb, "lsb")
    if not sample > 0:
        raise ValueError("the sampling unit's weight must be positive")
    scale = 1024 / (msb.sum() + sample)
    return msb * scale, lsb * scale


def lsb_code(lsb):
    """Weight of one LSB-array code: the array's total over 31."""
    return _five(lsb, "lsb").sum() / 31


def step_w(msb, lsb):
    """Step of MSB1 in LSB-array codes as the calibration reads it: 16 + (MSB1 - LSB16) / code."""
    msb, lsb = _five(msb, "msb"), _five(lsb, "lsb")
    return 16 + (msb[4] - lsb[0]) / lsb_code(lsb)


def sar_codes(inputs, msb, lsb, alpha):
    """DOUT for inputs in D units, with MSB and LSB weights in D units and the digital alpha."""
    residue = np.array(inputs, dtype=float)
    word = np.zeros_like(residue)
    for weight, bit in zip(msb, MSB_BITS):
        decision = np.where(residue > 0, 1.0, -1.0)
        word += 32 * bit * decision
        residue -= decision * weight
    for weight, bit in zip(lsb, MSB_BITS):
        decision = np.where(residue > 0, 1.0, -1.0)
        word += alpha * bit * decision
        residue -= decision * weight
    word += alpha * np.where(residue > 0, 0.5, -0.5)
    return np.clip(np.floor((word + CODES) / 2 + 0.5), 0, CODES - 1).astype(int)


def ramp(points_per_code=64):
    """A uniform ramp in D units over the whole range, off the grid of ideal transitions."""
    count = CODES * points_per_code
    step = 2 * CODES / count
    return -CODES + step * (np.arange(count) + 0.37)


def calibration_grid(w_measured, spread=0.3, grid=0.125):
    """Every w that the calibration can report within the spread of the measured one."""
    low, high = math.ceil((w_measured - spread) / grid - 1e-9), math.floor((w_measured + spread) / grid + 1e-9)
    return [k * grid for k in range(low, high + 1)]


def array_dnl(msb, sample, lsb, w_measured, spread=0.3, grid=0.125, points_per_code=64):
    """Worst DNL magnitude over calibrated w near the measured one, and the w that gave it."""
    msb_d, lsb_d = normalise(msb, sample, lsb)
    inputs = ramp(points_per_code)
    found = []
    for w_cal in calibration_grid(w_measured, spread, grid):
        dnl = dnl_from_histogram(histogram(sar_codes(inputs, msb_d, lsb_d, 32 / w_cal)))
        found.append((float(np.max(np.abs(dnl))), w_cal))
    if not found:
        raise ValueError(f"no calibrated w on the grid near {w_measured}")
    return max(found)


def _five(weights, name):
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (5,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"{name} needs five positive weights, largest first")
    if np.any(np.diff(weights) >= 0):
        raise ValueError(f"{name} weights must fall from the largest")
    return weights


# SNDR
def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine, with the signal in bin `cycles` and no window."""
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if count < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("need at least 16 finite samples")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent and prime to the length")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal, or a spectrum without noise")
    return float(10 * math.log10(signal / rest))


# DISTORTION
def harmonic_bin(harmonic, cycles, count):
    """Bin of the spectrum from 0 to count/2 that a harmonic of a coherent tone folds into."""
    folded = (harmonic * cycles) % count
    return min(folded, count - folded)


def distortion(samples, cycles, harmonics=range(2, 6)):
    """THD and the residual of a coherently sampled sine, with the fundamental in bin `cycles`.

    Each harmonic is taken from the bin it aliases into. The residual is every
    bin but DC and the fundamental, so it holds the harmonics as well."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("need at least 16 finite samples")
    if cycles != int(cycles) or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent and prime to the length")
    cycles = int(cycles)
    bins = {harmonic: harmonic_bin(harmonic, cycles, count) for harmonic in harmonics}
    if not bins:
        raise ValueError("no harmonic to sum")
    taken = [0, cycles]
    for harmonic, place in bins.items():
        if harmonic < 2 or place in taken:
            raise ValueError(f"harmonic {harmonic} folds onto bin {place}, which is taken: the record is too short")
        taken.append(place)

    spectrum = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[cycles]
    if signal <= 0 or signal < spectrum[1:].sum() / 2:
        raise ValueError(f"bin {cycles} does not hold the tone")
    # A tone that does not fit the record spreads into the bins beside it.
    if max(spectrum[cycles - 1], spectrum[cycles + 1]) > signal * LEAKAGE:
        raise ValueError(f"the tone leaks beside bin {cycles}: the record is not coherent")
    harmonic_power = sum(spectrum[place] for place in bins.values())
    residual = spectrum[1:].sum() - signal
    return {
        "amplitude": float(math.sqrt(2 * signal)),
        "thd_db": float(10 * math.log10(max(harmonic_power, 1e-300) / signal)),
        "sinad_db": float(10 * math.log10(signal / max(residual, 1e-300))),
        "bins": bins,
    }


# CALIBRATION
def calibrate(pairs):
    """w, offset o, alpha and the preset code from the codes of up and down frames.

    A pair with a code at the window's edge is repeated, as in the sequencer, so
    only the first four pairs inside the window count."""
    used = []
    for up, down in pairs:
        for code in (up, down):
            if not math.isfinite(code) or abs(code) > WINDOW or (2 * code) % 2 != 1:
                raise ValueError(f"not a calibration code: {code!r}")
        if abs(up) < WINDOW and abs(down) < WINDOW:
            used.append((up, down))
        if len(used) == PAIRS:
            break
    if len(used) < PAIRS:
        raise ValueError(f"only {len(used)} of {PAIRS} pairs inside the window")
    w = 16 + sum(up - down for up, down in used) / (2 * PAIRS)
    offset = sum(up + down for up, down in used) / (2 * PAIRS)
    if not W_RANGE[0] <= w <= W_RANGE[1]:
        raise ValueError(f"w = {w} lies outside {W_RANGE}: the calibration restarts")
    return {"w": w, "offset": offset, "alpha": 32 / w, "preset": preset_code(offset)}


def preset_code(offset):
    """The offset rounded to a whole code, ties toward zero, within the LSB array's range."""
    if not math.isfinite(offset):
        raise ValueError(f"offset is not a number: {offset!r}")
    magnitude = math.ceil(abs(offset) - 0.5)
    return int(math.copysign(min(magnitude, 31), offset)) if magnitude else 0
