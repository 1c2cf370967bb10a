"""Progress of a running whole bench, read from its run folder while ngspice writes its log."""

import argparse
import re
import sys
import time
from pathlib import Path

TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.M | re.I)
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")
FINISHED = re.compile(r"Total analysis time")


def stop_time(deck_text):
    """Stop time in seconds of the deck's .tran line."""
    match = TRAN.search(deck_text)
    if not match:
        raise ValueError("the deck has no .tran line")
    stop = float(match.group(1))
    if not stop > 0:
        raise ValueError(f"stop time {stop} is not positive")
    return stop


def simulated(log_text):
    """Last time point that ngspice reported as done, in seconds; zero before the first report."""
    values = REFERENCE.findall(log_text)
    return float(values[-1]) if values else 0.0


def state(folder):
    """One line on where the bench is: the model's corner runs, the transient, or the reading after it."""
    folder = Path(folder)
    deck, log = folder / "whole_run.sp", folder / "whole_run.log"
    if not deck.exists() or not log.exists():
        if (folder / "model").exists():
            return "comparator and top reset at the corner, for the model's array loads"
        return "starting"
    text = log.read_text(errors="replace")
    stop = stop_time(deck.read_text())
    if FINISHED.search(text):
        return f"transient done ({stop * 1e6:.2f} us); codes, calibration and the model's ramp"
    done = simulated(text)
    return f"{done * 1e6:.2f} of {stop * 1e6:.2f} us simulated ({100 * done / stop:.0f}%)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the corner's run folder, such as build/signoff/mbascal.sim.whole/spec/whole/tt")
    parser.add_argument("--since", type=float, help="start in seconds since the epoch, for the elapsed minutes")
    args = parser.parse_args(argv)
    elapsed = f", {(time.time() - args.since) / 60:.0f} min" if args.since else ""
    print(f"whole{elapsed}: {state(args.folder)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
