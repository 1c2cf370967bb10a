"""Draw the cdac bridge array from the kit's cmim PCells."""

import argparse
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA3, VIA4, TOPVIA1, TOPVIA2 = (49, 0), (66, 0), (125, 0), (133, 0)
TEXT = {METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# UNITS AND PITCH (um)
UNIT = 4.0            # MIM side of every array unit
CA = 4.48             # MIM side of Ca, as in the schematic
PITCH = 6.0           # leaves 1.78 um of TopMetal1 between top-plate straps
PLATE = 0.6           # Metal5 bottom plate beyond the MIM
GAP = 0.8             # Metal5 between bottom plates
STRAP_END = 1.0       # top-plate strap past an end unit's MIM, half a gap
RING_SPACE = 2.55     # MIM to MIM between array and side dummies, for the strap ends
TM1_MIN = 1.64
TM2_MIN = 2.0
TV1_SIDE, TV1_SPACE = 0.42, 0.42
TV2_SIDE = 0.9
GRID = 0.005

# BOTTOM-PLATE LINES
LINE_WIDTH = 0.44
LINE_PITCH = 0.84
BUS_WIDTH = 0.5
BUS_PITCH = 1.0
VIA = 0.19

# COMMON-CENTROID MAP
# Rows from the top, columns from the left. Letters are bits 16 to 1 (A to E)
# and the sampling or termination unit (S). Every unit has its partner at the
# point mirrored about the array centre, and E and S are each other's partner.
MAP = ["ACBA",
       "BAAB",
       "ABCA",
       "ADEA",
       "ASDA",
       "ACBA",
       "BAAB",
       "ABCA"]
BITS = "ABCDES"
MSB_PORTS = dict(zip(BITS, ["BM4", "BM3", "BM2", "BM1", "BM0", "BS"]))
LSB_PORTS = dict(zip(BITS, ["BL4", "BL3", "BL2", "BL1", "BL0", "BT"]))
ROWS, COLUMNS = len(MAP), len(MAP[0])


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac")
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(v / GRID) * GRID for v in (x1, y1, x2, y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, spec, name, x, y):
        self.top.shapes(self.layer(TEXT[spec])).insert(db.DText(name, x, y))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"PCell {name} {params} drew nothing")
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, name, params, x, y):
        self.top.insert(db.DCellInstArray(self.variant(name, params).cell_index(), db.DTrans(x, y)))

    def mim(self, side, x, y):
        self.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)

    def top_plate_inset(self, side):
        """How far the cmim PCell keeps its TopMetal1 plate inside the MIM."""
        cell = self.variant("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
        return cell.dbbox_per_layer(self.layer(TOPMETAL1)).left

    def topvia1(self, x, y):
        self.box(TOPVIA1, x - TV1_SIDE / 2, y - TV1_SIDE / 2, x + TV1_SIDE / 2, y + TV1_SIDE / 2)

    def tie(self, x, y):
        """ptap under (x, y), stacked up to the Metal5 ring."""
        self.pcell("ptap1", {"w": "2u", "l": "2u"}, x - 1.0, y - 1.0)
        self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 3, "vn_rows": 3}, x, y)


