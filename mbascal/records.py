"""Long records of the model: DNL over the TOPL parasitic, and the MIM mismatch Monte Carlo."""

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mbascal import linearity, model
from mbascal.rst import table

WORKERS = 2
CP_UNITS = (0.0, 0.5, 1.0, 1.5, 2.0)
CAL_ERRORS = (-0.3, 0.0, 0.3)
CP_RAMP_PER_CODE = 16
MC_SEEDS = 200
MC_RAMP_PER_CODE = 8
MC_SINE_POINTS = 2048
MC_SINE_CYCLES = 1023         # 999.0 kHz at 2 MS/s, prime to the record
DNL_LIMIT = 0.7
SNDR_LIMIT = 56.0


# CASES
def cp_case(job):
    folder, cp_units, error, found = job
    side_p, side_n, _ = model.corner_sides(folder, found, topl_extra=0.0)
    side_p, side_n, _ = model.corner_sides(folder, found, topl_extra=cp_units * side_p["unit"])
    values = model.corner_values(side_p, side_n, found, noise=False, alpha=32 / (side_p["w"] + error))
    result = model.run(folder, values, model.ramp(CP_RAMP_PER_CODE), f"cp_{cp_units:g}_{error:+g}")
    dnl, missing = model.dnl_of(result)
    return {"cp_units": cp_units, "error": error, "w": side_p["w"], "alpha": result["alpha"],
            "dnl": dnl, "missing": missing}


def mc_case(job):
    folder, seed, found = job
    side_p, side_n, _ = model.corner_sides(folder, found, mismatch_seed=seed)

    # The sequencer calibrates each die with noise on during the sine's run,
    # and the quiet ramp restarts with CAL_EN low from the words it found.
    seeds = {"noise": 1000 + seed, "ktc": 2000 + seed}
    values = model.corner_values(side_p, side_n, found, cal_en=True, seeds=seeds)
    sine = model.run(folder, values, model.sine(MC_SINE_POINTS, MC_SINE_CYCLES), f"mc_{seed}_sine")
    if not sine["cal_done"]:
        raise RuntimeError(f"die {seed}: the calibration did not finish")
    quiet = model.corner_values(side_p, side_n, found, noise=False, alpha=sine["alpha"], offset_in=sine["preset"])
    dnl, missing = model.dnl_of(model.run(folder, quiet, model.ramp(MC_RAMP_PER_CODE), f"mc_{seed}_ramp"))
    mean = np.mean([side_p["weights"], side_n["weights"]], axis=0)
    return {"seed": seed, "w": linearity.step_w(mean[0:5], mean[6:11]), "alpha": sine["alpha"],
            "measured_w": 32 / sine["alpha"], "preset": sine["preset"], "dnl": dnl, "missing": missing,
            "sndr": linearity.sndr_db(sine["codes"], MC_SINE_CYCLES)}


def measure(kind):
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.time()
    tree = tree_state()
    found = model.comparator(folder)
    model.compile_model(folder)
    if kind == "cp":
        jobs, case = [(folder, cp, error, found) for cp in CP_UNITS for error in CAL_ERRORS], cp_case
    else:
        jobs, case = [(folder, seed, found) for seed in range(1, MC_SEEDS + 1)], mc_case
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(case, jobs))
    record = {"kind": kind, "corner": os.environ["SIGNOFF_CORNER"], "rows": rows, "seconds": time.time() - start,
              "tree": tree,
              "offset_mv": found["trip_point"] * 1e3, "noise_uv": found["noise_rms"] * 1e6}
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    worst = max(row["dnl"] for row in rows)
    print(f"dnl_worst_lsb = {worst:.4f}")
    if kind == "mc":
        print(f"dnl_yield = {np.mean([row['dnl'] <= DNL_LIMIT and row['missing'] == 0 for row in rows]):.4f}")
        print(f"sndr_yield = {np.mean([row['sndr'] >= SNDR_LIMIT for row in rows]):.4f}")
    return 0


