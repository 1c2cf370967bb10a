import argparse
import datetime
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mbascal.rst import table  # noqa: E402

CONFIG = "benches/crossings.toml"
SAMPLES = 2                   # samples of the function_mismatch row
CODE_MV = 0.93                # one LSB-array code at the input, at alpha near 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")
INPUT = re.compile(r"^# input (\d+): ([+-][\d.]+) V, code (\d+), ideal (\d+), error ([+-]\d+)$")
MODEL = re.compile(r"^# model input (\d+): code (\d+), transistors (\d+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
RAISED = re.compile(r"^(\w+Error): (.*)$")
NEEDED = ["offset_out", "alpha_out", "measured_w", "step_w_loaded", "cal_conversions", "step_error_codes",
          "error_lsb", "model_offset", "model_alpha", "agree_lsb", "cpu_s", "timepoints"]


def seeds(seed):
    """The .option seed of each sample that signoff draws for --seed."""
    return [abs(seed) % 100_000 * 10_000 + sample + 1 for sample in range(SAMPLES)]


def read_whole(folder):
    """Figures, inputs and the model's codes from one run of whole, or the exception that stopped it."""
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"offset_crossing: no command.log in {folder}")
    run = {"figures": {}, "inputs": {}, "model": {}, "failed": ""}
    text, _, raised = log.read_text().partition("Traceback (most recent call last):")
    if raised:
        last = [match for line in raised.splitlines() if (match := RAISED.match(line.strip()))]
        run["failed"] = f"{last[-1].group(1)}: {last[-1].group(2).split('; see ')[0]}" if last else "an exception without its message"
        return run
    for line in text.splitlines():
        line = line.strip()
        if match := FIGURE.match(line):
            try:
                run["figures"][match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"offset_crossing: unreadable figure in {log}: {line!r}") from None
        elif match := INPUT.match(line):
            index, volts, code, ideal, error = match.groups()
            run["inputs"][int(index)] = (float(volts), int(code), int(ideal), int(error))
        elif match := MODEL.match(line):
            index, code, transistors = map(int, match.groups())
            run["model"][index] = (code, transistors)
    missing = [name for name in NEEDED if name not in run["figures"]]
    if missing:
        raise SystemExit(f"offset_crossing: {log} lacks {', '.join(missing)}")
    if not run["inputs"] or sorted(run["inputs"]) != list(range(len(run["inputs"]))):
        raise SystemExit(f"offset_crossing: {log} lacks input lines")
    if sorted(run["model"]) != sorted(run["inputs"]):
        raise SystemExit(f"offset_crossing: {log} lacks model lines for some inputs")
    return run


def read_logs(folder):
    logs = folder / "logs"
    paths = {name: logs / name for name in ("tree", "times", "signoff.log")}
    for path in paths.values():
        if not path.is_file():
            raise SystemExit(f"offset_crossing: {path} is missing")
    fields = paths["times"].read_text().split()
    if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
        raise SystemExit(f"offset_crossing: unreadable times: {paths['times'].read_text()!r}")
    lines = paths["tree"].read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0]):
        raise SystemExit("offset_crossing: unreadable tree record")
    changed = [line[3:] for line in lines[1:] if line.strip()]
    tree = f"commit {lines[0][:12]}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else ", clean")
    rows, netlists = {}, ""
    for line in paths["signoff.log"].read_text().splitlines():
        if match := ROW.match(line.strip()):
            rows[match.group(1)] = (match.group(2), match.group(3).split("; see ")[0])
        elif line.startswith("Not a sign-off."):
            netlists = line.removeprefix("Not a sign-off.").split(";")[0].strip()
    start, stop, status = map(int, fields)
    return {"tree": tree, "start": start, "stop": stop, "exit": status, "rows": rows, "netlists": netlists}


