"""Real-number model of the converter: parameters from the corner's netlists and comparator benches, run in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mbascal import codes, linearity, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/mbascal_model.sv", ROOT / "rtl/sar_sequencer.sv"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LINES = 12                    # BM4..BM0, BS, BL4..BL0, BT
TOP_WIRE_F = 5e-15            # TOP to the comparator and the top reset, as the core estimates it
MIM_MISMATCH = 0.01           # sigma of a MIM's value times the square root of its area in um2
CYCLES_PER_FRAME = 16
CAL_CYCLES = 64 + 16 * 40     # hold-off and twenty pairs, room for repeated pairs and a restart
SINE_POINTS = 8192
SINE_CYCLES = 4093            # 999.3 kHz at 2 MS/s, prime to the record
SINE_DBFS = -1.0
RAMP_PER_CODE = 16
FORCED_OFFSETS_V = (8e-3, -8e-3)
SEEDS = {"noise": 11, "ktc": 23, "mismatch": 1}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


# ARRAY
def loaded(netlist_text, top_load, topl_load, cell="cdac"):
    """The netlist with capacitors to VSS on TOP and TOPL inside the array's subcircuit."""
    lines = netlist.logical_lines(netlist_text)
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().split()[0] == ".ends"), None)
    if end is None or len(ports) != 15:
        raise ValueError(f"{cell} has no .ends or not 15 ports")
    top, topl, vss = ports[0], ports[1], ports[14]
    added = [f"Cmodel_top {top} {vss} {top_load:.6e}", f"Cmodel_topl {topl} {vss} {topl_load:.6e}"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def array(netlist_text, header_text, top_load=0.0, topl_load=0.0):
    """Weights at TOP of the twelve lines, the TOP capacitance and w, with loads to VSS on TOP and TOPL."""
    dac = netlist.bridge(loaded(netlist_text, top_load, topl_load), header_text)
    weights = list(dac["weights"].values())
    if len(weights) != LINES:
        raise ValueError(f"{len(weights)} bottom-plate lines, not {LINES}")
    return {"weights": weights, "top_cap": dac["top"] + dac["ca"], "w": dac["w"], "alpha": dac["alpha"],
            "unit": dac["unit"]}


def mismatched(netlist_text, seed, sigma=MIM_MISMATCH):
    """The netlist with every cap_cmim scaled by its own draw of the kit's MIM mismatch."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in netlist.logical_lines(netlist_text):
        words = line.split()
        if len(words) > 3 and words[0].lower().startswith("x") and words[3].lower() == "cap_cmim":
            params = {word.split("=", 1)[0].lower(): word for word in words[4:] if "=" in word}
            if "w" not in params or "l" not in params:
                raise ValueError(f"cap_cmim without w and l: {line}")
            width = netlist.number(params["w"].split("=", 1)[1])
            length = netlist.number(params["l"].split("=", 1)[1])
            relative = sigma / math.sqrt(width * length * 1e12) * generator.standard_normal()

            # Both sides grow by the square root, so the area follows the draw.
            stretch = math.sqrt(1 + relative)
            kept = [word for word in words[4:] if word.split("=", 1)[0].lower() not in ("w", "l")]
            line = " ".join(words[:4] + [f"w={width * stretch:.6e}", f"l={length * stretch:.6e}"] + kept)
        lines.append(line)
    return "\n".join(lines) + "\n"


# COMPARATOR
def read_figures(text, names):
    """Figures printed as name = value; each must be there once and be a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    for name in names:
        if name not in found:
            raise ValueError(f"no {name} in the output")
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} is not a number: {found[name]}")
    return found


def nominal_header(folder):
    """The corner's header without the kit's mismatch sections, written into the folder.

    Under a mismatch sample sign-off hands the sample's header. The model
    stands for the nominal circuit at the corner, so its comparator and reset
    runs use the same sections without their mismatch."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        lines.append(line)
    path = Path(folder) / "nominal_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def spice(folder, header, bench, names):
    """Run one comparator bench deck at the corner that signoff hands this command."""
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    deck = folder / f"{bench}_run.sp"
    deck.write_text("\n".join([
        f"* {bench} at the corner, for the model",
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}",
    ]) + "\n" + body)
    return read_figures(ngspice.batch(deck, f"{bench}_run.log", bench), names)


def comparator(folder):
    """Trip point and noise of the comparator at this corner, in volts, and the loads on TOP and TOPL in farads.

    Every deck runs on the nominal header, so the trip point is the nominal
    circuit's even under a mismatch sample. The noise deck runs at the
    corner's own temperature."""
    header = nominal_header(folder)
    offset = spice(folder, header, "comparator_offset", ["offset_mv"])
    noise = spice(folder, header, "comparator_noise", ["noise_uv", "input_cap_ff"])
    reset = reset_capacitance(folder, header)
    return {"trip_point": offset["offset_mv"] * 1e-3, "noise_rms": noise["noise_uv"] * 1e-6,
            "input_cap": noise["input_cap_ff"] * 1e-15,
            "top_load": noise["input_cap_ff"] * 1e-15 + reset["top"] + TOP_WIRE_F, "topl_load": reset["topl"]}


