"""ngspice in batch, with its log kept beside the deck."""

import re
import subprocess

FAILED = re.compile(r"^Error|simulation\(s\) aborted|Tran.*aborted|doAnalyses", re.M)


def batch(deck, log_name, name=None):
    """Run a deck in its own folder and return the log; a non-zero exit or a failure line raises."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    log_path = deck.parent / log_name
    log_path.write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        where = f" on {name}" if name else ""
        raise RuntimeError(f"ngspice failed{where} (exit {result.returncode}); see {log_path}")
    return log