def record(folder, seed, jobs):
    logs = read_logs(folder)
    drawn = seeds(seed)
    names = ["plain"] + [f"sample {number}" for number in drawn]
    folders = [folder / "run/spec/whole/tt"] + [folder / f"run/spec/whole/tt_sample_{number}" for number in drawn]
    runs = dict(zip(names, map(read_whole, folders)))
    done = {name: run for name, run in runs.items() if not run["failed"]}
    if "plain" not in done:
        raise SystemExit(f"offset_crossing: the plain run failed: {runs['plain']['failed']}")
    counts = {len(run["inputs"]) for run in done.values()}
    if len(counts) != 1:
        raise SystemExit("offset_crossing: the runs converted different numbers of inputs")
    stamp = lambda seconds: datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)
    sampled = [number for number in drawn if f"sample {number}" in done]

    out = [".. Generated by benches/offset_crossing.py from the run folder of make offset_crossing; do not edit.", ""]
    out += ["Offset preset on comparator mismatch samples", "=" * 44, ""]
    out += ["The sequencer measures the comparator offset in its calibration frames and presets",
            "the LSB array by P codes against it in every input frame (about 0.93 mV at the input",
            "a code). Here the whole converter calibrates and converts its eight DC inputs at tt",
            f"on two mismatch samples of the kit's models, beside the plain run without mismatch.",
            "Every kit device with a mismatch model gets its own draw in a sample, not the",
            "comparator alone.", ""]
    out += [f"Seed {seed} was taken from a screen of the seeds that signoff draws for ``--seed``",
            "(sample k of seed S is ``.option seed`` 10000 S + k). The screen ran the same deck,",
            "stopped after the first calibration pair, and read the LSB-array code of each frame",
            "from DEC at the edges that end cycles 11 to 16. Half the sum of the two codes is the",
            "offset in LSB-array codes, before rounding. The design note \"Offset preset on a",
            "comparator mismatch sample\" lists every screened seed.", ""]

    out += ["Calibration and function", "------------------------", ""]
    rows = []
    for name, run in runs.items():
        figures = run["figures"]
        if run["failed"]:
            rows.append([name] + ["failed"] + [""] * 9)
            continue
        rows.append([name, f"{figures['offset_out']:+.0f}", f"{figures['offset_out'] * CODE_MV:+.1f}",
                     f"{figures['alpha_out']:.4f}", f"{figures['measured_w']:.3f}", f"{figures['step_w_loaded']:.3f}",
                     f"{figures['step_error_codes']:.3f}", f"{figures['cal_conversions']:.0f}",
                     f"{figures['error_lsb']:.0f}", f"{figures['model_offset']:+.0f}", f"{figures['agree_lsb']:.0f}"])
    out += table(["Run", "P", "P (mV)", "alpha_out", "measured w", "loaded w", "step error", "cal_conversions",
                  "error_lsb", "model P", "agree_lsb"], rows)
    out += ["P is offset_out, and P (mV) is P at 0.93 mV a code. The step error is the measured w",
            "against w of the array as the core loads it, in LSB-array codes. error_lsb is the",
            "largest error against the ideal code over the eight inputs, which the specification's",
            "function row holds to 2 LSB.", ""]

    out += ["Codes", "-----", ""]
    rows = []
    plain = runs["plain"]
    for index in sorted(plain["inputs"]):
        volts, _, ideal, _ = plain["inputs"][index]
        cells = [f"{volts:+.4f}", str(ideal)]
        for run in done.values():
            _, code, _, error = run["inputs"][index]
            cells.append(f"{code} ({error:+d})")
        cells += [str(run["model"][index][0]) for run in done.values()]
        rows.append(cells)
    out += table(["Input (V)", "Ideal"] + list(done) + [f"model, {name}" for name in done], rows)
    spread = max(abs(run["inputs"][index][0] - plain["inputs"][index][0]) for run in done.values() for index in plain["inputs"])
    out += ["Each transistor code is given with its error against the ideal code. The input is",
            "the differential voltage at the sampling instant of the plain run. The samples'",
            f"inputs lie within {spread * 1e3:.2f} mV of it.", ""]

    out += ["Agreement with the model", "------------------------", ""]
    out += ["The model stands for the nominal circuit. Its comparator benches run on the corner's",
            "header without the kit's mismatch sections, also in a sample, so its trip point and",
            "its P are the plain circuit's. On a sample, agree_lsb therefore compares the",
            "transistor codes, with the sample's offset cancelled by its own preset, against",
            "codes without any offset, and within one LSB it shows what the preset leaves. The",
            "specification's agreement row is judged on the plain run.", ""]

    out += ["Rows", "----", ""]
    rows = [[name, verdict[0], verdict[1]] for name, verdict in sorted(logs["rows"].items())]
    out += table(["Row", "Verdict", "Figure"], rows) if rows else ["signoff printed no row verdict.", ""]
    if logs["exit"]:
        out += [f"signoff sim exited with {logs['exit']}.", ""]
    misses = [name for name, run in done.items() if run["figures"]["error_lsb"] > 2]
    if misses:
        out += [f"Miss: {', '.join(misses)} converted with an error above 2 LSB.", ""]
    for name, run in runs.items():
        if run["failed"]:
            out += [f"Failed: {name} stopped before its figures, with ``{run['failed']}``.", ""]
    if sampled:
        largest = max(sampled, key=lambda number: abs(runs[f"sample {number}"]["figures"]["offset_out"]))
        out += [f"The largest offset is in sample {largest}, with P = {runs[f'sample {largest}']['figures']['offset_out']:+.0f}.", ""]
    else:
        out += ["No sample ran to its figures.", ""]

    out += ["Run", "---", ""]
    out += [f"- Command: ``make offset_crossing``, which calls ``signoff sim {CONFIG} whole --corner tt",
            f"  --seed {seed} -j {jobs}``.",
            f"- Date: {stamp(logs['start']):%Y-%m-%d %H:%M} to {stamp(logs['stop']):%Y-%m-%d %H:%M} UTC,"
            f" {(logs['stop'] - logs['start']) / 60:.1f} min on {jobs} processes.",
            f"- Tree: {logs['tree']}.",
            f"- Netlists, as signoff states them: {logs['netlists'] or 'not stated by the run'}. The whole",
            "  circuit is on transistors, with the sequencer's RTL in Icarus.", ""]
    rows = [[name, f"{run['figures']['cpu_s']:.0f}", f"{run['figures']['timepoints']:.0f}"] for name, run in done.items()]
    out += table(["Run", "ngspice CPU (s)", "Timepoints"], rows)
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.output.write_text(record(arguments.runs, arguments.seed, arguments.jobs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
