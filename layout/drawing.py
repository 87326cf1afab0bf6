# Drawing helpers on the kit's PCells

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25


class Canvas:
    """One top cell in nm, with the kit's PCells frozen into static cells."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(pya.Text(text, x, y))

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, mirror, x, y)))

    def via1(self, x, y):
        # Reach down a further 0.15 um: a head's pad alone is under the Metal1 minimum area.
        self.box(METAL1, x - 105, y - 300, x + 105, y + 150)
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL2, x - 105, y - 150, x + 105, y + 150)

    def via2(self, x, y):
        self.box(METAL2, x - 105, y - 150, x + 105, y + 150)
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL3, x - 150, y - 100, x + 150, y + 100)

    def poly_contact(self, x, y):
        self.box(POLY, x - 150, y - 150, x + 150, y + 150)
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)

    def pcell(self, name, device="nmos", **params):
        # Evaluate each variant of the kit's PCell once, then keep a static copy.
        if device in ("nmos", "pmos"):
            params = {"ng": 1, **params}
        variant = self.layout.create_cell(device, "SG13_dev", params)
        static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        return static

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        size = self.top.dbbox()
        print(f"wrote {path.relative_to(ROOT)}, {size.width():.2f} um x {size.height():.2f} um")
