"""Datasheet plots from a run folder of the model bench: output spectrum, and DNL and INL against code."""

import argparse
import sys
from pathlib import Path

import numpy as np

from mbascal import codes, linearity, model


def words_of(folder, name):
    """The codes of one model run in the bench's folder, warm-up word left out."""
    inputs = (folder / f"{name}.inputs").read_text().split()
    words, _ = model.read_words((folder / f"{name}.words").read_text(), len(inputs))
    missing = [k for k in range(1, len(inputs)) if k not in words]
    if missing:
        raise ValueError(f"{name}: no word for {len(missing)} inputs")
    return np.array([words[k] for k in range(1, len(inputs))])


def spectrum_db(values):
    """Power of each bin in dB against a full-scale sine, no window."""
    samples = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    full_scale = (samples.size * codes.CODES / 4) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def inl_from_dnl(dnl):
    """INL of the inner codes with its end-point line removed, from their DNL."""
    inl = np.cumsum(dnl)
    line = np.linspace(inl[0], inl[-1], inl.size)
    return inl - line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="folder of `signoff sim ... model --corner tt`")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--label", required=True, help="run named under each plot")
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # SPECTRUM
    sine = words_of(args.run, "sine")
    sndr = linearity.sndr_db(sine, model.SINE_CYCLES)
    power = spectrum_db(sine)
    frequency = np.arange(power.size) / sine.size * 2.0
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency, power, linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, 1.0)
    axes.set_ylim(-130, 5)
    axes.set_title(f"{sine.size}-point sine at -1 dBFS, SNDR {sndr:.1f} dB", fontsize=9)
    axes.text(0.01, 0.02, args.label, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output / "model_spectrum.png")
    plt.close(figure)

    # DNL AND INL
    ramp = words_of(args.run, "ramp_nominal")
    dnl = linearity.dnl_from_histogram(linearity.histogram(ramp))
    inl = inl_from_dnl(dnl)
    inner = np.arange(1, codes.CODES - 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    top.plot(inner, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"after calibration, DNL {np.max(np.abs(dnl)):.2f} LSB, INL {np.max(np.abs(inl)):.2f} LSB",
                  fontsize=9)
    bottom.plot(inner, inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.text(0.01, 0.04, args.label, transform=bottom.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output / "model_dnl_inl.png")
    plt.close(figure)
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
