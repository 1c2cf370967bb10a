"""Whole-converter bench: DC inputs through the transistor circuit, codes against the ideal."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from mbascal import codes, linearity, netlist, ngspice, supply, waves

ROOT = Path(__file__).resolve().parents[1]
CYCLE = 31.25e-9
FRAME = 16 * CYCLE
RELEASE = 50e-9               # RST_N rises between clock edges
FIRST_FRAME = 109.375e-9      # cycle 0 of the first frame, the second rising CLK edge after the release
STEP_CYCLE = 8                # inputs change while the previous frame converts
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HOLD_OFF_FRAMES = 4           # 64 cycles after the release, with CAL_EN high
CAL_FRAMES = 8                # four pairs when none is repeated
DOUT_BITS = [f"dout{k}" for k in range(9, -1, -1)]
ALPHA_BITS = [f"alpha{k}" for k in range(10, -1, -1)]
OFFSET_BITS = [f"offset{k}" for k in range(5, -1, -1)]
SIGNALS = (["inp", "inn", "valid"] + DOUT_BITS + ["toprst", "sample", "idd", "cal_done"] + ALPHA_BITS + OFFSET_BITS
           + ["topp", "topn", "eq"])

# A calibration frame reads TOP before its step at 6.0, after it, after each
# LSB-array move by s5 to s9 and after the termination's move by s10.
CAL_STROBES = range(5, 13)
STROBE_LEAD = 0.1e-9          # TOP is read this long before CLK falls, ahead of the latch's kickback
VIEWS = {
    "cosim": "benches/sar_sequencer_cosim.sp",
    "cells": "build/rtl/sar_sequencer.spice",
}
COSIM_IMAGE = "build/rtl/sar_sequencer_cosim.vvp"

# Icarus that finds no image, or a module without the bridges' ports, only
# warns, and the transistors then run on to the end with a dead sequencer.
COSIM_FAILED = re.compile(r"^.*(Unable to open input file|mismatched XSPICE/co-simulator).*$", re.M)


def inputs(count, span=0.75):
    """Evenly spaced differential inputs from -span to +span."""
    if count == 1:
        return [0.0]
    return [-span + 2 * span * k / (count - 1) for k in range(count)]


def input_source(values, first=0):
    """PWL source of the differential input, value k in frame first + k."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], 1):
        change = FIRST_FRAME + (first + k - 1) * FRAME + STEP_CYCLE * CYCLE
        points += [(change, values[k - 1]), (change + 1e-9, value)]
    return "vsig SIG 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def sequencer_view(view, folder):
    """Path of the sequencer's netlist for the deck; the co-simulation view runs a copy of the image in the folder.

    ngspice lowercases the strings of a .model line, so a sim_args path with
    capitals names no file. The image is copied into the run folder, where
    ngspice runs, and named there by its lowercase file name alone."""
    source = ROOT / VIEWS[view]
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing: run make first")
    if view == "cells":
        return source
    image = ROOT / COSIM_IMAGE
    if not image.is_file():
        raise FileNotFoundError(f"{image} is missing: run make build first")
    text = source.read_text()
    if f"$ROOT/{COSIM_IMAGE}" not in text:
        raise ValueError(f"{source} does not name $ROOT/{COSIM_IMAGE}")
    shutil.copyfile(image, folder / image.name)
    target = folder / source.name
    target.write_text(text.replace(f"$ROOT/{COSIM_IMAGE}", image.name))
    return target


def deck(folder, view, values, stop, alpha, start, calibrate=False, first=0):
    """The run deck: corner, cells, sequencer, core, parameters and the bench text."""
    word = codes.alpha_word(alpha)
    lines = [
        "* mbascal whole converter",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}",
        f".include {sequencer_view(view, folder)}",
        f".include {ROOT / 'spice/mbascal_core.sp'}",
        f".param t_release={RELEASE:.6e} t_stop={stop:.6e}",
    ]
    lines += [f".param alpha_bit_{k}={(word >> k) & 1}" for k in range(10, -1, -1)]
    lines += [f".param offset_bit_{k}=0" for k in range(5, -1, -1)]
    lines.append(f".param cal_en={int(calibrate)}")
    lines.append(input_source(values, first))
    # The calibration decides residues of a tenth of a code, about 80 uV. At
    # the default reltol the few time steps across each strobe move the latch's
    # trip point by up to 0.7 mV, which reads as a memory of the last decision.
    if calibrate:
        lines.append(".option reltol=1e-4")
    lines.append(f".tran 1n {stop:.6e}" + (" uic" if start == "zero" else ""))
    body = (ROOT / "benches/whole.sp").read_text().split("\n", 1)[1]
    path = folder / "whole_run.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    return path


