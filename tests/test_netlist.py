from pathlib import Path

import pytest

from mbascal import netlist

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
ARRAY = (CASES / "cdac_ideal.sp").read_text()
CU = 1.5e-15 * 16 + 40e-18 * 16
CA = 1.5e-15 * 4.46 ** 2 + 40e-18 * 4 * 4.46


def header(section="cap_typ"):
    return f"* corner\n.lib {FIXTURES / 'cornerCAP.lib'} {section}\n.temp 27\n"


def test_numbers():
    assert netlist.number("4u") == pytest.approx(4e-6)
    assert netlist.number("24.6f") == pytest.approx(24.6e-15)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        netlist.number("four")


def test_ideal_bridge():
    found = netlist.bridge(ARRAY, header())
    assert found["ca"] == pytest.approx(CA)
    assert found["unit"] == pytest.approx(CU)
    assert found["topl"] == pytest.approx(32 * CU)
    assert found["w"] == pytest.approx((32 * CU + CA) / CA)
    assert found["w"] == pytest.approx(26.81, abs=0.01)
    assert found["alpha"] == pytest.approx(1.1936, abs=1e-4)


def test_parasitic_on_topl_raises_step():
    loaded = ARRAY.replace(".ends cdac", "CWIRE TOPL 0 24.64f\n.ends cdac")
    found = netlist.bridge(loaded, header())
    assert found["w"] - netlist.bridge(ARRAY, header())["w"] == pytest.approx(CU / CA)


def test_parasitic_on_top_leaves_step():
    loaded = ARRAY.replace(".ends cdac", "CWIRE TOP 0 50f\n.ends cdac")
    assert netlist.bridge(loaded, header())["w"] == pytest.approx(netlist.bridge(ARRAY, header())["w"])


def test_wire_load_scales_with_corner():
    loaded = ARRAY.replace(".ends cdac", "XWIRE TOPL 0 cparasitic c=24.64f\n.ends cdac")
    typical = netlist.bridge(loaded, header())["w"] - netlist.bridge(ARRAY, header())["w"]
    assert typical == pytest.approx(CU / CA)
    assert netlist.corner_capacitance(header("cap_wcs"))[1] == pytest.approx(1.1)


def test_corner_scales_area_not_edge():
    assert netlist.corner_capacitance(header("cap_wcs"))[0] == pytest.approx(1.65e-3)
    found = netlist.bridge(ARRAY, header("cap_wcs"))
    ca = 1.65e-15 * 4.46 ** 2 + 40e-18 * 4 * 4.46
    cu = 1.65e-15 * 16 + 40e-18 * 16
    assert found["w"] == pytest.approx((32 * cu + ca) / ca)


def test_rejects_garbled():
    with pytest.raises(ValueError):
        netlist.bridge(ARRAY.replace("cdac", "other"), header())
    with pytest.raises(ValueError):
        netlist.bridge(ARRAY, "* no corner\n.temp 27\n")
    with pytest.raises(ValueError):
        netlist.bridge(ARRAY.replace("XCA TOPL TOP", "XCA TOPL 0"), header())
    with pytest.raises(ValueError):
        netlist.bridge(ARRAY.replace("XTA TOPL BT cap_cmim w=4u l=4u",
                                     "XTA TOPL BT cap_cmim w=4u l=4u m=2"), header())
    with pytest.raises(ValueError):
        netlist.bridge(ARRAY.replace(".ends cdac", ""), header())


# EXTRACTED FORMAT
EXTRACTED = (CASES / "cdac_extracted.sp").read_text()


def mim(width, length):
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


ARRAY_SIDES = [mim(8, 8), mim(4, 8), mim(4, 4), mim(2, 4), mim(2, 2), mim(2, 2)]
CA_EXTRACTED = mim(4.5, 4.5)


def extracted_step(msb1_wire=1e-15, msb16_to_topl=5e-16):
    """w of the extracted case, worked by hand."""
    topl = sum(ARRAY_SIDES) + CA_EXTRACTED + msb16_to_topl + 2e-15
    # every weight at TOP carries 1 / (C_TOP C_TOPL - Ca^2), which cancels in w
    msb1 = (ARRAY_SIDES[4] + msb1_wire) * topl
    lsb16 = ARRAY_SIDES[0] * CA_EXTRACTED
    code = sum(ARRAY_SIDES[:5]) * CA_EXTRACTED / 31
    return 16 + (msb1 - lsb16) / code


