import pytest

from mbascal import whole

VDD = 1.2


def record(tmp_path, kinds, words, inputs, idd, done_frame=None, alpha=1229, offset=0):
    """A wrdata file of whole frames: 'cal' frames open TOPRST with SAMPLE low,
    'input' frames sample; words[k] is put out after frame k (None drops it)."""
    frame, cycle = whole.FRAME, whole.CYCLE
    start = whole.FIRST_FRAME
    count = len(kinds)
    offsets = (0, 0.1e-9, cycle, cycle + 0.1e-9, 2 * cycle, 2 * cycle + 0.1e-9, 4.5 * cycle, 4.5 * cycle + 0.1e-9,
               5 * cycle, 5 * cycle + 0.1e-9, 12 * cycle, 12 * cycle + 0.1e-9)
    steps = [(0.0, -1, 0.0)] + [(start + k * frame + d, k, d) for k in range(count + 1) for d in offsets]

    def level(high):
        return VDD if high else 0.0

    rows = []
    for t, index, phase in steps:
        kind = kinds[index] if 0 <= index < count else "idle"
        sample = kind == "input" and 0 < phase <= 5 * cycle
        toprst = kind in ("input", "cal") and 0 < phase <= 4.5 * cycle
        previous = index - 1
        word = words[previous] if 0 <= previous < len(words) else None
        valid = word is not None and cycle < phase <= 2 * cycle
        vin = inputs[min(max(index, 0), len(inputs) - 1)]
        done = done_frame is not None and (index, phase) > (done_frame, 12 * cycle)
        values = [0.4 + vin / 2, 0.4 - vin / 2, level(valid)]
        values += [level(((word or 0) >> k) & 1) for k in range(9, -1, -1)]
        values += [level(toprst), level(sample), -idd, level(done)]
        values += [level(done and (alpha >> k) & 1) for k in range(10, -1, -1)]
        values += [level(done and ((offset % 64) >> k) & 1) for k in range(5, -1, -1)]
        values += [0.4, 0.4, 0.0]
        rows.append(" ".join(f"{t:.9e} {v:.6f}" for v in values))
    path = tmp_path / "whole.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_inputs_span_full_scale():
    values = whole.inputs(8)
    assert values[0] == pytest.approx(-0.75) and values[-1] == pytest.approx(0.75)
    assert values[1] - values[0] == pytest.approx(1.5 / 7)


def test_input_source_steps_in_its_frame():
    line = whole.input_source([0.1, -0.2], first=3)
    change = whole.FIRST_FRAME + 3 * whole.FRAME + whole.STEP_CYCLE * whole.CYCLE
    assert f"{change:.6e} 0.100000" in line and f"{change + 1e-9:.6e} -0.200000" in line


def test_measure_pairs_words_with_samples(tmp_path):
    path = record(tmp_path, ["input"] * 3, [32, 991], [-0.75, 0.749, 0.749], 250e-6)
    result = whole.measure(path, 2, VDD / 2, current=True, settle=0)
    assert result["codes"] == [32, 991]
    assert result["inputs"] == [pytest.approx(-0.75), pytest.approx(0.749)]
    assert result["idd"] == pytest.approx(250e-6, rel=1e-6)


def test_measure_skips_settling_frame(tmp_path):
    path = record(tmp_path, ["input"] * 4, [40, 32, 991], [-0.74, -0.75, 0.749, 0.749], 250e-6)
    result = whole.measure(path, 2, VDD / 2, current=True, settle=1)
    assert result["codes"] == [32, 991]
    assert result["inputs"] == [pytest.approx(-0.75), pytest.approx(0.749)]


def test_measure_needs_every_word(tmp_path):
    path = record(tmp_path, ["input"] * 3, [32], [-0.75, 0.75, 0.75], 250e-6)
    with pytest.raises(ValueError):
        whole.measure(path, 2, VDD / 2, current=False)


