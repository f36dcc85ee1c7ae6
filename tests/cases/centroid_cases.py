"""Small layouts for the common-centroid check, written as GDS by the tests; sizes and places in um."""
from collections import namedtuple

import klayout.db as db

from dielectric_sizer.layout.rules import LAYERS

PITCH = 1.5
UNIT = (1.0, 1.0)
ORIGIN = (5.0, 5.0)

# an instance of a unit cell that is one box from its origin to size, with property 1 = name unless name is None
Unit = namedtuple("Unit", "name x y size orient", defaults=(UNIT, db.DTrans.R0))

# the box of a 2 by 1 um unit placed at the origin in each orientation, worked out by hand as (left, bottom,
# right, top)
TURNED = {
    "r0": (0.0, 0.0, 2.0, 1.0),
    "r90": (-1.0, 0.0, 0.0, 2.0),
    "r180": (-2.0, -1.0, 0.0, 0.0),
    "r270": (0.0, -2.0, 1.0, 0.0),
    "m0": (0.0, -1.0, 2.0, 0.0),
    "m45": (0.0, 0.0, 1.0, 2.0),
    "m90": (-2.0, 0.0, 0.0, 1.0),
    "m135": (-1.0, -2.0, 0.0, 0.0),
}


def write(path, units, top="case", second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    layer = layout.layer(*LAYERS["met1"])
    cells = {}
    for unit in units:
        width, height = unit.size
        if unit.size not in cells:
            cells[unit.size] = layout.create_cell(f"unit_{width:g}x{height:g}")
            if width * height:
                cells[unit.size].shapes(layer).insert(db.DBox(0.0, 0.0, width, height))
        array = db.DCellInstArray(cells[unit.size].cell_index(), db.DTrans(unit.orient, unit.x, unit.y))
        if unit.name is None:
            cell.insert(array)
        else:
            cell.insert(array, layout.properties_id([[1, unit.name]]))
    if second_top:
        layout.create_cell(f"{top}_other")
    layout.write(str(path))
    return path


def row(names, x=0.0, y=0.0):
    """Units side by side at the pitch, with a dummy at either end."""
    units = [Unit(f"dummy:{x}:{y}:left", x - PITCH, y)]
    units += [Unit(name, x + i * PITCH, y) for i, name in enumerate(names)]
    return units + [Unit(f"dummy:{x}:{y}:right", x + len(names) * PITCH, y)]


def cross_quad(first="M_c1", second="M_c2", shift=(0, 0), x=0.0):
    """Four units as AB over BA, the second group moved by shift in nm, so its centroid moves by exactly shift."""
    units = row([f"{first}_1", f"{second}_1"], x) + row([f"{second}_2", f"{first}_2"], x, PITCH)
    dx, dy = shift[0] / 1000, shift[1] / 1000
    return [unit._replace(x=unit.x + dx, y=unit.y + dy) if unit.name.startswith(second) else unit
            for unit in units]


def interleave():
    """ABBA ABBA of eight segments of a divider, R_top against R_bot and the unsegmented R_sw."""
    return row(["R_top_1", "R_bot_1", "R_bot_2", "R_top_2", "R_top_3", "R_bot_3", "R_sw", "R_top_4"])


def two_pairs(shift):
    """A matched cross quad of M_c1 and M_c2, and beside it one of M_d1 and M_d2 with M_d2 moved by shift."""
    return cross_quad() + cross_quad("M_d1", "M_d2", shift, x=10.0)


def weighted():
    """R_top as a 3 by 1 um unit at (0, 0) and a 1 by 1 um unit at (4, 0), R_bot as two 1 by 1 um units above and
    below; weighted by area R_top's centroid is (2.25, 0.5) um, on R_bot's, but its plain mean is (3.0, 0.5) um."""
    return [
        Unit("R_top_1", 0.0, 0.0, (3.0, 1.0)),
        Unit("R_top_2", 4.0, 0.0),
        Unit("R_bot_1", 1.75, 1.5),
        Unit("R_bot_2", 1.75, -1.5),
    ]


def hand():
    """M_a as 1 by 1 um at x = 0 and 2 by 1 um at x = 3 um, M_b as 1 by 1 um at (2.5, 2.0) um."""
    return [Unit("M_a_1", 0.0, 0.0), Unit("M_a_2", 3.0, 0.0, (2.0, 1.0)), Unit("M_b", 2.5, 2.0)]


def turned(orient):
    """M_a as a 2 by 1 um unit at ORIGIN in orient, M_b as a plain box over the same place as worked out by hand."""
    left, bottom, right, top = TURNED[orient]
    x, y = ORIGIN
    return [
        Unit("M_a", x, y, (2.0, 1.0), getattr(db.DTrans, orient.upper())),
        Unit("M_b", x + left, y + bottom, (right - left, top - bottom)),
    ]


def unnamed():
    """A matched cross quad with one more unit that carries no property 1."""
    return cross_quad() + [Unit(None, 0.0, 3 * PITCH)]


def no_area():
    """M_a as an empty cell, M_b as a plain unit."""
    return [Unit("M_a", 0.0, 0.0, (0.0, 0.0)), Unit("M_b", PITCH, 0.0)]
