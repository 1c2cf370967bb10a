"""Long records of the model: the calibration's error with noise, DNL over the TOPL parasitic, and the MIM mismatch Monte Carlo."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mbascal import codes, linearity, model, netlist
from mbascal.rst import table

WORKERS = {"cal": 2, "cp": 2, "mc": 6}
BENCHES = {"cal": "model_cal", "cp": "model_cp", "mc": "model_mc"}
CAL_SEEDS = 200
CAL_PERCENTILE = 99.7
CP_UNITS = (0.0, 0.5, 1.0, 1.5, 2.0)
CP_RAMP_PER_CODE = 16
MC_DICE = 200
MC_RAMP_PER_CODE = 32
MC_SINE_POINTS = 2048
MC_SINE_CYCLES = 1023         # 999.0 kHz at 2 MS/s, prime to the record
UNIT_UM = 4.0
IDEAL_CA_RATIO = 32 / 31
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


# CONVERSION FROM THE WEIGHTS
def line_move(side_p, side_n, line, state, vref, vcm):
    """Differential TOP step of one line leaving VCM for state +1 (P at VREFP, N at VREFN) or -1."""
    weight_p, weight_n = side_p["weights"][line], side_n["weights"][line]
    if state == 1:
        return weight_n * (0.0 - vcm) - weight_p * (vref - vcm)
    if state == -1:
        return weight_n * (vref - vcm) - weight_p * (0.0 - vcm)
    raise ValueError(f"a line leaves VCM for state +1 or -1, not {state!r}")


def weights_codes(side_p, side_n, inputs, alpha_word, preset, trip_point, vref, vcm):
    """DOUT of a noiseless conversion as the model and the sequencer form it, from the weights alone.

    The LSB array is held at the state of code -P while tracking and released
    with the sampling lines, then eleven decisions follow and D = 32 M + alpha c."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("need a non-empty list of finite inputs")
    if not isinstance(alpha_word, (int, np.integer)) or not 0 < alpha_word < 2 << codes.ALPHA_FRACTION_BITS:
        raise ValueError(f"not an ALPHA_IN word: {alpha_word!r}")
    if not isinstance(preset, (int, np.integer)) or not -31 <= preset <= 31:
        raise ValueError(f"not a preset code: {preset!r}")
    for side in (side_p, side_n):
        if len(side["weights"]) != model.LINES or not all(math.isfinite(w) and w > 0 for w in side["weights"]):
            raise ValueError(f"a side needs {model.LINES} positive weights")

    # Sampled charge and the preset's release
    sampling = sum(side_p["weights"][line] + side_n["weights"][line] for line in range(6))
    residue = sampling * inputs / 2
    for k in range(5):
        if abs(preset) & (16 >> k):
            residue = residue - line_move(side_p, side_n, 6 + k, 1 if preset < 0 else -1, vref, vcm)

    # Search
    decisions = []
    for k in range(11):
        decision = residue - trip_point > 0
        decisions.append(decision)
        if k < 10:
            line = k if k < 5 else k + 1
            residue = residue + np.where(decision, line_move(side_p, side_n, line, 1, vref, vcm),
                                         line_move(side_p, side_n, line, -1, vref, vcm))
    signs = [np.where(decision, 1.0, -1.0) for decision in decisions]
    msb = sum(signs[k] * (16 >> k) for k in range(5))
    lsb = sum(signs[5 + k] * (16 >> k) for k in range(5)) + signs[10] / 2
    word = 32 * msb + alpha_word / (1 << codes.ALPHA_FRACTION_BITS) * lsb
    return np.clip(np.floor((word + codes.CODES) / 2 + 0.5), 0, codes.CODES - 1).astype(int)


def offset_codes(side_p, side_n, trip_point, vref, vcm):
    """The comparator's offset in LSB-array codes, as the calibration's o reads it."""
    code = sum(line_move(side_p, side_n, line, -1, vref, vcm) for line in range(6, 11)) / 31
    return -trip_point / code


def die_w(side_p, side_n):
    """w of a die whose sides differ: the step of both sides' mean weights."""
    mean = np.mean([side_p["weights"], side_n["weights"]], axis=0)
    return linearity.step_w(mean[0:5], mean[6:11])


