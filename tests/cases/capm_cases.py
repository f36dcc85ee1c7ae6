"""Small layouts for the capm.10 check, written as GDS by the tests; boxes in um, capm at (0, 0) to (10, 10)."""
import klayout.db as db

from dielectric_sizer.layout.rules import LAYERS

STEP = 0.005
CAPM = (0.0, 0.0, 10.0, 10.0)
PLATE_LAYERS = ("nwell", "diff", "poly")


def write(path, shapes, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for left, bottom, right, top_ in boxes:
            cell.shapes(index).insert(db.DBox(left, bottom, right, top_))
    layout.write(str(path))
    return path


def with_capm(**shapes):
    return {"capm": [CAPM], **{name: list(boxes) for name, boxes in shapes.items()}}


def device_under():
    """A transistor wholly under capm: four edges each of diff, poly and li1, so 12 markers by hand."""
    return with_capm(diff=[(2.0, 2.0, 4.0, 3.0)], poly=[(2.8, 1.5, 3.2, 3.5)], li1=[(2.1, 2.1, 2.5, 2.9)])


def wire_across():
    """A met1 wire across capm from left to right: its top and bottom edges inside, so 2 markers."""
    return with_capm(met1=[(-2.0, 4.0, 12.0, 5.0)])


def wire_to(side, reach):
    """A met1 wire that comes up to capm from side and ends reach um inside its edge (outside where negative)."""
    low, high = CAPM[0], CAPM[2]
    boxes = {
        "left": (low - 5.0, 4.0, low + reach, 5.0),
        "right": (high - reach, 4.0, high + 5.0, 5.0),
        "bottom": (4.0, low - 5.0, 5.0, low + reach),
        "top": (4.0, high - reach, 5.0, high + 5.0),
    }
    return with_capm(met1=[boxes[side]])


def plate(spare, short=None, side=None):
    """nwell, diff and poly over capm with spare um on every side, one layer short by a grid step on one side."""
    shapes = with_capm()
    for name in PLATE_LAYERS:
        left, bottom, right, top = CAPM[0] - spare, CAPM[1] - spare, CAPM[2] + spare, CAPM[3] + spare
        if name == short:
            cut = spare + STEP
            left += cut if side == "left" else 0.0
            right -= cut if side == "right" else 0.0
            bottom += cut if side == "bottom" else 0.0
            top -= cut if side == "top" else 0.0
        shapes[name] = [(left, bottom, right, top)]
    return shapes