def test_extracted_case():
    found = netlist.bridge(EXTRACTED, header())
    assert found["ca"] == pytest.approx(CA_EXTRACTED, rel=1e-12)
    assert found["top"] == pytest.approx(sum(ARRAY_SIDES) + 1e-15 + 3e-15, rel=1e-12)
    assert found["topl"] == pytest.approx(sum(ARRAY_SIDES) + 5e-16 + 2e-15, rel=1e-12)
    assert found["w"] == pytest.approx(extracted_step(), rel=1e-12)
    assert found["w"] == pytest.approx(8.9345, abs=0.001)  # 16 + (7.32 * 229.595 - 97.28 * 31.095) / (189.68 * 31.095 / 31)
    assert found["alpha"] == pytest.approx(32 / extracted_step(), rel=1e-12)


def test_extracted_msb_line_on_topl():
    found = netlist.bridge(EXTRACTED, header())
    total_top = sum(ARRAY_SIDES) + CA_EXTRACTED + 4e-15
    total_topl = sum(ARRAY_SIDES) + CA_EXTRACTED + 2.5e-15
    determinant = total_top * total_topl - CA_EXTRACTED ** 2
    expected = (ARRAY_SIDES[0] * total_topl + 5e-16 * CA_EXTRACTED) / determinant
    assert found["weights"]["bm4"] == pytest.approx(expected, rel=1e-12)
    assert found["weights"]["bl4"] == pytest.approx(ARRAY_SIDES[0] * CA_EXTRACTED / determinant, rel=1e-12)


def test_extracted_wire_counts_once_in_farads():
    doubled = EXTRACTED.replace("Cw0 BM0 TOP 1e-15", "Cw0 BM0 TOP 2e-15")
    found = netlist.bridge(doubled, header())["w"]
    assert found == pytest.approx(extracted_step(msb1_wire=2e-15), rel=1e-12)
    assert found != pytest.approx(extracted_step(), rel=1e-3)


def test_extracted_swapped_nodes_move_w():
    swapped = EXTRACTED.replace("Cw0 BM0 TOP 1e-15", "Cw0 BM0 TOPL 1e-15")
    assert netlist.bridge(swapped, header())["w"] != pytest.approx(extracted_step(), rel=1e-3)
    reversed_order = EXTRACTED.replace("Cw0 BM0 TOP 1e-15", "Cw0 TOP BM0 1e-15")
    assert netlist.bridge(reversed_order, header())["w"] == pytest.approx(extracted_step(), rel=1e-12)


def test_extracted_dummy_is_ignored():
    without = EXTRACTED.replace("X13 VSS VSS cap_cmim l=4u w=4u\n", "")
    assert without != EXTRACTED
    assert netlist.bridge(without, header())["w"] == pytest.approx(netlist.bridge(EXTRACTED, header())["w"], rel=1e-15)


@pytest.mark.parametrize("garbled", [
    ("Cw2 TOP VSS 3e-15", "Cw2 TOP VSS three"),
    ("Cw2 TOP VSS 3e-15", "Cw2 TOP VSS"),
    ("Cw2 TOP VSS 3e-15", "Cw2 TOP VSS 3e-15 m=2"),
    ("X5 TOP BS cap_cmim l=2u w=2u", "X5 TOP BS cap_cmim w=2u"),
    ("X5 TOP BS cap_cmim l=2u w=2u", "X5 TOP BS cap_other l=2u w=2u"),
    ("X5 TOP BS cap_cmim l=2u w=2u", "R5 TOP BS 1k"),
    ("X4 TOP BM0 cap_cmim l=2u w=2u", "X4 TOP BM0 cap_cmim l=2 w=2u"),
    ("X10 TOPL BL0 cap_cmim l=2u w=2u\n", ""),
    (".ends cdac", ""),
])
def test_extracted_garbled(garbled):
    old, new = garbled
    assert old in EXTRACTED
    with pytest.raises(ValueError):
        netlist.bridge(EXTRACTED.replace(old, new), header())