def ideal_bridge(header_text, ca_ratio=IDEAL_CA_RATIO, unit_um=UNIT_UM):
    """A cdac of one cap_cmim a unit, no parasitic, and Ca a square of ca_ratio units at the header's corner."""
    area, _ = netlist.corner_capacitance(header_text)
    edge = netlist.MIM_EDGE_F_PER_M
    unit = unit_um * 1e-6
    target = ca_ratio * (area * unit ** 2 + edge * 4 * unit)
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * target)) / (2 * area)
    lines = [".subckt cdac TOP TOPL BM4 BM3 BM2 BM1 BM0 BS BL4 BL3 BL2 BL1 BL0 BT VSS",
             f"XCA TOPL TOP cap_cmim w={side:.9e} l={side:.9e}"]
    groups = [("TOP", "BM4", 16), ("TOP", "BM3", 8), ("TOP", "BM2", 4), ("TOP", "BM1", 2), ("TOP", "BM0", 1),
              ("TOP", "BS", 1), ("TOPL", "BL4", 16), ("TOPL", "BL3", 8), ("TOPL", "BL2", 4), ("TOPL", "BL1", 2),
              ("TOPL", "BL0", 1), ("TOPL", "BT", 1)]
    for plate, bottom, count in groups:
        lines += [f"X{bottom}_{k} {plate} {bottom} cap_cmim w={unit_um}u l={unit_um}u" for k in range(count)]
    return "\n".join(lines + [".ends cdac"]) + "\n"


# FIGURES
def worst_code(counts):
    """The code of the largest DNL magnitude and its signed DNL; the lower code wins a tie."""
    dnl = linearity.dnl_from_histogram(counts)
    index = int(np.argmax(np.abs(dnl)))
    return index + 1, float(dnl[index])