def reset_capacitance(folder, header):
    """Capacitance of the open top reset switches on TOP and TOPL, from an AC run at the corner."""
    deck = folder / "top_reset_run.sp"
    deck.write_text("\n".join([
        "* top reset capacitance, for the model",
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "vcm vcm 0 {vcm}",
        "vtop top 0 dc {vcm} ac 1",
        "vtopl topl 0 dc {vcm} ac 1",
        "xreset top topl vcm 0 0 top_reset",
        ".control",
        "ac lin 1 1meg 1meg",
        "let top_ff = abs(imag(i(vtop)))/(2*pi*1e6)*1e15",
        "let topl_ff = abs(imag(i(vtopl)))/(2*pi*1e6)*1e15",
        'echo "top_ff = $&top_ff"',
        'echo "topl_ff = $&topl_ff"',
        ".endc",
        ".end",
    ]) + "\n")
    found = read_figures(ngspice.batch(deck, "top_reset_run.log", "top_reset"), ["top_ff", "topl_ff"])
    return {"top": found["top_ff"] * 1e-15, "topl": found["topl_ff"] * 1e-15}


# PARAMETERS
def parameters(side_p, side_n, found, temperature, vref, vcm, noise=True, cal_en=False,
               alpha=None, offset_in=0, seeds=None):
    """The model's parameter set; with noise off nothing is drawn."""
    seeds = {**SEEDS, **(seeds or {})}
    word = codes.alpha_word(alpha if alpha is not None else 32 / side_p["w"])
    if not -31 <= offset_in <= 31:
        raise ValueError(f"OFFSET_IN {offset_in} lies outside -31 to 31")
    result = {
        "top_cap_p": side_p["top_cap"], "top_cap_n": side_n["top_cap"], "temperature": temperature,
        "vrefp": vref, "vcm": vcm, "vrefn": 0.0,
        "trip_point": found["trip_point"], "noise_rms": found["noise_rms"] if noise else 0.0,
        "noise_seed": seeds["noise"], "ktc_seed": seeds["ktc"], "ktc_noise": int(noise),
        "cal_en": int(cal_en), "alpha_in": word, "offset_in": offset_in & 0x3F, "cycle_limit": 0,
    }
    for k in range(LINES):
        result[f"weight_p_{k}"] = side_p["weights"][k]
        result[f"weight_n_{k}"] = side_n["weights"][k]
    return result


def write_parameters(path, values):
    with open(path, "w", encoding="utf-8") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value!r}\n" if isinstance(value, float) else f"{name} {value}\n")


