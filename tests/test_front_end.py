import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mbascal import linearity

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "front_end.py"
spec = importlib.util.spec_from_file_location("front_end_post", SCRIPT)
front_end = importlib.util.module_from_spec(spec)
spec.loader.exec_module(front_end)

FRAME = 500e-9
TOPRST_FALL = 140.625e-9
SAMPLE_FALL = 156.25e-9
TOPRST_CROSSING = 140.75e-9     # halfway between the 0.5 ns points on either side of the fall


def record(path, frames, held, plates):
    """A wrdata file with the frame's control edges and the two read signals as functions of time."""
    times = np.arange(0, frames * FRAME, 0.5e-9)
    sample = np.where((times % FRAME) < SAMPLE_FALL, 1.2, 0.0)
    toprst = np.where((times % FRAME) < TOPRST_FALL, 1.2, 0.0)
    lines = [f"{t:.6e} {held(t):.9e} {t:.6e} {s:.3f} {t:.6e} {plates(t):.9e} {t:.6e} {r:.3f}"
             for t, s, r in zip(times, sample, toprst)]
    path.write_text("\n".join(lines) + "\n")


def test_reads_after_each_edge(tmp_path):
    path = tmp_path / "front_end.txt"
    record(path, 4, lambda t: 1e3 * t, lambda t: -2e3 * t)
    top, top_open, plates = front_end.read_frames(path, 4, 1.2)
    assert top == pytest.approx([1e3 * (k * FRAME + SAMPLE_FALL + 15e-9) for k in range(4)], abs=1e-9)
    assert top_open == pytest.approx([1e3 * (k * FRAME + TOPRST_CROSSING + 2e-9) for k in range(4)], abs=1e-9)
    assert plates == pytest.approx([-2e3 * (k * FRAME + TOPRST_CROSSING + 2e-9) for k in range(4)], abs=1e-9)


def sine(count, cycles, levels_dbc, amplitude=0.7):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    return amplitude * (np.sin(phase) + sum(10 ** (level / 20) * np.sin(h * phase) for h, level in levels_dbc.items()))


def test_charge_takes_the_plates_and_the_open_top():
    plates = sine(32, 15, {3: -70})
    top_open = -0.003 * sine(32, 15, {})          # TOP dips against the plates as TOPRST opens
    top = 0.88 * (plates + top_open / 0.88)
    charge, gain = front_end.held_charge(list(top), list(top_open), list(plates), 15)
    assert gain == pytest.approx(0.88 * (1 - 0.003 / 0.88), rel=1e-3)
    assert charge == pytest.approx(list(plates + top_open / gain), abs=1e-12)
    assert linearity.distortion(charge, 15)["thd_db"] == pytest.approx(-70, abs=0.1)


def test_top_nonlinearity_stays_out_of_the_charge():
    plates = sine(32, 15, {})
    top = 0.88 * plates * (1 - 0.01 * plates ** 2)    # compressed by a load that grows with swing
    charge, _ = front_end.held_charge(list(top), [0.0] * 32, list(plates), 15)
    assert linearity.distortion(top, 15)["thd_db"] > -60
    assert linearity.distortion(charge, 15)["thd_db"] < -200


def test_implausible_attenuation_raises():
    plates = sine(32, 15, {})
    with pytest.raises(ValueError):
        front_end.held_charge(list(2 * plates), [0.0] * 32, list(plates), 15)
    with pytest.raises(ValueError):
        front_end.held_charge(list(-0.1 * plates), [0.0] * 32, list(plates), 15)


def test_count_of_frames_must_match(tmp_path):
    path = tmp_path / "front_end.txt"
    record(path, 3, lambda t: 0.0, lambda t: 0.0)
    with pytest.raises(ValueError):
        front_end.read_frames(path, 4, 1.2)


def test_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        front_end.read_frames(tmp_path / "none.txt", 4, 1.2)
    path = tmp_path / "front_end.txt"
    path.write_text("1e-9 0.1 1e-9 1.2 1e-9 0.1\n2e-9 0.2 2e-9 0 2e-9 0.1\n")
    with pytest.raises(ValueError):
        front_end.read_frames(path, 1, 1.2)
    path.write_text("1e-9 0.1 1e-9 1.2 1e-9 0.1 1e-9 1.2\n2e-9 nan 2e-9 0 2e-9 0.1 2e-9 0\n")
    with pytest.raises(ValueError):
        front_end.read_frames(path, 1, 1.2)
    path.write_text("")
    with pytest.raises(ValueError):
        front_end.read_frames(path, 1, 1.2)