def test_calibration_frames_and_dropped_word(tmp_path):
    kinds = ["idle"] * 2 + ["cal"] * 4 + ["input"] * 4
    words = [None] * 6 + [None, 100, 900]
    inputs = [0.0] * 7 + [-0.6, 0.6, 0.6]
    path = record(tmp_path, kinds, words, inputs, 250e-6, done_frame=6, alpha=1227, offset=-5)
    result = whole.measure(path, 2, VDD / 2, current=False)
    assert result["codes"] == [100, 900]
    assert result["inputs"] == [pytest.approx(-0.6), pytest.approx(0.6)]
    held = whole.calibration(*result["data"], VDD / 2)
    assert held == {"frames": 4, "done_s": pytest.approx(whole.FIRST_FRAME + 6 * whole.FRAME + 12 * whole.CYCLE, abs=0.1e-9),
                    "alpha_word": 1227, "preset": -5,
                    "starts": [pytest.approx(whole.FIRST_FRAME + k * whole.FRAME) for k in range(2, 6)]}


def test_calibration_without_cal_done_fails(tmp_path):
    kinds = ["cal"] * 4 + ["input"] * 2
    path = record(tmp_path, kinds, [None] * 5, [0.0] * 6, 250e-6)
    result = whole.measure(path, 0, VDD / 2, current=False)
    with pytest.raises(ValueError):
        whole.calibration(*result["data"], VDD / 2)


def calibration_residues(w, code, offset=0.2e-3, up=True, termination=0.5, lsb=(16, 8, 4, 2, 1)):
    """Residues at the strobes 5.5 to 12.5 of a calibration frame with MSB1 of w codes and the LSB array lsb."""
    sign = 1 if up else -1
    residues = [offset, offset + sign * (w - lsb[0]) * code]
    for size in lsb:
        residues.append(residues[-1] - (size * code if residues[-1] > 0 else -size * code))
    residues.append(residues[-1] - (termination * code if residues[-1] > 0 else -termination * code))
    return residues


def test_residue_step_reads_w_and_weights():
    for w in (26.853, 31.2):
        for up in (True, False):
            found = whole.residue_step(calibration_residues(w, 1.4e-3, up=up))
            assert found["w"] == pytest.approx(w, abs=1e-9)
            assert found["weights"] == pytest.approx([16, 8, 4, 2, 1])
            assert found["termination"] == pytest.approx(0.5)



def test_residue_step_reads_the_weight_of_lsb16():
    # LSB16 at 16.4 codes, the array still 31 codes: 16 + step would read 26.4.
    lsb = (16.4, 7.8, 3.9, 1.95, 0.95)
    for up in (True, False):
        found = whole.residue_step(calibration_residues(26.8, 1.4e-3, up=up, lsb=lsb))
        assert found["w"] == pytest.approx(26.8, abs=1e-9)
        assert found["weights"] == pytest.approx(list(lsb))


def test_loaded_msb1_reads_bm0_against_the_lsb_array():
    code = 2e-3
    msb = [429, 214, 107, 54, 26.8]
    lsb = [16.4, 7.8, 3.9, 1.95, 0.95]
    weights = [value * code for value in msb + [32] + lsb + [0.5]]
    assert whole.loaded_msb1({"weights": weights}) == pytest.approx(26.8, abs=1e-9)
    with pytest.raises(ValueError):
        whole.loaded_msb1({"weights": weights[:11]})
    with pytest.raises(ValueError):
        whole.loaded_msb1({"weights": weights[:6] + [0.0] * 6})

def test_residue_step_uses_the_frame_code():
    # A step read against twice the code would give 16 + 5.4 instead of 26.8.
    residues = calibration_residues(26.8, 1.4e-3)
    doubled = residues[:2] + [residues[1] + 2 * (r - residues[1]) for r in residues[2:]]
    assert whole.residue_step(doubled)["w"] == pytest.approx(16 + 10.8 / 2, abs=1e-9)