# RECORD TEXT
def cp_text(record):
    rows = record["rows"]
    lines = ["DNL of the model over the TOPL parasitic", "=" * 40, "",
             "Each row adds Cp to VSS on TOPL of both sides' extracted arrays and sets ALPHA_IN from w",
             "plus the forced calibration error (CAL_EN low), with noise off, and converts a ramp over",
             f"±0.8 V with {CP_RAMP_PER_CODE} points a code. DNL is the worst magnitude over codes 1 to 1022,",
             f"against the specification's {DNL_LIMIT} LSB.", ""]
    lines += table(["Cp (Cu)", "w", "error (codes)", "alpha", "DNL (LSB)", "missing", "result"],
                   [[f"{row['cp_units']:.1f}", f"{row['w']:.3f}", f"{row['error']:+.1f}", f"{row['alpha']:.4f}",
                     f"{row['dnl']:.3f}", row["missing"],
                     "pass" if row["dnl"] <= DNL_LIMIT and row["missing"] == 0 else "FAIL"] for row in rows], gap=False)
    failures = [row for row in rows if row["dnl"] > DNL_LIMIT or row["missing"]]
    lines += ["", f"{len(failures)} of {len(rows)} cases fail."]
    return lines


def mc_text(record):
    rows = record["rows"]
    dnl = np.array([row["dnl"] for row in rows])
    sndr = np.array([row["sndr"] for row in rows])
    dnl_pass = np.array([row["dnl"] <= DNL_LIMIT and row["missing"] == 0 for row in rows])
    lines = ["MIM mismatch Monte Carlo of the model", "=" * 37, "",
             "Every MIM of both sides' extracted arrays, Ca included, is drawn with a sigma of 1% over",
             "the square root of its area in um2, one fixed seed a die. The sequencer calibrates each die",
             "with noise on (CAL_EN high) during the sine's run. SNDR comes from that coherent sine of "
             f"{MC_SINE_POINTS} points at -1 dBFS", f"and {MC_SINE_CYCLES / MC_SINE_POINTS * 2:.4f} MHz with noise; "
             f"DNL from a ramp over ±0.8 V with {MC_RAMP_PER_CODE} points a code and noise off, restarted with",
             "CAL_EN low from the die's own ALPHA_OUT and OFFSET_OUT, so each code",
             f"width reads to 1/{MC_RAMP_PER_CODE} LSB. w is the mean of both sides' steps from their weights.", ""]
    lines += table(["Figure", "Limit", "Yield", "Mean", "Worst"], [
        ["DNL, missing codes", f"{DNL_LIMIT} LSB, none", f"{dnl_pass.mean():.1%}", f"{dnl.mean():.3f} LSB",
         f"{dnl.max():.3f} LSB"],
        ["SNDR", f"{SNDR_LIMIT} dB", f"{np.mean(sndr >= SNDR_LIMIT):.1%}", f"{sndr.mean():.2f} dB",
         f"{sndr.min():.2f} dB"]], gap=False)
    failing = [row for row in rows if row["dnl"] > DNL_LIMIT or row["missing"] or row["sndr"] < SNDR_LIMIT]
    lines += ["", f"{len(failing)} of {len(rows)} dice fail a limit."]
    if failing:
        lines += [""]
        lines += table(["Seed", "w", "measured w", "DNL (LSB)", "missing", "SNDR (dB)"],
                       [[row["seed"], f"{row['w']:.3f}", f"{row.get('measured_w', float('nan')):.3f}",
                         f"{row['dnl']:.3f}", row["missing"], f"{row['sndr']:.2f}"]
                        for row in failing], gap=False)
    return lines


def tree_state():
    """The commit checked out, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write(run, output, command, tree=None):
    record = json.loads((Path(run) / "record.json").read_text())
    tree = record.get("tree", tree)
    if not tree:
        raise ValueError(f"{run}: the record names no tree; give the one it ran on")
    body = cp_text(record) if record["kind"] == "cp" else mc_text(record)
    head = [f".. Generated by mbascal/records.py from `{command}`; do not edit.", ""]
    foot = ["", "Run", "---", "",
            f"- Command: ``{command}``, corner {record['corner']}, model with the extracted array.",
            f"- Date: {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime((Path(run) / 'record.json').stat().st_mtime))}.",
            f"- Tree: {tree}.",
            f"- Comparator at the corner: trip point {record['offset_mv']:+.3f} mV, noise {record['noise_uv']:.1f} uV rms.",
            f"- Run time: {record['seconds']:.0f} s on {WORKERS} processes."]
    Path(output).write_text("\n".join(head + body + foot) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    for kind in ("cp", "mc"):
        commands.add_parser(kind)
    writer = commands.add_parser("write")
    writer.add_argument("--run", required=True)
    writer.add_argument("--output", required=True)
    writer.add_argument("--command", required=True)
    writer.add_argument("--tree", help="the tree of a run whose record does not name it")
    args = parser.parse_args(argv)
    if args.action == "write":
        write(args.run, args.output, args.command, args.tree)
        return 0
    return measure(args.action)


if __name__ == "__main__":
    sys.exit(main())
