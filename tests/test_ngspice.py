import re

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


def test_fatal_line_stops_the_run(tmp_path):
    body = "v1 a 0 1\nr1 a 0 1k\n.control\necho cosim: Unable to open input file.\ntran 1n 1m\n.endc"
    with pytest.raises(RuntimeError, match="ngspice stopped on probe: cosim: Unable to open input file"):
        ngspice.batch(deck(tmp_path, body), "run.log", "probe", fatal=re.compile(r"^.*Unable to open input file.*$", re.M))