def simulate(path):
    """Run ngspice in batch and return its log; a failed run, or a co-simulation that did not load, raises."""
    return ngspice.batch(path, "whole_run.log", "whole", fatal=COSIM_FAILED)


def cpu_record(log):
    """Timepoints, iterations and CPU seconds that rusage printed."""
    record = {}
    for key, pattern in [("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Total iterations\s*=\s*(\d+)"),
                         ("cpu_s", r"Total analysis time \(seconds\)\s*=\s*([\d.]+)")]:
        match = re.search(pattern, log)
        if match:
            record[key] = float(match.group(1))
    return record


def sampling_instants(times, columns, threshold):
    """TOPRST openings of input frames; a calibration frame opens TOPRST but keeps SAMPLE low."""
    falls = waves.crossings(times, columns["sample"], threshold, rising=False)
    return [t for t in waves.crossings(times, columns["toprst"], threshold, rising=False)
            if any(0 < fall - t < CYCLE for fall in falls)]


def calibration(times, columns, threshold):
    """Calibration frames converted before CAL_DONE rose, and the words held at the end."""
    rises = waves.crossings(times, columns["cal_done"], threshold, rising=True)
    if not rises or columns["cal_done"][-1] < threshold:
        raise ValueError("CAL_DONE never rose, or fell again")
    done = rises[-1]
    inputs = sampling_instants(times, columns, threshold)
    frames = [t for t in waves.crossings(times, columns["toprst"], threshold, rising=False)
              if t < done and t not in inputs]

    def held(bits):
        word = 0
        for name in bits:
            word = 2 * word + (1 if columns[name][-1] > threshold else 0)
        return word

    return {"frames": len(frames), "done_s": done, "alpha_word": held(ALPHA_BITS),
            "preset": codes.preset_value(held(OFFSET_BITS)), "starts": [frame_start(t) for t in frames]}


def frame_start(toprst_fall):
    """Cycle 0 of the frame whose TOPRST opened at this time, on the clock's own grid."""
    index = round((toprst_fall - 4.5 * CYCLE - FIRST_FRAME) / FRAME)
    if index < 0:
        raise ValueError(f"TOPRST opened at {toprst_fall} before the first frame")
    return FIRST_FRAME + index * FRAME


def frame_residues(times, columns, start):
    """V(TOPN) - V(TOPP), the comparator's input, just before each strobe of one calibration frame."""
    residues = []
    for cycle in CAL_STROBES:
        when = start + (cycle + 0.5) * CYCLE - STROBE_LEAD
        residues.append(waves.at(times, columns["topn"], when) - waves.at(times, columns["topp"], when))
    return residues


def top_after_equaliser(times, columns, starts, threshold):
    """Largest move of V(TOPP) - V(TOPN) from the equaliser's release to the strobe read, over the calibration frames.

    The first strobe of a frame has no release before it, since CLKC starts
    with that strobe."""
    if not starts:
        raise ValueError("no calibration frame to read")
    falls = waves.crossings(times, columns["eq"], threshold, rising=False)

    def top(when):
        return waves.at(times, columns["topp"], when) - waves.at(times, columns["topn"], when)

    worst = 0.0
    for start in starts:
        for cycle in CAL_STROBES[1:]:
            read = start + (cycle + 0.5) * CYCLE - STROBE_LEAD
            released = [t for t in falls if start + cycle * CYCLE < t < read]
            if not released:
                raise ValueError(f"no equaliser release before the strobe at {read + STROBE_LEAD}")
            worst = max(worst, abs(top(read) - top(released[-1])))
    return worst


