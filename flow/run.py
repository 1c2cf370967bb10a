#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_sequencer"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUM_CORES = 2


def fail(message):
    sys.exit(f"flow: {message}")


def route_violations(report_path):
    """Routing DRC violations from the detailed router's metrics."""
    if not os.path.isfile(report_path):
        raise ValueError(f"{report_path} is missing")
    with open(report_path) as report:
        metrics = json.load(report)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{report_path} has no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{report_path} gives {key} = {value!r}")
    return value


FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def corner_figures(log, corner):
    """Slacks, cell count and areas printed by corner_timing.tcl."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = [f"{kind}_{corner}_ns" for kind in ("setup_slack", "hold_slack", "clkc_gate_setup", "clkc_gate_hold")]
    needed += [f"latches_borrowing_{corner}", "cells", "core_area_um2", "die_area_um2"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"the {corner} timing log lacks {', '.join(missing)}")
    return figures


def worst(figures, kind):
    return min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)


def run(command, log_path, env):
    with open(log_path, "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        fail("FLOW_HOME is not set to the OpenROAD flow")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    env = dict(os.environ)

    # STOCK FLOW
    start = time.time()
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    if run(command, os.path.join(work, "flow.log"), env) != 0:
        fail(f"the stock flow failed, see {work}/flow.log")
    flow_seconds = time.time() - start

    # TIMING AT EACH CORNER
    figures = {}
    liberty = os.path.join(flow_home, "platforms", PLATFORM, "lib")
    for corner, library in CORNERS.items():
        corner_env = dict(env, SEQUENCER_RESULTS=results, SEQUENCER_CORNER=corner,
                          SEQUENCER_LIBERTY=os.path.join(liberty, library),
                          SEQUENCER_SDC=os.path.join(FLOW, "sar_sequencer.sdc"))
        log_path = os.path.join(work, f"timing_{corner}.log")
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                   os.path.join(FLOW, "corner_timing.tcl")]
        if run(command, log_path, corner_env) != 0:
            fail(f"timing at the {corner} corner failed, see {log_path}")
        with open(log_path) as log:
            try:
                figures.update(corner_figures(log.read(), corner))
            except ValueError as error:
                fail(str(error))

    try:
        violations = route_violations(os.path.join(logs, "5_2_route.json"))
    except ValueError as error:
        fail(str(error))

    # FIGURES
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst(figures, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(figures, 'hold'):.4f}")
    for kind in ("setup_slack", "hold_slack", "clkc_gate_setup", "clkc_gate_hold"):
        for corner in CORNERS:
            print(f"{kind}_{corner}_ns = {figures[f'{kind}_{corner}_ns']:.4f}")
    for corner in CORNERS:
        print(f"latches_borrowing_{corner} = {int(figures[f'latches_borrowing_{corner}'])}")
    print(f"cells = {int(figures['cells'])}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    print(f"flow_s = {flow_seconds:.0f}")


if __name__ == "__main__":
    main()
