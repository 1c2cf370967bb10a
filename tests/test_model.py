import math
from pathlib import Path

import numpy as np
import pytest

from mbascal import codes, model, netlist

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
ARRAY = (CASES / "cdac_ideal.sp").read_text()
HEADER = f"* corner\n.lib {FIXTURES / 'cornerCAP.lib'} cap_typ\n.temp 27\n"
QUIET = {"trip_point": 0.0, "noise_rms": 0.0}


def values(**options):
    side = model.array(ARRAY, HEADER)
    found = {**QUIET, **options.pop("found", {})}
    return model.parameters(side, side, found, 27.0, 0.8, 0.4, noise=False, **options)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


# ARRAY
def test_weights_follow_the_bridge():
    side = model.array(ARRAY, HEADER)
    bridge = netlist.bridge(ARRAY, HEADER)
    assert side["weights"][0] == pytest.approx(bridge["weights"]["bm4"])
    assert side["weights"][11] == pytest.approx(bridge["weights"]["bt"])
    assert side["top_cap"] == pytest.approx(bridge["top"] + bridge["ca"])


def test_top_load_scales_every_weight_alike():
    bare = model.array(ARRAY, HEADER)
    loaded = model.array(ARRAY, HEADER, top_load=100e-15)
    ratios = np.array(loaded["weights"]) / np.array(bare["weights"])
    assert np.allclose(ratios, ratios[0])
    assert 0.85 < ratios[0] < 0.95
    assert loaded["w"] == pytest.approx(bare["w"])


def test_topl_load_raises_w_by_cp_over_ca():
    bare = model.array(ARRAY, HEADER)
    loaded = model.array(ARRAY, HEADER, topl_load=bare["unit"])
    ca = 1.5e-15 * 4.46 ** 2 + 40e-18 * 4 * 4.46
    assert loaded["w"] - bare["w"] == pytest.approx(bare["unit"] / ca, rel=1e-6)


def test_loads_need_the_array():
    with pytest.raises(ValueError):
        model.array(ARRAY.replace(".ends cdac", ""), HEADER, top_load=1e-15)
    with pytest.raises(ValueError):
        model.loaded("* nothing\n", 1e-15, 1e-15)


def test_mismatch_of_a_unit():
    units = "\n".join(f"X{k} TOP BM4 cap_cmim w=4u l=4u" for k in range(4000))
    areas = []
    for line in model.mismatched(units, seed=5).splitlines():
        params = dict(word.split("=") for word in line.split()[4:])
        areas.append(netlist.number(params["w"]) * netlist.number(params["l"]) / 16e-12)
    assert np.std(areas) == pytest.approx(0.0025, rel=0.1)
    assert np.mean(areas) == pytest.approx(1.0, abs=2e-4)
    assert model.mismatched(units, seed=5) == model.mismatched(units, seed=5)
    assert model.mismatched(units, seed=5) != model.mismatched(units, seed=6)


def test_mismatch_reaches_continued_lines():
    text = model.mismatched(ARRAY, seed=3)
    assert "+" not in "".join(line[:1] for line in text.splitlines())
    assert len([line for line in text.splitlines() if "cap_cmim" in line]) == 65


def test_mismatch_needs_a_size():
    with pytest.raises(ValueError):
        model.mismatched("X1 TOP BM4 cap_cmim w=4u\n", seed=1)


# CONVERSION
def test_dc_slope_is_ideal(folder):
    inputs = np.linspace(-0.75, 0.75, 401)
    found = model.run(folder, values(), inputs, "slope")["codes"]
    slope = np.polyfit(inputs, found, 1)[0] * codes.LSB_V
    assert abs(slope - 1) < 5e-4


def test_dc_codes(folder):
    inputs = [-0.7, -0.2, 0.0, 0.31, 0.75]
    found = model.run(folder, values(), inputs, "dc")["codes"]
    errors = codes.code_errors([int(code) for code in found], inputs)
    assert max(abs(error) for error in errors) <= 1


def test_offset_acts_against_the_input(folder):
    # the comparator flips where V(TOPN) - V(TOPP) equals its trip point
    for trip, expected in [(5e-3, 512 - 3.2), (-5e-3, 512 + 3.2)]:
        found = model.run(folder, values(found={"trip_point": trip}), [0.0], f"trip{trip > 0}")["codes"]
        assert abs(found[0] - expected) <= 1


def test_alpha_in_and_out(folder):
    result = model.run(folder, values(alpha=1.125), [0.0], "alpha")
    assert result["alpha"] == pytest.approx(1.125)


# FAILURES
def test_missing_parameter_fails(folder):
    incomplete = values()
    del incomplete["vcm"]
    with pytest.raises(RuntimeError, match="vcm"):
        model.run(folder, incomplete, [0.0], "missing")


def test_garbled_parameter_fails(folder):
    garbled = values()
    garbled["weight_p_x"] = 0.5
    with pytest.raises(RuntimeError):
        model.run(folder, garbled, [0.0], "garbled")


def test_unread_input_fails(folder):
    with pytest.raises(ValueError):
        model.run(folder, values(), [0.0, math.nan], "nan")
    with pytest.raises(ValueError):
        model.run(folder, values(), [], "empty")


def test_calibration_waits_for_done(folder):
    # without CAL_DONE the run must stop at its cycle limit, never return codes
    try:
        result = model.run(folder, values(cal_en=True), [0.0], "calibration")
    except RuntimeError as error:
        assert "CAL_DONE" in str(error)
    else:
        assert result["cal_done"] == 1


def test_word_file_must_be_whole():
    with pytest.raises(ValueError):
        model.read_words("word 1 512\n", 2)
    with pytest.raises(ValueError):
        model.read_words("word 1 512\nword 1 513\ncal_done 0\nalpha_out 1024\noffset_out 0\ncycles 9\n", 2)
    with pytest.raises(ValueError):
        model.read_words("word 1 5x\n", 2)
    words, outputs = model.read_words("word 1 512\ncal_done 1\nalpha_out 1200\noffset_out 3\ncycles 9\n", 2)
    assert words == {1: 512} and outputs["alpha_out"] == 1200


def test_figures_must_be_printed_once():
    assert model.read_figures("offset_mv = -1.5\n", ["offset_mv"]) == {"offset_mv": -1.5}
    with pytest.raises(ValueError):
        model.read_figures("noise_uv = 12\n", ["offset_mv"])
    with pytest.raises(ValueError):
        model.read_figures("offset_mv = 1\noffset_mv = 2\n", ["offset_mv"])
    with pytest.raises(ValueError):
        model.read_figures("offset_mv = nan\n", ["offset_mv"])


# STIMULI
def test_sine_is_coherent_at_minus_one_dbfs():
    wave = model.sine()
    assert len(wave) == 8192
    assert np.max(np.abs(wave)) == pytest.approx(0.8 * 10 ** (-1 / 20), rel=1e-4)
    assert model.SINE_CYCLES / 8192 * 2e6 < 1e6
    assert math.gcd(model.SINE_CYCLES, 8192) == 1


def test_ramp_covers_the_input_range():
    ramp = model.ramp(per_code=4)
    assert len(ramp) == 4096
    assert -0.8 < ramp.min() < -0.8 + 0.001 and 0.8 - 0.001 < ramp.max() < 0.8


def test_nominal_header_drops_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 100001\n"
                      ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerRES.lib res_typ_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n"
                      ".option seed=100001 method=gear\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = model.nominal_header(tmp_path).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert "_mismatch" not in text
