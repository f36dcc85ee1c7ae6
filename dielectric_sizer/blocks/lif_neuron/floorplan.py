import klayout.db as db

from ...layout import block as placer
from ...layout import devices
from ...layout.block import DIFFUSIONS, LATCHUP, LayoutError, nm
from ...layout.router import via_pad
from ...layout.rules import rule
from . import PLATE_MARGIN

PLATE = "C_k"
MIM = "C_mem"

# floorplans, each a sequence of sections from the bottom: k is the plate with C_mem on it and the pfets of its
# well beside it, p the pfets of the vdd well, n the nfets
ORDERS = ("pnk", "npk", "knp", "kpn", "nkp", "pkn")


class Floorplan:
    """Section k of the neuron: C_k with C_mem centred on its gate and the pfets of its well beside it."""

    orders = ORDERS
    orients = (db.Trans.R0, db.Trans.R90)
    # the search's messages name each floorplan by the turn of the plate
    label = "plate"

    def __init__(self, spec, nets):
        well = nets[PLATE]["b"]
        self.sides = []
        for name, device in spec.devices.items():
            if name in (PLATE, MIM) or not device.is_mos:
                continue
            if device.type.startswith("pfet") and nets[name]["b"] == well:
                if device.stack > 1:
                    raise LayoutError(f"{name} is a stack on the well of {PLATE}, which the layout can't place")
                self.sides.append(name)
        self.placed = {PLATE, MIM, *self.sides}

    def macros(self, design, orient):
        sides = [design.mos(name, db.Trans.R90) for name in self.sides]
        well = design.nets[PLATE]["b"]

        def make_tap():
            return design.part(f"tap:{well}", devices.tap(design.layout, "n", 290, 410), {"b": well}, "ntap")

        return {"k": _macro(design.layout, design.spec, design.nets, design.part, sides, make_tap, orient)}


def _fit_mim(layout, spec, plate):
    """C_mem's device, orientation and offset on the plate's gate, or LayoutError where it does not fit."""
    shapes = plate.device.shapes
    gate = (db.Region(shapes["poly"]) & db.Region(shapes["diff"]) & db.Region(shapes["nwell"])).bbox()
    margin = nm(PLATE_MARGIN)
    inner = gate.enlarged(-margin, -margin)
    size = spec.devices[MIM]
    w, l = nm(size.w), nm(size.l)
    for orient, (across, along) in ((db.Trans.R0, (w, l)), (db.Trans.R90, (l, w))):
        if across <= inner.width() and along <= inner.height():
            device = devices.mim(layout, w, l)
            capm = db.Box(0, 0, w, l).transformed(db.Trans(orient))
            dx = placer.grid_floor(inner.center().x - across // 2) - capm.left
            dy = placer.grid_floor(inner.center().y - along // 2) - capm.bottom
            return device, db.Trans(orient), dx, dy
    plate_size = spec.devices[PLATE]
    raise LayoutError(f"{MIM} of {size.w} by {size.l} um does not fit on the plate {PLATE} of {plate_size.l} by "
                      f"{plate_size.w} um with {PLATE_MARGIN} um to spare on every side")


def _macro(layout, spec, nets, make_part, sides, make_tap, orient):
    plate_nets = nets[PLATE]
    if not plate_nets["d"] == plate_nets["s"] == plate_nets["b"]:
        raise LayoutError(f"the plate {PLATE} joins its drain, source and body, but the netlist gives them apart")
    size = spec.devices[PLATE]

    # the plate's contacts beside its side column lie far enough out that a via on them clears capm
    reach = via_pad("met1") // 2 + rule("m1.2") - nm(PLATE_MARGIN)
    plate = make_part(PLATE, devices.plate(layout, nm(size.w), nm(size.l), reach),
                      {"s": plate_nets["s"], "g": plate_nets["g"]}, "plate")
    device, mim_orient, dx, dy = _fit_mim(layout, spec, plate)
    mim = make_part(MIM, device, nets[MIM], "mim", orient=mim_orient)
    mim.dx, mim.dy = dx, dy
    parts = [plate, mim]

    # pfets on the plate's well go up its side from the bottom, and the well's tap as near its middle as they leave
    tag = plate_nets["b"]
    fixed = plate.shapes.tagged(tag).joined(mim.shapes.tagged(tag))
    middle = plate.local.extent(DIFFUSIONS).center().y
    column = placer.Shapes()
    tap = make_tap()
    for part in sides + [tap]:
        diffusion = part.local.extent(DIFFUSIONS)
        part.dy = -diffusion.bottom if part is not tap else placer.grid_floor(middle - diffusion.center().y)
        part.dx = placer.grid_ceil(placer.shift(fixed, part.tagged(tag).moved(0, part.dy), 0, merge=True))
        lift = placer.shift(column, part.shapes.tagged(tag), 1, merge=True)
        if lift is not None and lift > 0:
            part.dy += placer.grid_ceil(lift)
            part.dx = placer.grid_ceil(placer.shift(fixed, part.tagged(tag).moved(0, part.dy), 0, merge=True))
        column = column.joined(part.shapes.tagged(tag))
        parts.append(part)

    taps = [tuple(box) for box in tap.shapes.of_kind("ntap")]
    points = [point for part in parts for box in part.shapes.of_kind("pdiff") for point in placer.edge_points(box)]
    if placer.uncovered(points, taps):
        raise LayoutError(f"the tap beside {PLATE} does not reach within {LATCHUP / 1000} um of all its diffusion")

    for part in parts:
        part.orient = orient * part.orient
        moved = orient * db.Point(part.dx, part.dy)
        part.dx, part.dy = moved.x, moved.y
    left = min(part.shapes.extent().left for part in parts)
    for part in parts:
        part.dx -= left
    return placer.Macro(parts, tag)
