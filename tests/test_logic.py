import importlib.util
import os
from pathlib import Path

import pytest

from mbascal import netlist

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

FINISHED = "logic bench finished: cp 0.00 checks 483 failures 0"
needs_kit = pytest.mark.skipif(not (Path(os.environ.get("PDK_ROOT", "")) / logic.CORNER_LIBRARY).is_file(),
                               reason="the kit's cornerCAP.lib is needed for bridge()")


# LOG
def test_finished_log():
    text = "\n".join(["case cp 0.00: w 26.8065", FINISHED, "benches/logic_tb.sv:402: $finish called at 1 (1ps)"])
    assert logic.read_log(text) == (483, 0)


def test_failures_are_counted():
    text = "FAIL R1 cp 0.0: ALPHA_OUT 1, expected 2\n" + FINISHED.replace("failures 0", "failures 1")
    assert logic.read_log(text) == (483, 1)


def test_missing_log_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_log("")


def test_unfinished_log_fails():
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.read_log("case cp 0.00: w 26.8065\nFAIL R1: no CAL_DONE\n")


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="unread line"):
        logic.read_log(FINISHED + "\nVCD warning: something else\n")


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.read_log("logic bench finished: cp 0.00 checks many failures 0\n")


def test_twice_finished_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.read_log(FINISHED + "\n" + FINISHED)


def test_no_checks_fails():
    with pytest.raises(logic.BenchError, match="no check"):
        logic.read_log(FINISHED.replace("checks 483", "checks 0"))


# ARRAY
@needs_kit
@pytest.mark.parametrize("parasitic, width", [(0.0, 33.24 / 1.24), (6.4, 39.64 / 1.24)])
def test_step_follows_the_bridge(parasitic, width):
    found = netlist.bridge(logic.array_netlist(parasitic), logic.header())
    assert found["w"] == pytest.approx(width)
    assert found["ca"] == pytest.approx(logic.ATTENUATION_CU * logic.UNIT_F)


@needs_kit
def test_parameters_are_quiet():
    values, width = logic.parameter_values(0.0)
    assert values["noise_rms"] == 0.0 and values["ktc_noise"] == 0
    assert values["cal_en"] == 0 and values["cycle_limit"] == logic.CYCLE_LIMIT
    assert width == pytest.approx(33.24 / 1.24)
