import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mbascal.rst import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
FIGURES = re.compile(r"^(\w+) ([^:]+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
SEPARATOR = re.compile(r",\s+(?=\w+=)")


def load(path):
    """A configuration with its includes, as lists of corners, benches and rows."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "bench": [], "spec": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load(include).items():
            merged[key] += items
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_run(folder, crossing):
    """Figures, row verdicts and other messages from one crossing's log."""
    log = folder / "logs" / f"{crossing}.log"
    status = folder / "logs" / f"{crossing}.status"
    if not log.is_file() or not status.is_file():
        raise SystemExit(f"crossings: no log or status for {crossing} in {folder}")
    fields = status.read_text().split()
    if len(fields) != 4 or not all(field.isdigit() for field in fields):
        raise SystemExit(f"crossings: unreadable status for {crossing}: {status.read_text()!r}")
    run = {"exit": [int(fields[0]), int(fields[1])], "start": int(fields[2]), "stop": int(fields[3]),
           "figures": {}, "rows": {}, "messages": [], "netlists": ""}
    for line in log.read_text().splitlines():
        line = line.strip()
        row = ROW.match(line)
        figures = FIGURES.match(line)
        if line.startswith("Not a sign-off."):
            run["netlists"] = run["netlists"] or line.removeprefix("Not a sign-off.").split(";")[0].strip()
        elif row:
            run["rows"][row.group(1)] = (row.group(2), row.group(3))
        elif figures:
            bench, where = figures.group(1), figures.group(2)
            for pair in SEPARATOR.split(figures.group(3)):
                name, value = pair.split("=", 1)
                run["figures"].setdefault(bench, {}).setdefault(name, []).append((where, value))
        elif line:
            run["messages"].append(line)
    return run


def tree(folder):
    path = folder / "logs" / "tree"
    if not path.is_file():
        raise SystemExit(f"crossings: no tree record in {folder}")
    lines = path.read_text().splitlines()
    commit = lines[0][:12]
    changed = [line[3:] for line in lines[1:] if line.strip()]
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}, clean"


def passives(corner):
    if corner.get("res", "typ") == corner.get("cap", "typ"):
        return corner.get("res", "typical")
    return f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}"


def summary(values):
    """One cell for a figure: the value, or the range over samples or sweep points."""
    numbers = []
    for _, value in values:
        try:
            numbers.append(float(value))
        except ValueError:
            return ", ".join(value for _, value in values)
    if len(numbers) == 1:
        return values[0][1]
    return f"{min(numbers):.5g} to {max(numbers):.5g} ({len(numbers)} runs)"


def record(folder, crossings, benches, sampled):
    config = load(CONFIG)
    corners = {corner["name"]: corner for corner in config["corner"]}
    unknown = [name for name in crossings if name not in corners]
    if unknown:
        raise SystemExit(f"crossings: {', '.join(unknown)} not in {CONFIG}")
    runs = {name: read_run(folder, name) for name in crossings}
    every = benches + sampled
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] in every]
    start = min(run["start"] for run in runs.values())
    stop = max(run["stop"] for run in runs.values())
    stamp = lambda seconds: datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)

    out = [".. Written by benches/crossings.py from the logs of make crossings. Not edited by hand.", ""]
    out += ["Block benches at the crossings", "==============================", ""]
    out += ["Each block's shortest testbench was run once at the crossings of process, supply,",
            "temperature and passives that the specification's ranges allow: slow and cold,",
            "fast and hot at the low supply, and passives against transistors (the reasons",
            f"for each choice are in {CONFIG}). Every figure below is judged by signoff against",
            "the row it serves, at that crossing alone.", ""]

    out += ["Run", "---", ""]
    out += [f"- Command: ``make crossings``, which calls ``signoff sim {CONFIG} {' '.join(benches)}",
            f"  --corner CROSSING`` and ``signoff sim {CONFIG} {' '.join(sampled)} --corner CROSSING",
            "  --samples 30`` once for each crossing.",
            f"- Date: {stamp(start):%Y-%m-%d %H:%M} to {stamp(stop):%Y-%m-%d %H:%M} UTC.",
            f"- Tree: {tree(folder)}.",
            f"- Netlists: {runs[crossings[0]]['netlists'] or 'not stated by the run'}.", ""]

    out += ["Crossings", "---------", ""]
    lines = []
    for name in crossings:
        corner, run = corners[name], runs[name]
        minutes = (run["stop"] - run["start"]) / 60
        lines.append([name, corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                      passives(corner), f"{minutes:.1f} min", "{} and {}".format(*run["exit"])])
    out += table(["Crossing", "Process", "VDD", "Temperature", "Passives", "Run time", "Exit"], lines)
    out += ["The run time covers both calls, and Exit gives the exit status of each.", ""]

    out += ["Rows", "----", ""]
    out += ["Each cell gives signoff's verdict on the row and its figure, worst over the",
            "row's sweep or samples.", ""]
    lines = []
    for row in rows:
        limits = [f"at least {row['min']}" if "min" in row else "", f"at most {row['max']}" if "max" in row else ""]
        cells = [row["name"], row["figure"], " and ".join(limit for limit in limits if limit) + f" {row.get('unit', '')}"]
        for name in crossings:
            verdict = runs[name]["rows"].get(row["name"])
            cells.append(f"{verdict[0].split()[0]}, {verdict[1].split(' (')[0]}" if verdict else "no verdict")
        lines.append([cell.strip() for cell in cells])
    out += table(["Row", "Figure", "Limit"] + crossings, lines)

    out += ["Failures", "--------", ""]
    failures = []
    for name in crossings:
        run = runs[name]
        for call, code in zip(("single", "sampled"), run["exit"]):
            if code:
                failures.append(f"- {name}: the {call} call of signoff sim exited with {code}.")
        for row in rows:
            verdict = run["rows"].get(row["name"])
            if verdict is None:
                failures.append(f"- {name}: no verdict for row {row['name']}.")
            elif not verdict[0].startswith("met") and not row.get("stretch"):
                failures.append(f"- {name}: row {row['name']} {verdict[0]}: {verdict[1]}")
        for bench in every:
            if bench not in run["figures"]:
                failures.append(f"- {name}: bench {bench} printed no figure.")
        for message in run["messages"]:
            failures.append(f"- {name}: ``{message}``")
    out += failures or ["None."]
    out.append("")

    out += ["Figures", "-------", ""]
    out += ["Every figure that each testbench printed. Sampled and swept benches give their", "range.", ""]
    for bench in every:
        out += [bench, "~" * len(bench), ""]
        names = []
        for name in crossings:
            for figure in runs[name]["figures"].get(bench, {}):
                if figure not in names:
                    names.append(figure)
        lines = [[figure] + [summary(runs[name]["figures"].get(bench, {}).get(figure, [("", "none")]))
                             for name in crossings] for figure in names]
        out += table(["Figure"] + crossings, lines) if lines else ["No figure was printed.", ""]
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--sampled", default="")
    parser.add_argument("crossings", nargs="+")
    arguments = parser.parse_args()
    text = record(arguments.runs, arguments.crossings, arguments.benches.split(), arguments.sampled.split())
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
