import pytest

from mbascal import progress


def run_folder(tmp_path, log, stop="4.123000e-05"):
    (tmp_path / "whole_run.sp").write_text(f"* mbascal whole converter\n.option reltol=1e-4\n.tran 1n {stop} uic\n")
    (tmp_path / "whole_run.log").write_text(log)
    return tmp_path


def test_stop_time_and_last_reference():
    assert progress.stop_time(".param a=1\n.tran 1n 4.123000e-05 uic\n") == pytest.approx(41.23e-6)
    log = "Initial Transient Solution\n Reference value :  1.00000e-06\r Reference value :  2.50000e-06\r"
    assert progress.simulated(log) == pytest.approx(2.5e-6)
    assert progress.simulated("Initial Transient Solution\n") == 0.0


def test_state_reads_the_fraction(tmp_path):
    folder = run_folder(tmp_path, " Reference value :  1.03075e-05\r Reference value :  2.06100e-05\r")
    assert progress.state(folder) == "20.61 of 41.23 us simulated (50%)"


def test_state_before_and_after_the_transient(tmp_path):
    assert progress.state(tmp_path) == "starting"
    (tmp_path / "model").mkdir()
    assert progress.state(tmp_path).startswith("comparator and top reset")
    folder = run_folder(tmp_path, " Reference value :  4.1e-05\rTotal analysis time (seconds) = 700\n")
    assert progress.state(folder).startswith("transient done (41.23 us)")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        progress.stop_time("* no analysis\n")
    with pytest.raises(ValueError):
        progress.stop_time(".tran 1n -4e-5\n")
    with pytest.raises(ValueError):
        progress.state(run_folder(tmp_path, "", stop="forty"))
