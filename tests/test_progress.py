import pytest

from mbascal import progress


def run_folder(tmp_path, log, stop="4.123000e-05", clock=None):
    (tmp_path / "whole_run.sp").write_text(f"* mbascal whole converter\n.option reltol=1e-4\n.tran 1n {stop} uic\n")
    (tmp_path / "whole_run.log").write_text(log)
    if clock is not None:
        (tmp_path / progress.CLOCK_FILE).write_text(clock)
    return tmp_path


def test_stop_time_and_last_reference():
    assert progress.stop_time(".param a=1\n.tran 1n 4.123000e-05 uic\n") == pytest.approx(41.23e-6)
    assert progress.simulated("1000.000\n2500.000\n") == pytest.approx(2.5e-6)
    assert progress.simulated("") == 0.0


def test_state_reads_the_fraction(tmp_path):
    folder = run_folder(tmp_path, "Initial Transient Solution\n", clock="10307.500\n20610.000\n")
    assert progress.state(folder) == "20.61 of 41.23 us simulated (50%)"


def test_state_without_the_sequencer_clock(tmp_path):
    folder = run_folder(tmp_path, "Initial Transient Solution\n")
    assert progress.state(folder).startswith("transient of 41.23 us running")


def test_state_before_and_after_the_transient(tmp_path):
    assert progress.state(tmp_path) == "starting"
    (tmp_path / "model").mkdir()
    assert progress.state(tmp_path).startswith("comparator and top reset")
    folder = run_folder(tmp_path, "Total analysis time (seconds) = 700\n", clock="41000.000\n")
    assert progress.state(folder).startswith("transient done (41.23 us)")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(ValueError):
        progress.stop_time("* no analysis\n")
    with pytest.raises(ValueError):
        progress.stop_time(".tran 1n -4e-5\n")
    with pytest.raises(ValueError):
        progress.state(run_folder(tmp_path, "", stop="forty"))
    with pytest.raises(ValueError):
        progress.simulated("1000.000\nhalf\n")
