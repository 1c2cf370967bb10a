import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "weights.py"
spec = importlib.util.spec_from_file_location("weights_post", SCRIPT)
weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights)

BITS = [16, 8, 4, 2, 1]


def printout(w=26.8, code=1e-3, lsb16=16.0):
    """A deck's printout for a binary array whose MSB1 step is w codes."""
    gains = {f"bm{4 - k}": bit * w * code for k, bit in enumerate(BITS)}
    gains |= {f"bl{4 - k}": bit * code for k, bit in enumerate(BITS)}
    gains |= {"bs": w * code, "bt": code, "bl4": lsb16 * code}
    return "Circuit: weights\n" + "".join(f"gain_{line} = {value:.12e}\n" for line, value in gains.items())


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_binary_array(capsys):
    weights.report(weights.read_gains(printout()))
    found = figures(capsys.readouterr().out)
    assert found["w"] == pytest.approx(26.8, abs=1e-5)
    assert found["w_fraction"] == pytest.approx(0.8, abs=1e-5)
    assert found["alpha"] == pytest.approx(32 / 26.8, abs=1e-5)
    assert found["weight_bm4_codes"] == pytest.approx(16 * 26.8, abs=1e-3)
    assert found["weight_bt_codes"] == pytest.approx(1.0, abs=1e-5)
    assert found["dnl_lsb"] < 0.45


def test_heavy_lsb16_lowers_w(capsys):
    # LSB16 one code heavy: the code grows by 1/31 and the step loses one code
    weights.report(weights.read_gains(printout(lsb16=17.0)))
    code = 32 / 31
    assert figures(capsys.readouterr().out)["w"] == pytest.approx(16 + (26.8 - 17) / code, abs=1e-5)


def test_misplaced_w_fails_dnl(capsys):
    weights.report(weights.read_gains(printout(w=27.49)))
    assert figures(capsys.readouterr().out)["dnl_lsb"] > 0.7


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("gain_bl0", "gain_bx0"),
    lambda text: text + "gain_bm4 = 4e-1\n",
    lambda text: text.replace("gain_bs = ", "gain_bs = -"),
    lambda text: "".join("gain_bm2 = nan\n" if line.startswith("gain_bm2") else line
                         for line in text.splitlines(keepends=True)),
    lambda text: "",
])
def test_garbled_printout(damage):
    with pytest.raises(ValueError):
        weights.read_gains(damage(printout()))
