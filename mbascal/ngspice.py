"""ngspice in batch, with its log kept beside the deck."""

import re
import subprocess

FAILED = re.compile(r"^Error|simulation\(s\) aborted|Tran.*aborted|doAnalyses", re.M)
POLL_S = 2                    # how often a running log is searched for a fatal line


def batch(deck, log_name, name=None, fatal=None):
    """Run a deck in its own folder and return the log; a non-zero exit or a failure line raises.

    ngspice writes the log as it runs, so another process can follow its
    progress. A line that matches `fatal` ends the run at once, because some
    set-up failures (a co-simulation that did not load) only warn and let the
    transient run on to its end."""
    log_path = deck.parent / log_name
    where = f" on {name}" if name else ""
    with open(log_path, "w", encoding="utf-8") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            try:
                process.wait(timeout=POLL_S)
            except subprocess.TimeoutExpired:
                pass
            match = fatal.search(log_path.read_text(errors="replace")) if fatal else None
            if match:
                if process.poll() is None:
                    process.kill()
                    process.wait()
                raise RuntimeError(f"ngspice stopped{where}: {match.group(0).strip()} (see {log_path})")
    log = log_path.read_text(errors="replace")
    if process.returncode != 0 or FAILED.search(log):
        raise RuntimeError(f"ngspice failed{where} (exit {process.returncode}); see {log_path}")
    return log
