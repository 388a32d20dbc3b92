"""sky130A layers and drawing rules shared by the drawn blocks of Raven-Quad, with a cell helper in um."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
}

# logic rules with a little margin, in um
GRID = 0.005
CONTACT = 0.17          # licon and mcon square
HALF = CONTACT / 2
CONTACT_PITCH = 0.34    # licon to licon along a finger
GATE_GAP = 0.065        # licon to gate, with margin over 0.055
DIFF_ENCLOSURE = 0.06   # diff around licon, with margin over 0.04
DIFF_OVERHANG = 0.25    # diff beyond a gate
POLY_OVERHANG = 0.14    # gate beyond diff, with margin over 0.13
POLY_SPACE = 0.21
LI_ENCLOSURE = 0.08
LI_PAD = 0.12
LI_SPACE = 0.17
MET1_PAD = 0.16
MET1_SPACE = 0.14
MET2_LINE = 0.16
MET2_SPACE = 0.14
NWELL_ENCLOSURE = 0.18  # nwell around p diffusion
NWELL_TO_NDIFF = 0.38   # nwell to n diffusion outside it, with margin over 0.34
IMPLANT_ENCLOSURE = 0.125
TAP_HALF = 0.205
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15


class LayoutError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise LayoutError(message)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def nm(value):
    return int(round(value * 1000))


def on_grid(value):
    return abs(snap(value) - value) < 1e-9


class Drawing:
    """A cell and the layer indices of its layout, with helpers in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        require(x2 > x1 and y2 > y1, f"{self.cell.name}: empty {layer} box")
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def diff_contact(self, x, y):
        self.square("licon", x, y, HALF)

    def poly_contact(self, x, y):
        self.square("licon", x, y, HALF)
        self.box("poly", x - HALF - LI_ENCLOSURE, y - HALF - 0.05, x + HALF + LI_ENCLOSURE, y + HALF + 0.05)
        self.square("npc", x, y, HALF + 0.1)

    def li_pad(self, x, y):
        self.box("li", x - HALF - LI_ENCLOSURE, y - LI_PAD, x + HALF + LI_ENCLOSURE, y + LI_PAD)

    def mcon(self, x, y, pad=True):
        self.square("mcon", x, y, HALF)
        if pad:
            self.square("met1", x, y, MET1_PAD)

    def via(self, x, y, pads=True):
        self.square("via", x, y, 0.075)
        if pads:
            self.square("met1", x, y, MET1_PAD)
            self.square("met2", x, y, MET2_LINE)

    def stack(self, x, y):
        """li pad to met2 at one point."""
        self.li_pad(x, y)
        self.mcon(x, y)
        self.via(x, y)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def label(self, metal, text, x1, y1, x2, y2):
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        where = db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))
        self.cell.shapes(self.layer(f"{metal}_label")).insert(db.Text(text, where))


def run(name, description, check, draw):
    """Command line of a drawing script: check the sizes, draw, and write the GDS only when nothing failed."""
    import argparse
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", nargs="?", default=str(root / f"build/gds/{name}.gds"))
    args = parser.parse_args()
    try:
        check()
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout)
    except LayoutError as problem:
        sys.exit(f"{name}.py: {problem}; nothing written")

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.cell.dbbox()
    print(f"{output}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