def residue_step(residues):
    """The LSB array's weights and w, MSB1 in LSB-array codes, from one calibration frame's residues.

    The difference across the step is MSB1 less LSB16, and each later
    difference is one LSB-array capacitor's move. The code is the array's
    total over 31 from the same frame, and w is LSB16's own weight in codes
    plus |step| / code, so a binary error of LSB16 lands in w."""
    if len(residues) != len(CAL_STROBES):
        raise ValueError(f"{len(residues)} residues for {len(CAL_STROBES)} strobes")
    moves = [abs(b - a) for a, b in zip(residues[1:], residues[2:])]
    code = linearity.lsb_code(moves[:5])
    if not code > 0:
        raise ValueError("the LSB array did not move TOP")
    weights = [move / code for move in moves[:5]]
    step = abs(residues[1] - residues[0]) / code
    return {"w": weights[0] + step, "weights": weights, "termination": moves[5] / code}


def loaded_msb1(side):
    """MSB1 in LSB-array codes from the model's weights (BM0 over the BL4..BL0 total / 31), as the residues read it."""
    weights = side["weights"]
    if len(weights) != 12:
        raise ValueError(f"{len(weights)} line weights, not 12")
    code = linearity.lsb_code(weights[6:11])
    if not code > 0:
        raise ValueError("the model's LSB array weighs nothing")
    return weights[4] / code


def circuit_step(times, columns, starts):
    """The circuit's own step, the mean over every calibration frame."""
    if not starts:
        raise ValueError("no calibration frame to read")
    frames = [residue_step(frame_residues(times, columns, start)) for start in starts]

    def mean(values):
        return sum(values) / len(values)

    return {"w": mean([frame["w"] for frame in frames]),
            "spread": max(frame["w"] for frame in frames) - min(frame["w"] for frame in frames),
            "weights": [mean(column) for column in zip(*(frame["weights"] for frame in frames))],
            "termination": mean([frame["termination"] for frame in frames])}


def measure(path, count, threshold, current, settle=0):
    """Codes paired with the input at their own sampling instant, and the supply current.

    Each word belongs to the last input frame sampled at least half a frame
    before it, so a dropped word or a calibration ahead of the inputs shifts
    nothing. The first `settle` words are converted but not judged."""
    times, columns = waves.read(path, SIGNALS)
    found = waves.words(times, columns, DOUT_BITS, "valid", threshold)
    instants = sampling_instants(times, columns, threshold)
    if len(found) < settle + count:
        raise ValueError(f"{len(found)} words for {settle} + {count} frames")
    codes, sampled, frames = [], [], []
    for when, word in found[settle:settle + count]:
        before = [t for t in instants if t < when - FRAME / 2]
        if not before:
            raise ValueError(f"word at {when} has no sampling instant before it")
        frames.append(before[-1])
        codes.append(word)
        sampled.append(waves.at(times, columns["inp"], before[-1]) - waves.at(times, columns["inn"], before[-1]))
    if len(set(frames)) != len(frames):
        raise ValueError("two words for one sampling instant")
    result = {"codes": codes, "inputs": sampled, "data": (times, columns)}
    if current:
        starts = [t for t in waves.crossings(times, columns["sample"], threshold, rising=True)
                  if t > FIRST_FRAME - CYCLE / 2]
        if len(starts) < settle + 2:
            raise ValueError(f"{len(starts)} frames started, need {settle + 2}")
        drawn = [-value for value in columns["idd"]]
        first = starts[settle]
        result["idd"] = supply.average(times, drawn, first, first + 2 * FRAME)
    return result


def model_pass(work, loaded, result):
    """The model on the inputs that the transistors sampled, at this corner and without noise."""
    from mbascal import model

    side_p, side_n, found = loaded
    values = model.corner_values(side_p, side_n, found, noise=False, cal_en=True)
    run = model.run(work, values, result["inputs"], "agreement")
    for k, (transistors, modelled) in enumerate(zip(result["codes"], run["codes"].tolist())):
        print(f"# model input {k}: code {modelled}, transistors {transistors}")
    print(f"model_alpha = {run['alpha']:.4f}")
    print(f"model_offset = {run['preset']}")
    print(f"agree_lsb = {max(abs(a - b) for a, b in zip(result['codes'], run['codes'].tolist()))}")


