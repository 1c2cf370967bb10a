import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mbascal import codes, model, records

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
HEADER = f"* corner\n.lib {FIXTURES / 'cornerCAP.lib'} cap_typ\n.temp 27\n"
ARRAY = (CASES / "cdac_ideal.sp").read_text()
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cal_error | at most 0.3 | 0.3314 | codes | slow_cold | 0.2 | 0.3314 | missed |
| cp_dnl | at most 0.7 | 0.81 | LSB | tt | 0.52 | 0.81 | missed |
| cp_missing_codes | at most 0 | 0 |  | tt | 0 | 0 | met |
| mc_dnl | at most 0.7 | 0.75 | LSB | tt | 0.4 | 0.75 | missed |
| mc_missing_codes | at most 0 | 1 |  | tt | 0 | 1 | missed |
| mc_sndr | at least 56 | 55.9 | dB | tt | 55.9 | 58.6 | missed |
"""


def ideal_side(header=HEADER):
    return model.array(records.ideal_bridge(header), header)


def drawn_sides():
    return (model.array(model.mismatched(ARRAY, 5, sigma=0.05), HEADER),
            model.array(model.mismatched(ARRAY, 6, sigma=0.05), HEADER))


# CONVERSION FROM THE WEIGHTS
def test_ideal_bridge_is_binary():
    for section in ("cap_typ", "cap_wcs"):
        side = ideal_side(HEADER.replace("cap_typ", section))
        assert side["w"] == pytest.approx(32, abs=1e-6)
        assert side["weights"][0] == pytest.approx(16 * side["weights"][4])
        assert side["weights"][6] == pytest.approx(16 * side["weights"][10])


def test_ideal_bridge_converts_every_code_alike():
    side = ideal_side()
    inputs = model.ramp(4)
    found = records.weights_codes(side, side, inputs, 1024, 0, 0.0, 0.8, 0.4)
    assert list(found) == [codes.ideal_code(value) for value in inputs]


def test_preset_cancels_the_offset():
    side = ideal_side()
    trip = 6e-3
    offset = records.offset_codes(side, side, trip, 0.8, 0.4)
    assert offset == pytest.approx(-7.92, abs=0.01)
    assert records.offset_codes(side, side, -trip, 0.8, 0.4) == pytest.approx(-offset)
    uncancelled = records.weights_codes(side, side, [0.0], 1024, 0, trip, 0.8, 0.4)[0]
    cancelled = records.weights_codes(side, side, [0.0], 1024, -8, trip, 0.8, 0.4)[0]
    wrong_sign = records.weights_codes(side, side, [0.0], 1024, 8, trip, 0.8, 0.4)[0]
    assert uncancelled == 508
    assert cancelled == 512
    assert wrong_sign == 504


@pytest.mark.parametrize("preset, trip", [(5, -4e-3), (-7, 5e-3)])
def test_weights_codes_match_the_model(tmp_path, preset, trip):
    side_p, side_n = drawn_sides()
    found = {"trip_point": trip, "noise_rms": 0.0}
    values = model.parameters(side_p, side_n, found, 27.0, 0.8, 0.4, noise=False, alpha=1.21, offset_in=preset)
    inputs = np.linspace(-0.81, 0.81, 401) + 1e-5
    icarus = model.run(tmp_path, values, inputs, "match")["codes"]
    ours = records.weights_codes(side_p, side_n, inputs, codes.alpha_word(1.21), preset, trip, 0.8, 0.4)
    assert np.array_equal(ours, icarus)


def test_weights_codes_refuse_garbled_input():
    side = ideal_side()
    with pytest.raises(ValueError):
        records.weights_codes(side, side, [0.0, np.nan], 1024, 0, 0.0, 0.8, 0.4)
    with pytest.raises(ValueError):
        records.weights_codes(side, side, [], 1024, 0, 0.0, 0.8, 0.4)
    with pytest.raises(ValueError):
        records.weights_codes(side, side, [0.0], 1.2, 0, 0.0, 0.8, 0.4)
    with pytest.raises(ValueError):
        records.weights_codes(side, side, [0.0], 1024, 32, 0.0, 0.8, 0.4)
    with pytest.raises(ValueError):
        records.weights_codes({**side, "weights": side["weights"][:11]}, side, [0.0], 1024, 0, 0.0, 0.8, 0.4)


def test_die_w_is_the_mean_of_both_sides():
    side_p, side_n = drawn_sides()
    assert records.die_w(side_p, side_p) == pytest.approx(side_p["w"])
    both = records.die_w(side_p, side_n)
    assert min(side_p["w"], side_n["w"]) < both < max(side_p["w"], side_n["w"])
    assert records.die_w(side_n, side_p) == pytest.approx(both)


# FIGURES
def counts_with(changes):
    counts = np.full(codes.CODES, 32)
    for code, count in changes.items():
        counts[code] = count
    return counts


def test_worst_code_keeps_its_sign():
    assert records.worst_code(counts_with({5: 56, 10: 4})) == (10, pytest.approx(-0.875, abs=0.002))
    assert records.worst_code(counts_with({5: 4, 10: 56})) == (5, pytest.approx(-0.875, abs=0.002))
    assert records.worst_code(counts_with({7: 60})) == (7, pytest.approx(0.875, abs=0.002))
    with pytest.raises(ValueError):
        records.worst_code(np.full(100, 32))


def test_error_summary():
    found = records.error_summary([-0.4, 0.1, 0.2], percentile=100)
    assert found == {"percentile": pytest.approx(0.4), "lowest": pytest.approx(-0.4), "highest": pytest.approx(0.2)}
    assert records.error_summary([0.4, -0.1, -0.2], percentile=100)["percentile"] == pytest.approx(0.4)
    spread = [0.1] * 199 + [-0.5]
    assert records.error_summary(spread)["percentile"] == pytest.approx(0.1 + 0.403 * 0.4)
    assert records.error_summary(spread[::-1])["percentile"] == pytest.approx(0.1 + 0.403 * 0.4)
    for garbled in ([], [0.1, np.nan]):
        with pytest.raises(ValueError):
            records.error_summary(garbled)


# SIGNOFF'S TABLE
def test_table_rows_and_bounds():
    rows = records.read_table(TABLE)
    assert rows["cal_error"]["bound"] == ("max", 0.3)
    assert rows["mc_sndr"]["bound"] == ("min", 56.0)
    assert rows["cp_missing_codes"]["Status"] == "met"
    assert records.within(0.7, rows["cp_dnl"]) and not records.within(0.71, rows["cp_dnl"])
    assert records.within(56.0, rows["mc_sndr"]) and not records.within(55.99, rows["mc_sndr"])


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        records.read_table("")
    with pytest.raises(ValueError):
        records.read_table(TABLE.replace("| Status |", "| State |"))
    with pytest.raises(ValueError):
        records.read_table(TABLE.replace("| 0.81 | LSB |", "| 0.81 |"))
    with pytest.raises(ValueError):
        records.read_table(TABLE + TABLE.splitlines()[2] + "\n")
    rows = records.read_table(TABLE.replace("at most 0.7", "0.7 at most"))
    with pytest.raises(ValueError):
        records.within(0.5, rows["cp_dnl"])


# RECORD TEXT
def cal_record(corner, errors):
    rows = [{"seed": k + 1, "w": 26.82, "measured_w": 26.82 + error, "error": error, "alpha": 32 / (26.82 + error),
             "preset": 0, "cpu": 0.06} for k, error in enumerate(errors)]
    return {"kind": "cal", "corner": corner, "tree": "abc1234", "workers": 2, "offset_mv": 0.02,
            "noise_uv": 170.0, "rows": rows, "summary": records.error_summary(errors), "seconds": 20.0}


def cp_record():
    rows = [{"cp_units": 0.0, "error": -0.33, "w": 26.82, "alpha": 1.2077, "dnl": 0.52, "missing": 0, "code": 512,
             "value": 0.52, "cpu": 30.0},
            {"cp_units": 2.0, "error": 0.06, "w": 28.42, "alpha": 1.1138, "dnl": 0.81, "missing": 0, "code": 96,
             "value": -0.81, "cpu": 30.0}]
    return {"kind": "cp", "corner": "tt", "tree": "abc1234", "workers": 2, "offset_mv": 0.02, "noise_uv": 170.0,
            "rows": rows, "seeds": 200, "summary": {"percentile": 0.33, "lowest": -0.33, "highest": 0.06},
            "seconds": 300.0}


def mc_record():
    def die(seed, dnl, missing, sndr, exact, ideal):
        return {"seed": seed, "w": 26.8, "alpha": 1.19, "measured_w": 26.89, "preset": 0, "dnl": dnl,
                "missing": missing, "code": 512, "value": dnl, "sndr": sndr, "cpu": 64.0,
                "exact": {"alpha": 1.194, "preset": 0, "dnl": exact, "missing": 0, "code": 256, "value": -exact},
                "ideal": {"w": 32.0, "preset": 0, "dnl": ideal, "missing": 0, "code": 512, "value": ideal}}
    rows = [die(1, 0.5, 0, 58.4, 0.5, 0.3), die(2, 0.75, 0, 58.3, 0.72, 0.4),
            die(3, 0.4, 1, 55.9, 0.4, 0.3), die(4, 0.45, 0, 58.6, 0.45, 0.75)]
    return {"kind": "mc", "corner": "tt", "tree": "abc1234", "workers": 6, "offset_mv": 0.02, "noise_uv": 170.0,
            "rows": rows, "seconds": 4000.0}


def run_folder(tmp_path, bench, records_by_corner, table_text=TABLE):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/table.md").write_text(table_text)
    for record in records_by_corner:
        folder = tmp_path / "spec" / bench / record["corner"]
        folder.mkdir(parents=True)
        (folder / "record.json").write_text(json.dumps(record))
    return tmp_path


def test_cal_record_names_every_corner(tmp_path):
    run = run_folder(tmp_path, "model_cal", [cal_record("fast_hot", [0.1, -0.2]), cal_record("tt", [0.3, 0.1]),
                                             cal_record("slow_cold", [-0.33, 0.0])])
    output = tmp_path / "model_cal.rst"
    records.write(run, "model_cal", output, "make model_cal")
    text = output.read_text()
    assert text.startswith(".. Generated by mbascal/records.py")
    assert "missed" in text and "abc1234" in text
    lines = [line.split()[0] for line in text.splitlines() if line.split()[:1] in (["tt"], ["slow_cold"], ["fast_hot"])]
    assert lines[:3] == ["tt", "slow_cold", "fast_hot"]
    assert "-0.330 code" in text and "+0.300 code" in text


def test_cp_record_counts_its_misses():
    text = "\n".join(records.cp_text([cp_record()], records.read_table(TABLE)))
    assert "1 of 2 cases lie outside a row's limit." in text
    assert "96 (-0.810)" in text
    assert "-0.330 and +0.060 code" in text


def test_mc_yields():
    text = "\n".join(records.mc_text([mc_record()], records.read_table(TABLE)))
    assert "own calibration with noise       50.0%" in text     # seeds 2 and 3
    assert "exact calibration                75.0%" in text     # seed 2
    assert "ideal bridge, exact calibration  75.0%" in text     # seed 4
    assert "75.0% (worst 55.90 dB)" in text                     # seed 3
    assert "2 of 4 dice lie outside a row's limit." in text
    every = text.split("Every die")[1]
    assert all(f"\n{seed} " in every for seed in (1, 2, 3, 4))
    assert "256 (-0.720)" in every


def test_record_needs_signoffs_rows(tmp_path):
    table_text = "\n".join(line for line in TABLE.splitlines() if "mc_sndr" not in line) + "\n"
    run = run_folder(tmp_path, "model_mc", [mc_record()], table_text)
    with pytest.raises(ValueError, match="mc_sndr"):
        records.write(run, "model_mc", tmp_path / "out.rst", "make model_mc")


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.write(tmp_path, "model_cp", tmp_path / "out.rst", "make model_cp")
    run = run_folder(tmp_path, "model_cp", [cp_record()])
    (run / "spec/model_cp/tt/record.json").write_text("{\"kind\": \"cp\"")
    with pytest.raises(json.JSONDecodeError):
        records.write(run, "model_cp", tmp_path / "out.rst", "make model_cp")


def test_record_of_another_bench_fails(tmp_path):
    run = run_folder(tmp_path, "model_mc", [cp_record()])
    with pytest.raises(ValueError, match="kind"):
        records.write(run, "model_mc", tmp_path / "out.rst", "make model_mc")


def test_record_without_a_tree_fails(tmp_path):
    record = cp_record()
    del record["tree"]
    run = run_folder(tmp_path, "model_cp", [record])
    with pytest.raises(ValueError, match="no single tree"):
        records.write(run, "model_cp", tmp_path / "out.rst", "make model_cp")
    records.write(run, "model_cp", tmp_path / "out.rst", "make model_cp", "abc1234")
    assert "abc1234" in (tmp_path / "out.rst").read_text()


def test_tree_state_leaves_out_the_records(tmp_path, tmp_path_factory):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *words],
                       cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "doc/records").mkdir(parents=True)
    (tmp_path / "doc/records/model_cal.rst").write_text("old\n")
    (tmp_path / "Makefile").write_text("all:\n")
    git("add", ".")
    git("commit", "-q", "-m", "start")
    assert not records.tree_state(tmp_path).endswith("changes")
    (tmp_path / "doc/records/model_cal.rst").write_text("new\n")
    assert not records.tree_state(tmp_path).endswith("changes")
    (tmp_path / "Makefile").write_text("all: build\n")
    assert records.tree_state(tmp_path).endswith("with uncommitted changes")
    with pytest.raises(subprocess.CalledProcessError):
        records.tree_state(tmp_path_factory.mktemp("outside"))
