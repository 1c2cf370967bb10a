#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mbascal import linearity  # noqa: E402

MSB = ["bm4", "bm3", "bm2", "bm1", "bm0"]
LSB = ["bl4", "bl3", "bl2", "bl1", "bl0"]
LINES = MSB + ["bs"] + LSB + ["bt"]
GAIN = re.compile(r"^gain_(\w+)\s*=\s*(\S+)\s*$", re.M)


def read_gains(text):
    """dv(top)/dv(line) of every line, from the deck's printout."""
    found = {}
    for name, value in GAIN.findall(text):
        if name in found:
            raise ValueError(f"gain_{name} printed twice")
        found[name] = float(value)
    missing = [line for line in LINES if line not in found]
    if missing:
        raise ValueError(f"no gain for {', '.join(missing)}")
    bad = [line for line in LINES if not math.isfinite(found[line]) or found[line] <= 0]
    if bad:
        raise ValueError(f"gain not a positive number for {', '.join(bad)}")
    return found


def report(gains):
    msb = [gains[line] for line in MSB]
    lsb = [gains[line] for line in LSB]
    code = linearity.lsb_code(lsb)
    for line in LINES:
        print(f"weight_{line}_codes = {gains[line] / code:.5f}")

    w = linearity.step_w(msb, lsb)
    print(f"w = {w:.5f}")
    print(f"w_fraction = {w - math.floor(w):.5f}")
    print(f"alpha = {32 / w:.5f}")

    dnl, w_cal = linearity.array_dnl(msb, gains["bs"], lsb, w)
    print(f"dnl_w_cal = {w_cal:.3f}")
    print(f"dnl_lsb = {dnl:.4f}")


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    report(read_gains(log.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
