import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

LOG = """\
dac_settle slow_cold: ref_settle_ns=2.2384, vcm_settle_ns=5.051
row reference_settling, met on the schematic: 2.2384 ns (at most 12) at slow_cold
row vcm_settling, met on the schematic: 5.051 ns (at most 15) at slow_cold
Not a sign-off. Schematic of cdac, dac_driver; runs in build/crossings/slow_cold/spec
comparator_offset slow_cold mismatch: decision=-1.08..1.08(sigma 1.08), offset_mv=-3.7079..4.007(sigma 1.64)
row offset, met on the schematic: 5.10186 mV (at least -8, at most 8) at slow_cold, 3sigma of 30 samples
"""


def write(folder, log=LOG, status="0 0 1798077424 1798077707"):
    logs = folder / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    (logs / "tree").write_text("0123456789abcdef0123456789abcdef01234567\n")
    (logs / "slow_cold.log").write_text(log)
    (logs / "slow_cold.status").write_text(status + "\n")
    return folder


def test_verdicts_and_figures(tmp_path):
    text = crossings.record(write(tmp_path), ["slow_cold"], ["dac_settle"], ["comparator_offset"])
    assert "met, 2.2384 ns" in text
    assert "met, 5.10186 mV" in text
    assert "-3.7079..4.007(sigma 1.64)" in text
    assert "4.7 min" in text
    assert text.split("Failures\n--------\n\n")[1].startswith("None.")


def test_failures_are_listed(tmp_path):
    log = LOG.replace("row vcm_settling, met", "row vcm_settling, missed").replace(
        "row offset, met on the schematic: 5.10186 mV (at least -8, at most 8) at slow_cold, 3sigma of 30 samples\n", "")
    text = crossings.record(write(tmp_path, log, "0 2 1798077424 1798077707"), ["slow_cold"],
                            ["dac_settle", "startup"], ["comparator_offset"])
    failures = text.split("Failures\n--------\n\n")[1].split("Figures")[0]
    assert "row vcm_settling missed" in failures
    assert "no verdict for row offset" in failures
    assert "no verdict for row startup" in failures
    assert "bench startup printed no figure" in failures
    assert "sampled call of signoff sim exited with 2" in failures
    assert "row reference_settling" not in failures


def test_unknown_lines_are_failures(tmp_path):
    text = crossings.record(write(tmp_path, LOG + "sample_ron slow_cold: ngspice stopped\n"), ["slow_cold"],
                            ["dac_settle"], ["comparator_offset"])
    assert "``sample_ron slow_cold: ngspice stopped``" in text


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings.record(write(tmp_path / "garbled", status="0 1798077424"), ["slow_cold"], ["dac_settle"], [])
    with pytest.raises(SystemExit):
        crossings.record(write(tmp_path / "missing"), ["fast_wcs"], ["dac_settle"], [])
    with pytest.raises(SystemExit):
        crossings.record(write(tmp_path / "unknown"), ["nocorner"], ["dac_settle"], [])