def circuit_ramp(work, loaded, held):
    """The model's noiseless ramp with CAL_EN low at the ALPHA_OUT and OFFSET_OUT that the transistors found."""
    from mbascal import model

    side_p, side_n, found = loaded
    values = model.corner_values(side_p, side_n, found, noise=False, alpha=held["alpha_word"] / 1024,
                                 offset_in=held["preset"])
    dnl, missing = model.dnl_of(model.run(work, values, model.ramp(), "circuit_ramp"))
    print(f"circuit_dnl_lsb = {dnl:.4f}")
    print(f"circuit_missing_codes = {missing}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequencer", choices=sorted(VIEWS), required=True)
    parser.add_argument("--inputs", type=int, default=8)
    parser.add_argument("--frames", type=float, help="frames simulated after reset; by default enough for every word")
    parser.add_argument("--settle", type=int, default=0, help="frames converted before the judged ones")
    parser.add_argument("--start", choices=["op", "zero"], default="op",
                        help="from the operating point, or from zero with the supplies up")
    parser.add_argument("--calibrate", action="store_true",
                        help="CAL_EN high: hold-off and calibration ahead of the inputs, then the model on the same inputs")
    parser.add_argument("--current", action="store_true", help="average supply current over two judged frames")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dac = netlist.bridge(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                         Path(os.environ["SIGNOFF_HEADER"]).read_text())
    print(f"step_w = {dac['w']:.4f}")
    print(f"alpha = {codes.alpha_word(dac['alpha']) / 1024:.4f}")

    # The array as the core loads it (comparator input, top resets, TOP wire),
    # whose step the calibration measures, from the model's corner benches.
    loaded = None
    if args.calibrate:
        from mbascal import model

        work = folder / "model"
        work.mkdir(exist_ok=True)
        loaded = model.corner_sides(work)
        print(f"step_w_loaded = {loaded[0]['w']:.4f}")

    # The first input frame after a calibration carries the division, so its word is dropped.
    values = inputs(args.inputs)
    first = HOLD_OFF_FRAMES + CAL_FRAMES + 1 if args.calibrate else 0
    stimulus = [values[0]] * args.settle + values
    frames = args.frames or first + len(stimulus) + 1.2
    stop = FIRST_FRAME + frames * FRAME
    log = simulate(deck(folder, args.sequencer, stimulus, stop, dac["alpha"], args.start, args.calibrate, first))
    for key, value in cpu_record(log).items():
        print(f"{key} = {value:g}")

    result = measure(folder / "whole.txt", args.inputs, vdd / 2, args.current, args.settle)
    errors = codes.code_errors(result["codes"], result["inputs"])
    for k, (vin, code, error) in enumerate(zip(result["inputs"], result["codes"], errors)):
        print(f"# input {k}: {vin:+.5f} V, code {code}, ideal {codes.ideal_code(vin)}, error {error:+d}")
    print(f"error_lsb = {max(abs(e) for e in errors)}")
    if args.current:
        print(f"idd_ua = {result['idd'] * 1e6:.2f}")
    if args.calibrate:
        held = calibration(*result["data"], vdd / 2)
        measured_w = 32 * 1024 / held["alpha_word"]
        print(f"cal_done_us = {held['done_s'] * 1e6:.3f}")
        print(f"alpha_out = {held['alpha_word'] / 1024:.4f}")
        print(f"offset_out = {held['preset']}")
        print(f"measured_w = {measured_w:.4f}")
        print(f"cal_conversions = {held['frames']}")
        print(f"step_error_codes = {abs(measured_w - loaded[0]['w']):.4f}")
        own = circuit_step(*result["data"], held["starts"])
        print("# circuit LSB-array weights " + " ".join(f"{weight:.4f}" for weight in own["weights"])
              + f", termination {own['termination']:.4f} codes, w spread {own['spread']:.4f} over the frames")
        print(f"circuit_w = {own['w']:.4f}")
        print(f"calibration_error_codes = {abs(measured_w - own['w']):.4f}")
        loaded_w = loaded_msb1(loaded[0])
        print(f"msb1_loaded_codes = {loaded_w:.4f}")
        print(f"model_step_codes = {abs(loaded_w - own['w']):.4f}")
        moved = top_after_equaliser(*result["data"], held["starts"], vdd / 2)
        print(f"top_after_equaliser_uv = {moved * 1e6:.2f}")
        model_pass(work, loaded, result)
        circuit_ramp(work, loaded, held)
    return 0


if __name__ == "__main__":
    sys.exit(main())
