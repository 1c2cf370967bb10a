"""Progress of a running whole bench, read from its run folder while ngspice runs."""

import argparse
import re
import sys
import time
from pathlib import Path

TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.M | re.I)
FINISHED = re.compile(r"Total analysis time")
CLOCK_FILE = "sar_sequencer_time.txt"   # simulated time in ns, written by the co-simulated sequencer


def stop_time(deck_text):
    """Stop time in seconds of the deck's .tran line."""
    match = TRAN.search(deck_text)
    if not match:
        raise ValueError("the deck has no .tran line")
    stop = float(match.group(1))
    if not stop > 0:
        raise ValueError(f"stop time {stop} is not positive")
    return stop


def simulated(clock_text):
    """Last simulated time in seconds that the sequencer wrote; zero before its first line."""
    lines = clock_text.split()
    return float(lines[-1]) * 1e-9 if lines else 0.0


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
    clock = folder / CLOCK_FILE
    if not clock.exists():
        return f"transient of {stop * 1e6:.2f} us running (the sequencer on kit cells writes no time)"
    done = simulated(clock.read_text())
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
