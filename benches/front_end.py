#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mbascal import linearity, waves  # noqa: E402

# The strobe of s0 comes half a cycle (15.625 ns) after SAMPLE falls, and the
# top plates are read just ahead of it. The charge is read once TOPRST is
# surely open and before SAMPLE falls.
READ_AFTER_SAMPLE_NS = 15.0
READ_AFTER_TOPRST_NS = 2.0
COLUMNS = ["held", "sample", "plates", "toprst"]


def read_frames(path, frames, vdd):
    """Differential top plates after each fall of SAMPLE, and differential top and
    weighted bottom plates after each fall of TOPRST; the count must be the deck's."""
    times, columns = waves.read(path, COLUMNS)
    reads = {}
    for control, delay in (("sample", READ_AFTER_SAMPLE_NS), ("toprst", READ_AFTER_TOPRST_NS)):
        falls = waves.crossings(times, columns[control], vdd / 2, rising=False)
        if len(falls) != frames:
            raise ValueError(f"{path}: {len(falls)} falls of {control}, expected {frames}")
        reads[control] = [fall + delay * 1e-9 for fall in falls]
    top = [waves.at(times, columns["held"], when) for when in reads["sample"]]
    top_open = [waves.at(times, columns["held"], when) for when in reads["toprst"]]
    plates = [waves.at(times, columns["plates"], when) for when in reads["toprst"]]
    return top, top_open, plates


def held_charge(top, top_open, plates, cycles):
    """The held differential charge in input volts, and the attenuation to the top plates.

    The charge is fixed once TOPRST opens. Against the sampling units it is the
    bottom plates' voltage less the top plates' over the attenuation, which the
    top plates' swing after SAMPLE falls gives. The top plates move only a few
    mV while TOPRST opens, so their nonlinear load adds nothing there."""
    gain = linearity.distortion(top, cycles)["amplitude"] / linearity.distortion(plates, cycles)["amplitude"]
    if not 0.5 < gain < 1.0:
        raise ValueError(f"attenuation {gain} to the top plates is not plausible")
    return [plate + held / gain for plate, held in zip(plates, top_open)], gain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--frames", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="input differential amplitude in V")
    args = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    top, top_open, plates = read_frames(run / "front_end.txt", args.frames, vdd)
    charge, gain = held_charge(top, top_open, plates, args.cycles)
    result = linearity.distortion(charge, args.cycles)
    print(f"front_end_gain = {result['amplitude'] / args.amplitude:.5f}")
    print(f"front_end_thd_db = {result['thd_db']:.2f}")
    print(f"front_end_sinad_db = {result['sinad_db']:.2f}")
    print(f"top_attenuation = {gain:.5f}")
    print(f"top_thd_db = {linearity.distortion(top, args.cycles)['thd_db']:.2f}")
    print(f"plates_thd_db = {linearity.distortion(plates, args.cycles)['thd_db']:.2f}")


if __name__ == "__main__":
    main()