def test_residue_step_needs_every_strobe():
    with pytest.raises(ValueError):
        whole.residue_step(calibration_residues(26.8, 1.4e-3)[:-1])
    with pytest.raises(ValueError):
        whole.residue_step([0.0] * len(whole.CAL_STROBES))


def test_circuit_step_reads_each_frame_on_the_clock_grid():
    cycle, frame = whole.CYCLE, whole.FRAME
    starts = [whole.FIRST_FRAME + k * frame for k in (4, 5)]
    shapes = [calibration_residues(26.9, 1.3e-3, up=True), calibration_residues(26.7, 1.3e-3, up=False)]
    times, topn = [0.0], [0.0]
    for start, residues in zip(starts, shapes):
        for cycle_index, residue in zip(whole.CAL_STROBES, residues):
            times += [start + cycle_index * cycle + 1e-9, start + (cycle_index + 1) * cycle - 1e-9]
            topn += [residue, residue]
    times.append(starts[-1] + frame)
    topn.append(0.0)
    columns = {"topn": [0.4 + value / 2 for value in topn], "topp": [0.4 - value / 2 for value in topn]}
    found = whole.circuit_step(times, columns, starts)
    assert found["w"] == pytest.approx(26.8, abs=1e-9)
    assert found["spread"] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(ValueError):
        whole.circuit_step(times, columns, [])


def test_frame_start_rounds_to_the_grid():
    start = whole.FIRST_FRAME + 7 * whole.FRAME
    assert whole.frame_start(start + 4.5 * whole.CYCLE + 0.3e-9) == pytest.approx(start)
    with pytest.raises(ValueError):
        whole.frame_start(whole.FIRST_FRAME - whole.FRAME)


def equaliser_record(moves):
    """Calibration frames whose TOP difference moves by moves[k] between the equaliser's fall and the strobe
    read at 9.5 of frame k, and stays still at every other strobe; no pulse before the frame's first strobe."""
    cycle, frame = whole.CYCLE, whole.FRAME
    starts = [whole.FIRST_FRAME + k * frame for k in range(len(moves))]
    times, difference, eq = [0.0], [0.0], [0.0]
    for start, move in zip(starts, moves):
        for index in whole.CAL_STROBES[1:]:
            edge = start + index * cycle
            late = move if index == 9 else 0.0
            times += [edge + 0.2e-9, edge + 0.3e-9, edge + 1.5e-9, edge + 1.6e-9, edge + 10e-9, edge + 20e-9]
            difference += [0.0, 0.0, 0.0, 0.0, late, late]
            eq += [0.0, VDD, VDD, 0.0, 0.0, 0.0]
    columns = {"topp": [0.4 + value / 2 for value in difference], "topn": [0.4 - value / 2 for value in difference],
               "eq": eq}
    return times, columns, starts


def test_top_after_equaliser_reads_the_move_after_the_release():
    times, columns, starts = equaliser_record([30e-6])
    assert whole.top_after_equaliser(times, columns, starts, VDD / 2) == pytest.approx(30e-6, rel=1e-6)


def test_top_after_equaliser_takes_the_worst_frame_in_either_order():
    for moves in ([-12e-6, 40e-6], [40e-6, -12e-6]):
        times, columns, starts = equaliser_record(moves)
        assert whole.top_after_equaliser(times, columns, starts, VDD / 2) == pytest.approx(40e-6, rel=1e-6)


def test_top_after_equaliser_needs_the_equaliser():
    times, columns, starts = equaliser_record([30e-6])
    with pytest.raises(ValueError):
        whole.top_after_equaliser(times, {**columns, "eq": [0.0] * len(times)}, starts, VDD / 2)
    with pytest.raises(KeyError):
        whole.top_after_equaliser(times, {key: columns[key] for key in ("topp", "topn")}, starts, VDD / 2)
    with pytest.raises(ValueError):
        whole.top_after_equaliser(times, columns, [], VDD / 2)
