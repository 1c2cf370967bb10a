import re

import numpy as np
import pytest

from mbascal import ngspice, whole

STEP_S = 1e-9
STOP_S = 1.6e-6               # three frames after the reset's release


def deck(folder, sequencer):
    """A few clock cycles of the co-simulated sequencer with CAL_EN low and every other input low."""
    header = whole.ROOT.joinpath(whole.VIEWS["cosim"]).read_text().split("\n\n", 1)[0]
    ports = header.replace("\n+", " ").split()[2:]
    tied = {"CLK": "CLK", "RST_N": "RST_N", "VDD": "VDD", "VSS": "0"}
    nodes = []
    for port in ports:
        if port in tied:
            nodes.append(tied[port])
        elif port.startswith(("ALPHA_IN", "OFFSET_IN")) or port in ("CAL_EN", "DEC"):
            nodes.append("LOW")
        else:
            nodes.append(port)
    path = folder / "cosim_run.sp"
    path.write_text("\n".join([
        "* sequencer co-simulation from a folder with capitals",
        ".param vdd=1.2",
        f".include {sequencer}",
        "vdd VDD 0 {vdd}",
        "vlow LOW 0 0",
        "vclk CLK 0 pulse(0 {vdd} 15.625n 0.1n 0.1n 15.525n 31.25n)",
        "vrst RST_N 0 pwl(0 0 50n 0 50.1n {vdd})",
        f"xsequencer {' '.join(nodes)} sar_sequencer",
        ".control",
        f"tran {STEP_S:g} {STOP_S:g}",
        "wrdata cosim.txt v(sample) v(toprst)",
        ".endc",
        ".end",
    ]) + "\n")
    return path


def edges(values):
    high = np.asarray(values) > 0.6
    return int(np.count_nonzero(high[1:] != high[:-1]))


def test_cosimulation_runs_from_a_path_with_capitals(tmp_path):
    folder = tmp_path / "CosimRun"
    folder.mkdir()
    assert (whole.ROOT / whole.COSIM_IMAGE).is_file(), "run make build: the co-simulation image is missing"
    ngspice.batch(deck(folder, whole.sequencer_view("cosim", folder)), "cosim_run.log", "cosim",
                  fatal=whole.COSIM_FAILED)
    data = np.loadtxt(folder / "cosim.txt")
    assert data.shape[0] > 100
    assert edges(data[:, 1]) >= 4 and edges(data[:, 3]) >= 4
    clock = [float(line) for line in (folder / "sar_sequencer_time.txt").read_text().split()]
    assert clock[0] == pytest.approx(15.625 + 15 * 31.25, abs=0.5) and clock[-1] <= STOP_S * 1e9


def test_unloaded_cosimulation_stops_the_run(tmp_path):
    folder = tmp_path / "CosimRun"
    folder.mkdir()
    assert (whole.ROOT / whole.COSIM_IMAGE).is_file(), "run make build: the co-simulation image is missing"
    (folder / "sar_sequencer_cosim.vvp").write_bytes((whole.ROOT / whole.COSIM_IMAGE).read_bytes())
    text = whole.ROOT.joinpath(whole.VIEWS["cosim"]).read_text()
    sequencer = folder / "sequencer.sp"
    sequencer.write_text(text.replace(f"$ROOT/{whole.COSIM_IMAGE}", str(folder / "sar_sequencer_cosim.vvp")))
    with pytest.raises(RuntimeError, match="ngspice stopped on cosim"):
        ngspice.batch(deck(folder, sequencer), "cosim_run.log", "cosim", fatal=whole.COSIM_FAILED)


def test_missing_image_fails_before_ngspice(tmp_path, monkeypatch):
    root = tmp_path / "Checkout"
    (root / "benches").mkdir(parents=True)
    (root / whole.VIEWS["cosim"]).write_text(whole.ROOT.joinpath(whole.VIEWS["cosim"]).read_text())
    monkeypatch.setattr(whole, "ROOT", root)
    with pytest.raises(FileNotFoundError, match="sar_sequencer_cosim.vvp is missing"):
        whole.sequencer_view("cosim", tmp_path)


def test_view_names_the_image_by_its_lowercase_name(tmp_path):
    folder = tmp_path / "CosimRun"
    folder.mkdir()
    text = whole.sequencer_view("cosim", folder).read_text()
    assert re.search(r'sim_args=\["sar_sequencer_cosim\.vvp"\]', text)
    assert (folder / "sar_sequencer_cosim.vvp").is_file()