# ICARUS
def compile_model(folder):
    """Compile the model and the sequencer once for this folder."""
    image = Path(folder) / "mbascal_model.vvp"
    if image.exists() and all(image.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return image
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def read_words(text, count):
    """Words by input index, and the calibration outputs, from the model's word file."""
    words, outputs = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "word":
            index, word = int(fields[1]), int(fields[2])
            if index in words or not 0 <= index < count or not 0 <= word < codes.CODES:
                raise ValueError(f"unexpected word line: {line}")
            words[index] = word
        elif len(fields) == 2 and fields[0] in ("cal_done", "alpha_out", "offset_out", "cycles"):
            outputs[fields[0]] = int(fields[1])
        else:
            raise ValueError(f"unread line in the word file: {line!r}")
    for name in ("cal_done", "alpha_out", "offset_out", "cycles"):
        if name not in outputs:
            raise ValueError(f"the model wrote no {name}; did it finish?")
    return words, outputs


def run(folder, values, inputs, name="model"):
    """Convert a list of differential inputs in volts; returns the codes and ALPHA_OUT, OFFSET_OUT.

    A warm-up frame of the first input goes ahead, because the word of the
    first input frame after calibration is dropped."""
    folder = Path(folder)
    inputs = [float(value) for value in inputs]
    if not inputs or not all(math.isfinite(value) for value in inputs):
        raise ValueError("need a non-empty list of finite inputs")
    image = compile_model(folder)
    values = dict(values)
    frames = len(inputs) + 2
    values["cycle_limit"] = (CAL_CYCLES if values["cal_en"] else 0) + 8 + CYCLES_PER_FRAME * frames
    write_parameters(folder / f"{name}.parameters", values)
    (folder / f"{name}.inputs").write_text("".join(f"{value!r}\n" for value in [inputs[0]] + inputs))
    result = subprocess.run(["vvp", "-n", image.name, f"+parameters={name}.parameters", f"+inputs={name}.inputs",
                             f"+words={name}.words"], cwd=folder, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "MODEL FAIL" in log or "FATAL" in log:
        raise RuntimeError(f"the model failed (exit {result.returncode}): {log.strip()[-400:]}")
    words, outputs = read_words((folder / f"{name}.words").read_text(), len(inputs) + 1)
    missing = [k for k in range(1, len(inputs) + 1) if k not in words]
    if missing:
        raise ValueError(f"no word for {len(missing)} inputs, the first at index {missing[0]}")
    return {"codes": np.array([words[k] for k in range(1, len(inputs) + 1)]),
            "alpha": outputs["alpha_out"] / 1024, "preset": outputs["offset_out"],
            "cal_done": outputs["cal_done"], "cycles": outputs["cycles"]}


# CORNER
def corner_sides(folder, found=None, mismatch_seed=None, topl_extra=0.0):
    """Both sides' arrays at this corner, loaded as in the core, with topl_extra farads more on TOPL."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = found or comparator(folder)
    loads = found["top_load"], found["topl_load"] + topl_extra
    if mismatch_seed is None:
        side = array(text, header, *loads)
        return side, side, found
    generator = np.random.default_rng(mismatch_seed)
    seeds = generator.integers(1, 2 ** 31, size=2)
    return (array(mismatched(text, int(seeds[0])), header, *loads),
            array(mismatched(text, int(seeds[1])), header, *loads), found)


def corner_values(side_p, side_n, found, **options):
    return parameters(side_p, side_n, found, float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"]), **options)


# STIMULI
def sine(points=SINE_POINTS, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    amplitude = codes.FULL_SCALE_V * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.3)


def ramp(per_code=RAMP_PER_CODE):
    """A uniform ramp over the input range, ±0.8 V, off the grid of ideal transitions."""
    count = codes.CODES * per_code
    step = 2 * codes.FULL_SCALE_V / count
    return -codes.FULL_SCALE_V + step * (np.arange(count) + 0.37)


def dnl_of(result):
    counts = linearity.histogram(result["codes"])
    return float(np.max(np.abs(linearity.dnl_from_histogram(counts)))), linearity.missing_codes(counts)


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibration", choices=["sequencer", "weights"], default="sequencer",
                        help="calibrate with CAL_EN high, or set ALPHA_IN from the weights with OFFSET_IN 0")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    side_p, side_n, found = corner_sides(folder)
    print(f"offset_mv = {found['trip_point'] * 1e3:.4f}")
    print(f"noise_uv = {found['noise_rms'] * 1e6:.2f}")
    print(f"top_load_ff = {found['top_load'] * 1e15:.2f}")
    print(f"topl_load_ff = {found['topl_load'] * 1e15:.2f}")
    print(f"w_array = {side_p['w']:.4f}")
    print(f"alpha_array = {32 / side_p['w']:.4f}")
    print(f"ktc_uv = {math.sqrt(2 * 1.380649e-23 * (float(os.environ['SIGNOFF_TEMP']) + 273.15) / side_p['top_cap']) * 1e6:.2f}")
    calibrate = args.calibration == "sequencer"

    # SINE, NOMINAL OFFSET
    values = corner_values(side_p, side_n, found, cal_en=calibrate)
    result = run(folder, values, sine(), "sine")
    print(f"w = {32 / result['alpha']:.4f}")
    print(f"alpha = {result['alpha']:.4f}")
    print(f"P = {result['preset']}")
    print(f"sndr_db = {linearity.sndr_db(result['codes'], SINE_CYCLES):.3f}")

    # HISTOGRAMS AT THREE OFFSETS, EACH WITH ITS OWN CALIBRATION
    # Noise is off here. With 16 points a code, noise moves single counts and
    # reads as up to 0.3 LSB of DNL that the transfer curve does not have.
    worst_dnl, worst_missing, quiet_alphas = 0.0, 0, []
    cases = [("nominal", found["trip_point"]), ("plus_8mv", FORCED_OFFSETS_V[0]), ("minus_8mv", FORCED_OFFSETS_V[1])]
    for label, trip_point in cases:
        forced = {**found, "trip_point": trip_point}
        values = corner_values(side_p, side_n, forced, noise=False, cal_en=calibrate)
        result = run(folder, values, ramp(), f"ramp_{label}")
        dnl, missing = dnl_of(result)
        print(f"# offset {label}: alpha {result['alpha']:.4f}, P {result['preset']}, dnl {dnl:.3f} LSB, missing {missing}")
        worst_dnl, worst_missing = max(worst_dnl, dnl), max(worst_missing, missing)
        quiet_alphas.append(result["alpha"])
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"missing_codes = {worst_missing}")

    # The lowest alpha that the noiseless calibration finds at any of the three offsets.
    if calibrate:
        print(f"alpha_quiet = {min(quiet_alphas):.4f}")

    # UNCALIBRATED
    result = run(folder, corner_values(side_p, side_n, found, noise=False, alpha=1.0), ramp(), "ramp_uncalibrated")
    print(f"dnl_uncal_lsb = {dnl_of(result)[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
