#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mbascal import model  # noqa: E402

SOURCES = ["benches/logic_tb.sv", "model/mbascal_model.sv", "rtl/sar_sequencer.sv"]
CORNER_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
UNIT_F = 24.6e-15             # one 4 x 4 um cap_cmim with its edge term
ATTENUATION_CU = 1.24         # Ca as drawn
TOP_LOAD_F = 55e-15           # comparator input, open top reset and wire, as the core has them
PARASITICS_CU = (0.0, 6.4)    # Cp on TOPL
SWEEP_WIDTHS = [24 + k / 16 for k in range(129)]
VREF, VCM, TEMPERATURE = 0.8, 0.4, 27.0
CYCLE_LIMIT = 2_000_000_000   # the testbench stops the run by its own counts

FINISHED = re.compile(r"^logic bench finished: cp (\S+) checks (\d+) failures (\d+)$")
KNOWN = re.compile(r"^(FAIL |case |\S+\.sv:\d+: \$finish called at )")
SWEPT = re.compile(r"^sweep w (\S+) offset (\S+) mV: found (\S+), from ALPHA_OUT (\S+)$")


class BenchError(Exception):
    pass


# ARRAY
def array_netlist(parasitic_cu, attenuation_cu=ATTENUATION_CU):
    """One side's bridge in units Cu as a small netlist for bridge()."""
    lines = [".subckt cdac TOP TOPL BM4 BM3 BM2 BM1 BM0 BS BL4 BL3 BL2 BL1 BL0 BT VSS",
             f"CA TOPL TOP {attenuation_cu * UNIT_F:.12e}"]
    for k, size in enumerate((16, 8, 4, 2, 1)):
        lines.append(f"CM{k} TOP BM{4 - k} {size * UNIT_F:.12e}")
        lines.append(f"CL{k} TOPL BL{4 - k} {size * UNIT_F:.12e}")
    lines += [f"CS TOP BS {UNIT_F:.12e}", f"CT TOPL BT {UNIT_F:.12e}"]
    if parasitic_cu > 0:
        lines.append(f"CP TOPL VSS {parasitic_cu * UNIT_F:.12e}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def header():
    library = Path(os.environ.get("PDK_ROOT", "")) / CORNER_LIBRARY
    if not library.is_file():
        raise BenchError(f"no {library}; is PDK_ROOT set?")
    return f"* typical MIM\n.lib {library} cap_typ\n"


def parameter_values(parasitic_cu, attenuation_cu=ATTENUATION_CU):
    side = model.array(array_netlist(parasitic_cu, attenuation_cu), header(), top_load=TOP_LOAD_F)
    quiet = {"trip_point": 0.0, "noise_rms": 0.0}
    values = model.parameters(side, side, quiet, TEMPERATURE, VREF, VCM, noise=False, alpha=1.0)
    values["cycle_limit"] = CYCLE_LIMIT
    return values, side["w"]


def sweep_attenuation(width):
    """Ca in units Cu that gives this w with no parasitic on TOPL."""
    return 32.0 / (width - 1.0)


# LOG
def read_log(text):
    """Checks and failures of one finished testbench run; any other line stops the bench."""
    finished = None
    for line in text.splitlines():
        match = FINISHED.match(line)
        if match:
            if finished is not None:
                raise BenchError("the testbench finished twice")
            finished = int(match.group(2)), int(match.group(3))
        elif line.strip() and not KNOWN.match(line) and not SWEPT.match(line):
            raise BenchError(f"unread line: {line!r}")
    if finished is None:
        raise BenchError("the testbench did not finish")
    checks, failures = finished
    if checks == 0:
        raise BenchError("the testbench made no check")
    return checks, failures


def read_sweep(text):
    """(w, offset in mV, w found from the codes, w from ALPHA_OUT) for each swept calibration."""
    return [tuple(float(value) for value in match.groups())
            for match in map(SWEPT.match, text.splitlines()) if match]


def worst_errors(points):
    """Largest error of the codes' w and of ALPHA_OUT's w, each with the case where it falls."""
    if not points:
        raise BenchError("the sweep gave no calibration")
    found = max(points, key=lambda point: abs(point[2] - point[0]))
    rounded = max(points, key=lambda point: abs(point[3] - point[0]))
    return (abs(found[2] - found[0]), found[0], found[1]), (abs(rounded[3] - rounded[0]), rounded[0], rounded[1])


# RUN
def reset_test(work):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic_reset.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(work)}, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    lines = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or len(lines) != 1:
        raise BenchError(f"the reset test failed (exit {result.returncode})")
    return int(lines[0])


def simulate(work, image, name, values, extra):
    model.write_parameters(work / f"{name}.parameters", values)
    (work / f"{name}.inputs").write_text("0.0\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={name}.parameters", f"+inputs={name}.inputs",
                             f"+words={name}.words"] + extra, cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} in {name}: {log.strip()[-400:]}")
    checks, failures = read_log(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL "):
            print(f"# {name}: {line}")
    return result.stdout, checks, failures


def run_case(work, image, parasitic_cu):
    name = f"cp{parasitic_cu:g}".replace(".", "p")
    values, width = parameter_values(parasitic_cu)
    text, checks, failures = simulate(work, image, name, values, [f"+cp={parasitic_cu}"])
    for line in text.splitlines():
        if line.startswith("case "):
            print(f"# {line}")
    print(f"# Cp {parasitic_cu} Cu: w {width:.4f}, {checks} checks, {failures} failed")
    return failures


def run_sweep(work, image):
    """Calibrations at 0 and +-8 mV over w from 24 to 32, Ca set for each w and no parasitic."""
    failures, points = 0, []
    for index, width in enumerate(SWEEP_WIDTHS):
        values, found = parameter_values(0.0, sweep_attenuation(width))
        if abs(found - width) > 1e-9:
            raise BenchError(f"the bridge gives w {found:.9f}, not {width}")
        text, checks, failed = simulate(work, image, f"sweep{index}", values, ["+cp=0", "+sweep"])
        failures += failed
        points += read_sweep(text)
    if len(points) != 3 * len(SWEEP_WIDTHS):
        raise BenchError(f"{len(points)} swept calibrations, expected {3 * len(SWEEP_WIDTHS)}")
    (found, found_w, found_mv), (rounded, rounded_w, rounded_mv) = worst_errors(points)
    print(f"# sweep of w from {SWEEP_WIDTHS[0]} to {SWEEP_WIDTHS[-1]}, {len(points)} calibrations, {failures} failed")
    print(f"# worst error of the engine's w: {found:.4f} code at w {found_w:.4f}, {found_mv:+.0f} mV")
    print(f"# worst error of w read from ALPHA_OUT: {rounded:.4f} code at w {rounded_w:.4f}, {rounded_mv:+.0f} mV")
    return failures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))

    unknown = reset_test(work)

    image = work / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image)]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    failures = sum(run_case(work, image, parasitic) for parasitic in PARASITICS_CU)
    failures += run_sweep(work, image)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")