def draw(ca=CA):
    art = Drawing()

    # COLUMN POSITIONS
    # MSB array, centre column with Ca, LSB array; x and y are MIM lower-left
    # corners. Ca's Metal5 reaches a TopVia1 tab on the LSB side, so the centre
    # column is wider on that side.
    inset, ca_inset = art.top_plate_inset(UNIT), art.top_plate_inset(ca)
    msb_x = [k * PITCH for k in range(COLUMNS)]
    ca_x = msb_x[-1] + UNIT + 2 * PLATE + GAP
    tab_left = ca_x + ca - ca_inset + TM1_MIN
    tab_right = tab_left + 2 * TV1_SIDE + TV1_SPACE + 2 * 0.1 + 0.32
    lsb_x0 = tab_right + GAP + PLATE
    lsb_x = [lsb_x0 + k * PITCH for k in range(COLUMNS)]
    row_y = [(ROWS - 1 - r) * PITCH for r in range(ROWS)]
    ca_y = (ROWS - 1) * PITCH / 2 + UNIT / 2 - ca / 2
    ring_left, ring_right = msb_x[0] - UNIT - RING_SPACE, lsb_x[-1] + UNIT + RING_SPACE
    ring_bottom, ring_top = -PITCH, ROWS * PITCH

    # ARRAY UNITS
    for r, row in enumerate(MAP):
        for c in range(COLUMNS):
            art.mim(UNIT, msb_x[c], row_y[r])
            art.mim(UNIT, lsb_x[c], row_y[r])
    art.mim(ca, ca_x, ca_y)

    # DUMMY RING
    # Both plates of every dummy sit on VSS, so LVS drops them.
    dummy_x = [ring_left] + msb_x + [ca_x + ca / 2 - UNIT / 2] + lsb_x + [ring_right]
    for x in dummy_x:
        art.mim(UNIT, x, ring_bottom)
        art.mim(UNIT, x, ring_top)
    for y in row_y:
        art.mim(UNIT, ring_left, y)
        art.mim(UNIT, ring_right, y)
    for y in (ring_bottom, ring_top):
        art.box(METAL5, ring_left - PLATE, y - PLATE, ring_right + UNIT + PLATE, y + UNIT + PLATE)
        art.box(TOPMETAL1, ring_left + inset, y + inset, ring_right + UNIT - inset, y + UNIT - inset)
    for x in (ring_left, ring_right):
        art.box(METAL5, x - PLATE, ring_bottom - PLATE, x + UNIT + PLATE, ring_top + UNIT + PLATE)
        art.box(TOPMETAL1, x + inset, ring_bottom + inset, x + UNIT - inset, ring_top + UNIT - inset)

    # Top plates of the ring down to its Metal5, in the gaps between dummies
    for left, right in zip(dummy_x, dummy_x[1:]):
        for y in (ring_bottom, ring_top):
            art.topvia1((left + UNIT + right) / 2, y + UNIT / 2)
    ring_rows = [ring_bottom] + row_y[::-1] + [ring_top]
    for x in (ring_left, ring_right):
        for low, high in zip(ring_rows, ring_rows[1:]):
            art.topvia1(x + UNIT / 2, (low + UNIT + high) / 2)

    # SUBSTRATE TIES
    # Under the side and top dummies and three bottom ones; the array's lines
    # run under the other bottom dummies.
    for y in row_y + [ring_top]:
        art.tie(ring_left + UNIT / 2, y + UNIT / 2)
        art.tie(ring_right + UNIT / 2, y + UNIT / 2)
    for x in dummy_x[1:-1]:
        art.tie(x + UNIT / 2, ring_top + UNIT / 2)
    for x in (ring_left, ring_right, dummy_x[COLUMNS + 1]):
        art.tie(x + UNIT / 2, ring_bottom + UNIT / 2)
    art.label(METAL5, "VSS", ring_left + UNIT / 2, ring_bottom + UNIT / 2)

    # TOP PLATES
    # One TopMetal1 strap a row, over the column gaps and never over a row gap,
    # where the bottom-plate lines pass. Each strap reaches as far past its end
    # units as past the inner ones, so every unit sees the same top-plate
    # metal. A TopMetal2 bar over the middle column gap joins the straps.
    for xs in (msb_x, lsb_x):
        for y in row_y:
            art.box(TOPMETAL1, xs[0] - STRAP_END, y + inset, xs[-1] + UNIT + STRAP_END, y + UNIT - inset)
        bar = (xs[COLUMNS // 2 - 1] + UNIT + xs[COLUMNS // 2]) / 2
        art.box(TOPMETAL2, bar - TM2_MIN / 2, row_y[-1] + inset, bar + TM2_MIN / 2, row_y[0] + UNIT - inset)
        for y in row_y:
            art.box(TOPVIA2, bar - TV2_SIDE / 2, y + UNIT / 2 - TV2_SIDE / 2, bar + TV2_SIDE / 2, y + UNIT / 2 + TV2_SIDE / 2)
    art.label(TOPMETAL1, "TOP", msb_x[0] + UNIT / 2, row_y[0] + UNIT / 2)
    art.label(TOPMETAL1, "TOPL", lsb_x[-1] + UNIT / 2, row_y[-1] + UNIT / 2)

    # CA
    # The two middle MSB straps run on into Ca's top plate. Ca's bottom plate
    # reaches the two middle LSB straps through a Metal5 tab and TopVia1s
    # beside it, clear of Ca's MIM and top plate.
    middle = [row_y[ROWS // 2 - 1], row_y[ROWS // 2]]
    for y in middle:
        art.box(TOPMETAL1, msb_x[-1] + UNIT, y + inset, ca_x + ca / 2, y + UNIT - inset)
        art.box(TOPMETAL1, tab_left, y + inset, lsb_x0, y + UNIT - inset)
        for row in range(3):
            via_y = y + UNIT / 2 + (row - 1) * (TV1_SIDE + 0.84)
            for column in range(2):
                art.topvia1(tab_left + 0.42 + TV1_SIDE / 2 + column * (TV1_SIDE + TV1_SPACE), via_y)
    art.box(METAL5, ca_x + ca + PLATE - 0.1, min(middle) + inset - 0.5, tab_right, max(middle) + UNIT - inset + 0.5)

    # BOTTOM-PLATE LINES
    # One Metal4 line a bit under each column that holds it, tapped through
    # Via4 under each unit, down to a Metal3 bus below the ring.
    bus_y = {bit: ring_bottom - PLATE - 1.0 - k * BUS_PITCH for k, bit in enumerate(BITS)}
    for columns, ports in ((msb_x, MSB_PORTS), (lsb_x, LSB_PORTS)):
        taps = {bit: [] for bit in BITS}
        for c, x in enumerate(columns):
            for k, bit in enumerate(BITS):
                rows = [r for r in range(ROWS) if MAP[r][c] == bit]
                if not rows:
                    continue
                line_x = x + UNIT / 2 + (k - (len(BITS) - 1) / 2) * LINE_PITCH
                taps[bit].append(line_x)
                highest = max(row_y[r] for r in rows)
                art.box(METAL4, line_x - LINE_WIDTH / 2, bus_y[bit] - 0.2, line_x + LINE_WIDTH / 2, highest + UNIT)
                for r in rows:
                    for j in range(7):
                        y = row_y[r] + 0.3 + j * 0.55
                        art.box(VIA4, line_x - VIA / 2, y, line_x + VIA / 2, y + VIA)
                art.box(VIA3, line_x - VIA / 2, bus_y[bit] - VIA / 2, line_x + VIA / 2, bus_y[bit] + VIA / 2)
        for bit, xs in taps.items():
            if not xs:
                raise RuntimeError(f"bit {bit} has no unit")
            left, right = min(xs) - 0.5, max(xs) + 0.5
            art.box(METAL3, left, bus_y[bit] - BUS_WIDTH / 2, right, bus_y[bit] + BUS_WIDTH / 2)
            art.label(METAL3, ports[bit], left + 0.2, bus_y[bit])

    return art


def check_map():
    counts = {bit: sum(row.count(bit) for row in MAP) for bit in BITS}
    if counts != dict(zip(BITS, [16, 8, 4, 2, 1, 1])):
        raise RuntimeError(f"unit map holds {counts}")
    for r, row in enumerate(MAP):
        for c, bit in enumerate(row):
            partner = MAP[ROWS - 1 - r][COLUMNS - 1 - c]
            if partner != bit and {bit, partner} != {"E", "S"}:
                raise RuntimeError(f"unit {bit} at row {r}, column {c} has no mirrored partner")


def picture(gds, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), 760, 720, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/cdac.gds")
    parser.add_argument("--png", help="also write a picture of the cell")
    args = parser.parse_args(argv)

    check_map()
    art = draw()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    art.layout.write(args.gds)
    box = art.top.dbbox()
    print(f"cdac {box.width():.2f} x {box.height():.2f} um written to {args.gds}")
    if args.png:
        picture(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