def error_summary(errors, percentile=CAL_PERCENTILE):
    """The percentile of the errors' magnitude, and the lowest and highest error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("need a non-empty list of finite errors")
    return {"percentile": float(np.percentile(np.abs(errors), percentile)),
            "lowest": float(errors.min()), "highest": float(errors.max())}


def ramp_figures(counts):
    code, value = worst_code(counts)
    return {"dnl": abs(value),
            "missing": linearity.missing_codes(counts), "code": code, "value": value}


def _spent():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def _tidy(folder, name):
    for suffix in (".inputs", ".words"):
        (Path(folder) / f"{name}{suffix}").unlink(missing_ok=True)


# CASES
def corner_supplies():
    return float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"])


def cal_case(job):
    folder, side_p, side_n, found, seed = job
    start = _spent()
    seeds = {"noise": 1000 + seed, "ktc": 2000 + seed}
    values = model.corner_values(side_p, side_n, found, cal_en=True, seeds=seeds)
    result = model.run(folder, values, [0.0], f"cal_{seed}")
    _tidy(folder, f"cal_{seed}")
    if not result["cal_done"]:
        raise RuntimeError(f"seed {seed}: the calibration did not finish")
    measured = 32 / result["alpha"]
    return {"seed": seed, "w": side_p["w"], "measured_w": measured, "error": measured - side_p["w"],
            "alpha": result["alpha"], "preset": result["preset"], "cpu": _spent() - start}


def cp_case(job):
    folder, cp_units, error, found = job
    start = _spent()
    side_p, side_n, _ = model.corner_sides(folder, found, topl_extra=0.0)
    side_p, side_n, _ = model.corner_sides(folder, found, topl_extra=cp_units * side_p["unit"])
    values = model.corner_values(side_p, side_n, found, noise=False, alpha=32 / (side_p["w"] + error))
    name = f"cp_{cp_units:g}_{error:+.4f}"
    result = model.run(folder, values, model.ramp(CP_RAMP_PER_CODE), name)
    _tidy(folder, name)
    figures = ramp_figures(linearity.histogram(result["codes"]))
    return {"cp_units": cp_units, "error": error, "w": side_p["w"], "alpha": result["alpha"], **figures,
            "cpu": _spent() - start}


def mc_case(job):
    folder, seed, found, ideal_text = job
    start = _spent()
    vref, vcm = corner_supplies()
    side_p, side_n, _ = model.corner_sides(folder, found, mismatch_seed=seed)

    # The sequencer calibrates each die with noise on during the sine's run,
    # and the quiet ramp restarts with CAL_EN low from the words it found.
    seeds = {"noise": 1000 + seed, "ktc": 2000 + seed}
    values = model.corner_values(side_p, side_n, found, cal_en=True, seeds=seeds)
    sine = model.run(folder, values, model.sine(MC_SINE_POINTS, MC_SINE_CYCLES), f"mc_{seed}_sine")
    _tidy(folder, f"mc_{seed}_sine")
    if not sine["cal_done"]:
        raise RuntimeError(f"die {seed}: the calibration did not finish")
    inputs = model.ramp(MC_RAMP_PER_CODE)
    quiet = model.corner_values(side_p, side_n, found, noise=False, alpha=sine["alpha"], offset_in=sine["preset"])
    ramp = model.run(folder, quiet, inputs, f"mc_{seed}_ramp")
    _tidy(folder, f"mc_{seed}_ramp")

    # The exact and ideal conversions are computed from the weights, so the
    # same computation must first give the model's own ramp code for code.
    word = codes.alpha_word(sine["alpha"])
    check = weights_codes(side_p, side_n, inputs, word, sine["preset"], found["trip_point"], vref, vcm)
    differing = int(np.count_nonzero(check != ramp["codes"]))
    if differing:
        raise RuntimeError(f"die {seed}: the conversion from the weights differs from the model in {differing} codes")

    w = die_w(side_p, side_n)
    preset = linearity.preset_code(offset_codes(side_p, side_n, found["trip_point"], vref, vcm))
    exact = weights_codes(side_p, side_n, inputs, codes.alpha_word(32 / w), preset, found["trip_point"], vref, vcm)

    # Ideal bridge with the die's own draws of the same sigma
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    draws = np.random.default_rng(seed).integers(1, 2 ** 31, size=2)
    ideal_p, ideal_n = (model.array(model.mismatched(ideal_text, int(draw)), header) for draw in draws)
    ideal_w = die_w(ideal_p, ideal_n)
    ideal_preset = linearity.preset_code(offset_codes(ideal_p, ideal_n, found["trip_point"], vref, vcm))
    ideal = weights_codes(ideal_p, ideal_n, inputs, codes.alpha_word(32 / ideal_w), ideal_preset,
                          found["trip_point"], vref, vcm)

    return {"seed": seed, "w": w, "alpha": sine["alpha"], "measured_w": 32 / sine["alpha"], "preset": sine["preset"],
            **ramp_figures(linearity.histogram(ramp["codes"])),
            "sndr": linearity.sndr_db(sine["codes"], MC_SINE_CYCLES),
            "exact": {"alpha": codes.alpha_word(32 / w) / 1024, "preset": preset,
                      **ramp_figures(linearity.histogram(exact))},
            "ideal": {"w": ideal_w, "preset": ideal_preset, **ramp_figures(linearity.histogram(ideal))},
            "cpu": _spent() - start}


def calibration_errors(folder, side_p, side_n, found, seeds, workers):
    jobs = [(folder, side_p, side_n, found, seed) for seed in range(1, seeds + 1)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(cal_case, jobs))


def measure(kind, count, workers):
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.time()
    tree = tree_state()
    found = model.comparator(folder)
    model.compile_model(folder)
    record = {"kind": kind, "corner": os.environ["SIGNOFF_CORNER"], "tree": tree, "workers": workers,
              "offset_mv": found["trip_point"] * 1e3, "noise_uv": found["noise_rms"] * 1e6}

    if kind == "cal":
        side_p, side_n, _ = model.corner_sides(folder, found)
        rows = calibration_errors(folder, side_p, side_n, found, count, workers)
        summary = error_summary([row["error"] for row in rows])
        record.update(rows=rows, summary=summary)
        print(f"w_array = {side_p['w']:.4f}")
        print(f"cal_error_p997_code = {summary['percentile']:.4f}")
        print(f"cal_error_lowest_code = {summary['lowest']:.4f}")
        print(f"cal_error_highest_code = {summary['highest']:.4f}")

    elif kind == "cp":
        side_p, side_n, _ = model.corner_sides(folder, found)
        calibration = calibration_errors(folder, side_p, side_n, found, count, workers)
        summary = error_summary([row["error"] for row in calibration])
        errors = (summary["lowest"], 0.0, summary["highest"])
        jobs = [(folder, cp, error, found) for cp in CP_UNITS for error in errors]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(cp_case, jobs))
        record.update(rows=rows, summary=summary, seeds=count)
        print(f"cal_error_lowest_code = {summary['lowest']:.4f}")
        print(f"cal_error_highest_code = {summary['highest']:.4f}")
        for row in rows:
            print(f"dnl_lsb = {row['dnl']:.4f}")
            print(f"missing_codes = {row['missing']}")

    elif kind == "mc":
        ideal_text = ideal_bridge(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        jobs = [(folder, seed, found, ideal_text) for seed in range(1, count + 1)]
        with ProcessPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(mc_case, jobs))
        record.update(rows=rows)
        for row in rows:
            print(f"dnl_lsb = {row['dnl']:.4f}")
            print(f"missing_codes = {row['missing']}")
            print(f"sndr_db = {row['sndr']:.3f}")

    else:
        raise ValueError(f"no record of kind {kind!r}")
    record["seconds"] = time.time() - start
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return 0


# SIGNOFF'S TABLE
def read_table(text):
    """Rows of the spec/table.md that signoff leaves, by name, with the limit as a bound."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) - {"-"}:
        raise ValueError("not signoff's specification table")
    rows = {}
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ValueError(f"unread table line: {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        if row["Row"] in rows:
            raise ValueError(f"row {row['Row']} twice in the table")
        row["bound"] = _bound(row["Limit"])
        rows[row["Row"]] = row
    return rows


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"unread table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def _bound(limit):
    words = limit.split()
    if len(words) == 3 and words[0] == "at" and words[1] in ("most", "least"):
        value = float(words[2])
        if math.isfinite(value):
            return ("max" if words[1] == "most" else "min"), value
    return None


def within(value, row):
    """Whether a figure lies within the bound that signoff printed for the row."""
    if row["bound"] is None:
        raise ValueError(f"row {row['Row']}: no single bound in {row['Limit']!r}")
    kind, bound = row["bound"]
    return value <= bound if kind == "max" else value >= bound


def needed(rows, names):
    missing = [name for name in names if name not in rows]
    if missing:
        raise ValueError(f"signoff's table has no row {', '.join(missing)}")
    return [rows[name] for name in names]


def table_rows(rows, names):
    needed(rows, names)
    lines = table(["Row", "Limit", "Worst", "Where", "Status"],
                  [[name, rows[name]["Limit"], f"{rows[name]['Worst']} {rows[name]['Unit']}".strip(),
                    rows[name]["Where"], rows[name]["Status"]] for name in names], gap=False)
    return lines + [""]


# RECORD TEXT
def cal_text(records, rows):
    seeds = {len(record["rows"]) for record in records}
    if len(seeds) != 1:
        raise ValueError("the corners ran different numbers of seeds")
    lines = ["Calibration of the model with noise", "=" * 35, "",
             "The model calibrates with CAL_EN high through the sequencer RTL, with the comparator's noise",
             "and kT/C on and the comparator's offset at the corner, once for each fixed noise seed. Each",
             "run converts the extracted arrays as the core loads them, and its error is the calibrated",
             "w (32 / ALPHA_OUT) minus the loaded array's w. The row judges the",
             f"{CAL_PERCENTILE:g}th percentile of the error's magnitude over {seeds.pop()} seeds.", ""]
    lines += table_rows(rows, ["cal_error"])
    lines += table(["Corner", "w of the array", f"{CAL_PERCENTILE:g}th percentile", "Lowest error",
                    "Highest error", "Mean error", "P"],
                   [[record["corner"], f"{record['rows'][0]['w']:.3f}",
                     f"{record['summary']['percentile']:.3f} code", f"{record['summary']['lowest']:+.3f} code",
                     f"{record['summary']['highest']:+.3f} code",
                     f"{np.mean([row['error'] for row in record['rows']]):+.3f} code",
                     _span([row["preset"] for row in record["rows"]])] for record in records], gap=False)
    return lines


def one_corner(records):
    if len(records) != 1:
        raise ValueError(f"this record is written from one corner, not {len(records)}")
    return records[0]


def cp_text(records, rows):
    record = one_corner(records)
    dnl_row, missing_row = needed(rows, ["cp_dnl", "cp_missing_codes"])
    lines = ["DNL of the model over the TOPL parasitic", "=" * 40, "",
             "Each case adds Cp to VSS on TOPL of both sides' extracted arrays and sets ALPHA_IN from w",
             "plus a calibration error (CAL_EN low), with noise off, and converts a ramp over ±0.8 V with",
             f"{CP_RAMP_PER_CODE} points a code. The errors are the lowest and highest that the model's own",
             f"calibration with noise made over {record['seeds']} seeds at the corner without Cp",
             f"({record['summary']['lowest']:+.3f} and {record['summary']['highest']:+.3f} code), and zero.",
             "DNL is the worst magnitude over codes 1 to 1022, and the worst code's DNL keeps its sign.", ""]
    lines += table_rows(rows, ["cp_dnl", "cp_missing_codes"])
    lines += table(["Cp (Cu)", "w", "error (codes)", "alpha", "DNL (LSB)", "worst code", "missing"],
                   [[f"{row['cp_units']:.1f}", f"{row['w']:.3f}", f"{row['error']:+.3f}", f"{row['alpha']:.4f}",
                     f"{row['dnl']:.3f}", f"{row['code']} ({row['value']:+.3f})", row["missing"]]
                    for row in record["rows"]], gap=False)
    missed = [row for row in record["rows"] if not within(row["dnl"], dnl_row) or not within(row["missing"], missing_row)]
    lines += ["", f"{len(missed)} of {len(record['rows'])} cases lie outside a row's limit."]
    return lines


def mc_text(records, rows):
    record = one_corner(records)
    dice = record["rows"]
    dnl_row, missing_row, sndr_row = needed(rows, ["mc_dnl", "mc_missing_codes", "mc_sndr"])

    def passes(figures):
        return within(figures["dnl"], dnl_row) and within(figures["missing"], missing_row)

    lines = ["MIM mismatch Monte Carlo of the model", "=" * 37, "",
             "Every MIM of both sides' extracted arrays, Ca included, is drawn with a sigma of 1% over",
             "the square root of its area in um2, one fixed seed a die. The sequencer calibrates each die",
             f"with noise on (CAL_EN high) during a coherent sine of {MC_SINE_POINTS} points at -1 dBFS and "
             f"{MC_SINE_CYCLES / MC_SINE_POINTS * 2:.4f} MHz,",
             "which gives SNDR. DNL comes from a ramp over ±0.8 V with noise off, restarted with CAL_EN low",
             f"from the die's own ALPHA_OUT and OFFSET_OUT, with {MC_RAMP_PER_CODE} points a code.", "",
             "Two more conversions of the same ramp separate the mismatch from the calibration's error.",
             "Both are computed from the weights, and that computation gave the model's own ramp code for",
             "code on every die before it was used:", "",
             "- exact calibration: ALPHA_IN = 32 / w of the die's own weights and OFFSET_IN from its own offset,",
             "- ideal bridge: ideal 4 x 4 um units, Ca at 32/31 units, no parasitic, and the same sigma",
             "  drawn with the die's seed, calibrated exactly, which leaves the yield that mismatch alone allows.",
             "",
             "w is the step of the mean of both sides' weights.",
             "The yields count the dice within the limits that signoff printed for mc_dnl and",
             "mc_missing_codes (and mc_sndr).", ""]
    lines += table_rows(rows, ["mc_dnl", "mc_missing_codes", "mc_sndr"])

    def summary(label, figures, sndr=None):
        dnl = np.array([item["dnl"] for item in figures])
        return [label, f"{np.mean([passes(item) for item in figures]):.1%}", f"{dnl.mean():.3f} LSB",
                f"{dnl.max():.3f} LSB", sndr or ""]

    sndr = np.array([die["sndr"] for die in dice])
    sndr_yield = f"{np.mean([within(value, sndr_row) for value in sndr]):.1%} (worst {sndr.min():.2f} dB)"
    lines += table(["Conversion", "DNL yield", "Mean DNL", "Worst DNL", "SNDR yield"], [
        summary("own calibration with noise", dice, sndr_yield),
        summary("exact calibration", [die["exact"] for die in dice]),
        summary("ideal bridge, exact calibration", [die["ideal"] for die in dice])], gap=False)

    def die_table(chosen):
        return table(["Seed", "w", "measured w", "P", "worst code (DNL)", "missing", "SNDR (dB)",
                      "exact", "ideal bridge"],
                     [[die["seed"], f"{die['w']:.3f}", f"{die['measured_w']:.3f}", die["preset"],
                       f"{die['code']} ({die['value']:+.3f})", die["missing"], f"{die['sndr']:.2f}",
                       f"{die['exact']['code']} ({die['exact']['value']:+.3f})",
                       f"{die['ideal']['code']} ({die['ideal']['value']:+.3f})"] for die in chosen], gap=False)

    failing = [die for die in dice if not passes(die) or not within(die["sndr"], sndr_row)]
    lines += ["", f"{len(failing)} of {len(dice)} dice lie outside a row's limit."]
    if failing:
        lines += [""] + die_table(failing)
    lines += ["", "Every die", "---------", "",
              "Each worst code is given with its signed DNL, for the die's own calibration, the exact",
              "calibration and the ideal bridge.", ""]
    return lines + die_table(dice)


def _span(values):
    low, high = min(values), max(values)
    return f"{low}" if low == high else f"{low} to {high}"


def tree_state(root="."):
    """The commit checked out, and whether tracked files differ from it.

    The records' own files in doc/records/ do not count, so a record written
    by the first of several runs does not mark the later ones."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":(exclude)doc/records"], cwd=root, capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def read_run(run, bench):
    """Signoff's table and every corner's record.json of one bench's run folder."""
    spec = Path(run) / "spec"
    rows = read_table((spec / "table.md").read_text())
    order = ["tt", "slow_cold", "fast_hot"]
    folders = sorted((path for path in (spec / bench).iterdir() if path.is_dir()),
                     key=lambda path: (order.index(path.name) if path.name in order else len(order), path.name))
    if not folders:
        raise FileNotFoundError(f"{spec / bench}: no corner ran")
    records = [json.loads((folder / "record.json").read_text()) for folder in folders]
    return rows, records


def write(run, bench, output, command, tree=None):
    rows, records = read_run(run, bench)
    kinds = {record["kind"] for record in records}
    if kinds != {next(kind for kind, name in BENCHES.items() if name == bench)}:
        raise ValueError(f"{run}: records of kind {sorted(kinds)} under bench {bench}")
    trees = {record.get("tree", tree) for record in records}
    if None in trees or len(trees) != 1:
        raise ValueError(f"{run}: the records name no single tree; give the one they ran on")
    texts = {"cal": cal_text, "cp": cp_text, "mc": mc_text}
    body = texts[kinds.pop()](records, rows)
    date = max((Path(run) / "spec").rglob("record.json"), key=lambda path: path.stat().st_mtime).stat().st_mtime
    head = [f".. Generated by mbascal/records.py from `{command}`; do not edit.", ""]
    unit = {"cal": "seed", "cp": "case", "mc": "die"}[records[0]["kind"]]
    foot = ["", "Run", "---", "",
            f"- Command: ``{command}``, model with the extracted array.",
            f"- Date: {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(date))}.",
            f"- Tree: {trees.pop()}.", ""]
    foot += table(["Corner", "Trip point", "Noise", "Run time", "Processes", f"CPU a {unit}"],
                  [[record["corner"], f"{record['offset_mv']:+.3f} mV", f"{record['noise_uv']:.1f} uV rms",
                    f"{record['seconds']:.0f} s", record["workers"],
                    f"{np.mean([row['cpu'] for row in record['rows']]):.2f} s"] for record in records], gap=False)
    Path(output).write_text("\n".join(head + body + foot) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    counts = {"cal": CAL_SEEDS, "cp": CAL_SEEDS, "mc": MC_DICE}
    for kind, count in counts.items():
        command = commands.add_parser(kind)
        command.add_argument("--count", type=int, default=count, help="seeds or dice")
        command.add_argument("--workers", type=int, default=WORKERS[kind])
    writer = commands.add_parser("write")
    writer.add_argument("--run", required=True, help="the --out folder of the signoff sim")
    writer.add_argument("--bench", required=True, choices=sorted(BENCHES.values()))
    writer.add_argument("--output", required=True)
    writer.add_argument("--command", required=True)
    writer.add_argument("--tree", help="the tree of a run whose records do not name it")
    args = parser.parse_args(argv)
    if args.action == "write":
        write(args.run, args.bench, args.output, args.command, args.tree)
        return 0
    if args.count < 1 or args.workers < 1:
        parser.error("--count and --workers must be at least 1")
    return measure(args.action, args.count, args.workers)


if __name__ == "__main__":
    sys.exit(main())
