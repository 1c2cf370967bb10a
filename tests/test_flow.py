import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

SLOW_LOG = """\
[INFO ODB-0227] LEF file: sg13g2_stdcell.lef
setup_slack_slow_ns = -0.0468
hold_slack_slow_ns = 0.3194
clkc_gate_setup_slow_ns = 14.2200
clkc_gate_hold_slow_ns = 0.9400
latches_borrowing_slow = 1
Startpoint: converting (rising edge-triggered flip-flop clocked by CLK)
                             -0.047   slack (VIOLATED)
cells = 597
core_area_um2 = 17781.1
die_area_um2 = 28820.2
"""


# ROUTE VIOLATIONS
def write_metrics(folder, metrics):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def test_violations_read_from_route_metrics(tmp_path):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors": 3, "detailedroute__route__wirelength": 9000})
    assert flow_run.route_violations(path) == 3


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        flow_run.route_violations(str(tmp_path / "5_2_route.json"))


def test_route_report_without_count_fails(tmp_path):
    path = write_metrics(tmp_path, {"detailedroute__route__wirelength": 9000})
    with pytest.raises(ValueError, match="drc_errors"):
        flow_run.route_violations(path)


@pytest.mark.parametrize("value", ["0", -1, 1.5, None])
def test_garbled_violation_count_fails(tmp_path, value):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors": value})
    with pytest.raises(ValueError):
        flow_run.route_violations(path)


def test_garbled_route_report_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError):
        flow_run.route_violations(str(path))


# CORNER FIGURES
def test_corner_figures_read_from_timing_log():
    figures = flow_run.corner_figures(SLOW_LOG, "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.0468)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3194)
    assert figures["clkc_gate_hold_slow_ns"] == pytest.approx(0.94)
    assert figures["cells"] == 597
    assert figures["die_area_um2"] == pytest.approx(28820.2)


def test_corner_figures_need_their_own_corner():
    with pytest.raises(ValueError, match="fast"):
        flow_run.corner_figures(SLOW_LOG, "fast")


def test_corner_figures_missing_slack_fails():
    log = SLOW_LOG.replace("hold_slack_slow_ns = 0.3194\n", "")
    with pytest.raises(ValueError, match="hold_slack_slow_ns"):
        flow_run.corner_figures(log, "slow")


def test_corner_figures_need_the_latch_count():
    log = SLOW_LOG.replace("latches_borrowing_slow = 1\n", "")
    with pytest.raises(ValueError, match="latches_borrowing_slow"):
        flow_run.corner_figures(log, "slow")


def test_corner_figures_reject_unparsed_value():
    log = SLOW_LOG.replace("hold_slack_slow_ns = 0.3194", "hold_slack_slow_ns = INF")
    with pytest.raises(ValueError, match="hold_slack_slow_ns"):
        flow_run.corner_figures(log, "slow")


# WORST OF BOTH CORNERS
@pytest.mark.parametrize("slow, fast", [(-0.2, 0.4), (0.4, -0.2)])
def test_worst_slack_takes_either_corner(slow, fast):
    figures = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast,
               "hold_slack_slow_ns": fast, "hold_slack_fast_ns": slow}
    assert flow_run.worst(figures, "setup") == -0.2
    assert flow_run.worst(figures, "hold") == -0.2
