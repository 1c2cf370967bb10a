import pytest

from mbascal import ngspice


def deck(tmp_path, body):
    path = tmp_path / "run.sp"
    path.write_text("* batch test\n" + body + "\n.end\n")
    return path


def test_finished_run_returns_its_log(tmp_path):
    log = ngspice.batch(deck(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"current = $&i(v1)\"\n.endc"),
                        "run.log")
    assert "current = -0.001" in log
    assert (tmp_path / "run.log").read_text() == log


def test_error_line_fails_with_the_name(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed on probe"):
        ngspice.batch(deck(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\necho Error: no crossing\n.endc"),
                      "run.log", "probe")
