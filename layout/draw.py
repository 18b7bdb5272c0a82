# Drawing helpers for the kit's PCells

import os
import shutil
import sys
import tempfile

import klayout.db as db

# Hand the kit's PCell code, which imports pya, the standalone module instead.
sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
# The kit writes each PCell module, preprocessed, to a fixed name in the temporary folder and
# deletes it again, so two layouts built at once race on that file. Give this run its own folder.
_PCELL_TMP = tempfile.mkdtemp(prefix="layout_pcell_")
_SHARED_TMP, tempfile.tempdir = tempfile.tempdir, _PCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    tempfile.tempdir = _SHARED_TMP
    shutil.rmtree(_PCELL_TMP, ignore_errors=True)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WIDTH = 0.4

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None


def start(name):
    """Open the top cell that every later shape goes into."""
    global top
    top = layout.create_cell(name)
    return top


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(metal, x1, x2, y, width=WIDTH):
    rect(METAL[metal], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(metal, x, y1, y2, width=WIDTH):
    rect(METAL[metal], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def inset(low, high, margin):
    """The span from low to high less margin at each end, kept at the Metal1 minimum width."""
    middle, half = (low + high) / 2, max((high - low) / 2 - margin, 0.08)
    return middle - half, middle + half


def via(level, x, y):
    """One cut from metal level to level + 1, with its landing pads."""
    if level == 5:
        square("TopVia1", x, y, 0.42)
        square("Metal5", x, y, 0.62)
        square("TopMetal1", x, y, 1.64)
        return
    square(f"Via{level}", x, y, 0.19)
    square(METAL[level], x, y, 0.32 if level == 1 else 0.4)
    square(METAL[level + 1], x, y, 0.4)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def label(metal, text, x, y):
    number = LAYER[METAL[metal]][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


class Mos:
    """A kit transistor, with its contact strips and gates located in its own frame."""

    def __init__(self, kind, x, y, w, l, ng=1, rotation=0):
        place(kind, x, y, rotation, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.trans = db.DCplxTrans(1, rotation, False, x, y)
        self.w, self.l, self.ng = w / ng, l, ng
        self.pitch = l + 0.38

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y

    def rect(self, layer, x1, y1, x2, y2):
        box = self.trans * db.DBox(x1, y1, x2, y2)
        rect(layer, box.left, box.bottom, box.right, box.top)

    def strip(self, index):
        return 0.15 + index * self.pitch

    def gate(self, index):
        return 0.34 + index * self.pitch + self.l / 2

    def gate_pad(self):
        """Poly bar across every gate end beyond the channel, with contacts and a Metal1 bar."""
        left, right = 0.34, 0.34 + (self.ng - 1) * self.pitch + self.l
        self.rect("GatPoly", left, self.w + 0.18, right, self.w + 0.70)
        self.rect("Metal1", left, self.w + 0.30, right, self.w + 0.62)
        for index in range(self.ng):
            count = int((self.l - 0.30) / 0.36 + 1e-9) + 1
            start = self.gate(index) - (count - 1) * 0.18
            for n in range(count):
                x, y = self.at(start + n * 0.36, self.w + 0.44)
                square("Cont", x, y, 0.16)

    def gate_point(self, index=0):
        return self.at(self.gate(index), self.w + 0.46)

    def strip_point(self, index, y=None):
        return self.at(self.strip(index), self.w / 2 if y is None else y)



def finish(path):
    """Write the cell and report its size."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}, {box.width():.1f} um x {box.height():.1f} um")
