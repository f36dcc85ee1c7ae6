import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import netlist
from ..blocks import module as block_module
from . import devices
from .router import Router, RoutingError
from .rules import GRID, LAYERS, rule

ROUTED_LAYERS = ("li1", "met1", "met2")
LABEL_LAYERS = ("met2", "met1")

# routing room around the devices, tried from the least
MARGINS = (0, 500, 1000, 2000)

# how many of the smallest floorplans are routed without room around them, and in all, before the search gives up
TRIES = 8
ALL_TRIES = 16

# most distance from any diffusion to a tap of its well or substrate, short of the kit's 15 um
LATCHUP = 14000

# a tap strip stops this far short of its section's width, room for its implant and well
STRIP_MARGIN = 2000

DIFFUSIONS = ("ndiff", "pdiff", "ntap", "ptap")
KINDS = DIFFUSIONS + ("poly", "polycon", "diffcon", "npc", "nsdm", "psdm", "lvtn", "gate", "lvtgate", "li1",
                      "nwell", "capm", "metal", "keep")
METALS = ("met2", "met3", "met4")


class LayoutError(RuntimeError):
    pass


@dataclass
class Placed:
    """A device in the block. Terminals in joined are wired already and only kept clear by the router; groups
    gives a terminal the pin group of metal that other devices share with it."""

    name: str
    device: devices.Device
    nets: dict
    dx: int
    dy: int
    orient: db.Trans = field(default_factory=db.Trans)
    joined: frozenset = frozenset()
    groups: dict = field(default_factory=dict)

    @property
    def trans(self):
        return db.Trans(db.Vector(self.dx, self.dy)) * self.orient

    def moved(self, box):
        return box.transformed(self.trans)

    @property
    def keepout(self):
        return self.moved(self.device.keepout)


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def _mos(layout, device, stack=None):
    return devices.mos(layout, device.type, nm(device.w), nm(device.l), max(device.fingers, device.units),
                       stack or device.stack, body=False, compact=True)


def terminals(spec):
    """Nets of every device's terminals as the netlist writer gives them, a stack's from its two ends."""
    lines = [line.split() for line in netlist.render(spec).splitlines() if line.startswith("X")]
    found = {}
    for name, device in spec.devices.items():
        own = [words for words in lines if re.fullmatch(rf"X{re.escape(name)}(_\d+)?", words[0])]
        if not own:
            raise LayoutError(f"{name} has no instance in the netlist")
        if device.is_mos:
            found[name] = {"d": own[0][1], "g": own[0][2], "s": own[-1][3], "b": own[0][4]}
        elif device.is_bjt:
            found[name] = {"c": own[0][1], "b": own[0][2], "e": own[0][3]}
        else:
            found[name] = {"top": own[0][1], "bottom": own[0][2]}
    return found


# spacing between shapes of two devices, by kind: (first, second, rule, width rule under which they may merge)

def _spacing_pairs():
    pairs = []

    def add(first, second, spacing, merge=None):
        value = rule(spacing) if isinstance(spacing, str) else spacing
        width = rule(merge) if merge else None
        pairs.append((first, second, value, width))
        if first != second:
            pairs.append((second, first, value, width))

    for i, first in enumerate(DIFFUSIONS):
        for second in DIFFUSIONS[i:]:
            add(first, second, "difftap.3")
    add("ndiff", "nwell", "difftap.9")
    add("ptap", "nwell", "difftap.11")
    add("poly", "poly", "poly.2")
    for kind in ("ndiff", "pdiff"):
        add("poly", kind, "poly.4")
    for kind in ("ntap", "ptap"):
        add("poly", kind, "poly.5")
    add("polycon", "polycon", "licon.2")
    add("polycon", "diffcon", "licon.2")
    add("diffcon", "diffcon", "licon.2")
    for kind in DIFFUSIONS:
        add("polycon", kind, "licon.14")
    add("polycon", "psdm", "licon.9")
    add("diffcon", "poly", "licon.11")
    add("npc", "npc", "npc.2")
    add("npc", "diffcon", "licon.4")
    add("nsdm", "nsdm", "nsdm.1", "nsdm.2")
    add("psdm", "psdm", "psdm.1", "psdm.2")
    add("nsdm", "psdm", 0)
    add("lvtn", "lvtn", "lvtn.2", "lvtn.1a")
    add("lvtn", "gate", "lvtn.3a")
    add("li1", "li1", "li.3")
    add("nwell", "nwell", "nwell.2a", "nwell.1")
    for kind in KINDS:
        add("capm", kind, 0)
        add("keep", kind, 0)
    return pairs


KIND = {kind: index for index, kind in enumerate(KINDS)}
NWELL = KIND["nwell"]
MERGED = ("nsdm", "psdm", "lvtn")


def _matrices():
    space = np.full((len(KINDS), len(KINDS)), -1, dtype=np.int64)
    width = np.full((len(KINDS), len(KINDS)), -1, dtype=np.int64)
    for first, second, spacing, merge in _spacing_pairs():
        space[KIND[first], KIND[second]] = spacing
        if merge is not None:
            width[KIND[first], KIND[second]] = merge
    return space, width


SPACE, WIDTH = _matrices()


class Shapes:
    """Boxes of several devices as rows of left, bottom, right, top, with their kinds and the tags of wells."""

    def __init__(self, boxes=None, kinds=None, tags=None):
        self.boxes = boxes if boxes is not None else np.zeros((0, 4), dtype=np.int64)
        self.kinds = kinds if kinds is not None else np.zeros(0, dtype=np.int64)
        self.tags = tags if tags is not None else np.zeros(0, dtype=object)
        self._extents = {}

    @classmethod
    def of(cls, typed, tag=None):
        boxes = [[box.left, box.bottom, box.right, box.top] for items in typed.values() for box in items]
        kinds = [KIND[kind] for kind, items in typed.items() for _ in items]
        tags = [tag if kind == NWELL else None for kind in kinds]
        return cls(np.array(boxes, dtype=np.int64).reshape(-1, 4), np.array(kinds, dtype=np.int64),
                   np.array(tags, dtype=object))

    def __len__(self):
        return len(self.kinds)

    def moved(self, dx, dy):
        return Shapes(self.boxes + np.array([dx, dy, dx, dy], dtype=np.int64), self.kinds, self.tags)

    def tagged(self, tag):
        tags = np.where(self.kinds == NWELL, tag, None).astype(object)
        return Shapes(self.boxes, self.kinds, tags)

    def joined(self, other):
        return Shapes(np.concatenate([self.boxes, other.boxes]), np.concatenate([self.kinds, other.kinds]),
                       np.concatenate([self.tags, other.tags]))

    def select(self, keep):
        return Shapes(self.boxes[keep], self.kinds[keep], self.tags[keep])

    def without(self, kind):
        return self.select(self.kinds != KIND[kind])

    def of_kind(self, kind):
        return self.boxes[self.kinds == KIND[kind]]

    def extent(self, kinds=None):
        if kinds not in self._extents:
            boxes = self.boxes if kinds is None else self.boxes[np.isin(self.kinds, [KIND[kind] for kind in kinds])]
            self._extents[kinds] = None if not len(boxes) else db.Box(
                int(boxes[:, 0].min()), int(boxes[:, 1].min()), int(boxes[:, 2].max()), int(boxes[:, 3].max()))
        return self._extents[kinds]


def shift(fixed, moving, axis, merge):
    """Least move of moving along axis (0 for x, 1 for y), away from fixed, that keeps every spacing.

    Pairs that may merge are left to fills where merge is set and they overlap across the move by at least
    their width; wells merge only with wells of the same tag, and there whatever merge says.
    """
    if not len(fixed) or not len(moving):
        return None
    low, high = (0, 2) if axis == 0 else (1, 3)

    # only boxes near the far side of fixed can set the move, unless those nearest move it a long way
    reach = int(SPACE.max())
    far = fixed.boxes[:, high]
    lowest = int(moving.boxes[:, low].min())
    near = far >= far.max() - 2 * reach
    first = _shift_all(fixed.select(near), moving, axis, merge)
    rest = ~near if first is None else ~near & (far > first + lowest - reach)
    if not rest.any():
        return first
    second = _shift_all(fixed.select(rest), moving, axis, merge)
    return first if second is None else second if first is None else max(first, second)


def _shift_all(fixed, moving, axis, merge):
    low, high = (0, 2) if axis == 0 else (1, 3)
    across_low, across_high = (1, 3) if axis == 0 else (0, 2)
    a, b = fixed.boxes, moving.boxes
    space = SPACE[fixed.kinds[:, None], moving.kinds[None, :]]
    gap = np.maximum(b[None, :, across_low] - a[:, None, across_high], a[:, None, across_low] - b[None, :, across_high])
    active = (space >= 0) & (gap < space)
    width = WIDTH[fixed.kinds[:, None], moving.kinds[None, :]]
    overlap = (width >= 0) & (-gap >= width) & active
    if overlap.any():
        wells = (fixed.kinds == NWELL)[:, None] & (moving.kinds == NWELL)[None, :]
        same = fixed.tags[:, None] == moving.tags[None, :]
        active &= ~(overlap & np.where(wells, same, merge))
    if not active.any():
        return None
    need = a[:, None, high] + space - b[None, :, low]
    return int(need[active].max())


@dataclass
class _Part:
    name: str
    device: devices.Device
    nets: dict
    flavor: str
    lvt: bool = False
    orient: db.Trans = field(default_factory=db.Trans)
    dx: int = 0
    dy: int = 0
    cache: dict = field(default_factory=dict, repr=False)
    joined: frozenset = frozenset()
    groups: dict = field(default_factory=dict)

    @property
    def local(self):
        key = (self.device.cell.cell_index(), str(self.orient), self.flavor, self.lvt)
        if key not in self.cache:
            self.cache[key] = _typed(self)
        return self.cache[key]

    def tagged(self, tag):
        key = (self.device.cell.cell_index(), str(self.orient), self.flavor, self.lvt, tag)
        if key not in self.cache:
            self.cache[key] = self.local.tagged(tag)
        return self.cache[key]

    @property
    def shapes(self):
        return self.local.moved(self.dx, self.dy)


def _typed(part):
    """The part's shapes by kind in its own orientation, with the well that a bodiless pfet needs."""
    shapes = part.device.shapes
    poly = shapes.get("poly", [])
    typed = {}

    def put(kind, box):
        typed.setdefault(kind, []).append(box.transformed(part.orient))

    # rows and arrays of contacts count as their outlines
    half = rule("licon.2") // 2
    for polygon in db.Region(shapes.get("licon", [])).sized(half).merged().each():
        box = polygon.bbox().enlarged(-half, -half)
        put("polycon" if any(box.overlaps(other) for other in poly) else "diffcon", box)

    # a mixed part, such as the pnp, takes the type of each diffusion from the implant over it
    p_type = part.flavor in ("p", "plate", "ntap")
    p_implant = db.Region(shapes.get("psdm", []))

    def is_p(box):
        return p_type if part.flavor != "mixed" else (db.Region(box) - p_implant).is_empty()

    for layer, boxes in shapes.items():
        for box in boxes:
            if layer == "diff":
                put("pdiff" if is_p(box) else "ndiff", box)
            elif layer == "tap":
                put("ntap" if is_p(box) else "ptap", box)
            elif layer == "licon":
                continue
            elif layer in KINDS:
                put(layer, box)
            elif layer in METALS:
                put("metal", box)

    gates = db.Region(poly) & db.Region(shapes.get("diff", []))
    for gate in gates.each():
        put("lvtgate" if part.lvt else "gate", gate.bbox())

    if part.flavor == "p" and "nwell" not in shapes:
        well = db.Box()
        for box in shapes.get("diff", []):
            well += box.enlarged(rule("difftap.8"), rule("difftap.8"))
        for box in shapes.get("lvtn", []):
            well += box.enlarged(rule("lvtn.10"), rule("lvtn.10"))
        put("nwell", devices.at_least(well, rule("nwell.1")))
    return Shapes.of(typed)


def grid_floor(value):
    return value // GRID * GRID


def grid_ceil(value):
    return -(-value // GRID) * GRID


class _Row:
    """Parts side by side from x = 0, the bottoms of their diffusions on y = 0, up to a width."""

    def __init__(self, width, tag=None):
        self.width = width
        self.tag = tag
        self.parts = []
        self.shapes = Shapes()
        self.block = self.shapes
        self.diffusion = None

    def _position(self, part):
        extent = part.local.extent()
        diffusion = part.local.extent(DIFFUSIONS)
        if not self.parts:
            return (grid_ceil(-extent.left), -diffusion.bottom) if extent.width() <= self.width else None

        # diffusions side by side keep their spacing, which rules out most parts without a full check
        if self.diffusion + rule("difftap.3") - diffusion.left + extent.right > self.width:
            return None
        dx = shift(self.shapes, part.tagged(self.tag).moved(0, -diffusion.bottom), 0, merge=True)
        start = self.parts[-1].dx + self.parts[-1].local.extent().left - extent.left
        dx = grid_ceil(max(dx if dx is not None else start, start))
        if dx + extent.right > self.width:
            return None
        return dx, -diffusion.bottom

    def fits(self, part):
        return self._position(part) is not None

    def add(self, part):
        position = self._position(part)
        if position is None:
            return False
        part.dx, part.dy = position
        self.parts.append(part)
        self.shapes = self.shapes.joined(part.shapes.tagged(self.tag))
        self.diffusion = max(self.diffusion or 0, part.dx + part.local.extent(DIFFUSIONS).right)
        self.block = _stripe(self) if self.tag else self.shapes
        return True


def _fill_stack(rows, make_row, make_part, name, device, nets):
    """Cut a stack into chained pieces that fill the rows' room, named as in the netlist from the drain."""
    def piece(first, count, number):
        last = first + count
        pins = {"d": nets["d"] if first == 0 else f"{name.lower()}_{first}", "g": nets["g"],
                "s": nets["s"] if last == device.stack else f"{name.lower()}_{last}", "b": nets["b"]}
        # every second piece is mirrored, so that its drain sits over the source of the piece before
        return make_part(name, device, pins, count, db.Trans.M90 if number % 2 else db.Trans.R0)

    made = []
    first = 0
    while first < device.stack:
        number = len(made)
        row = next((row for row in rows if row.fits(piece(first, 1, number))), None)
        if row is None:
            rows.append(make_row())
            row = rows[-1]
            if not row.fits(piece(first, 1, number)):
                raise LayoutError(f"one unit of {name} is wider than the block")
        low, high = 1, device.stack - first
        while low < high:
            middle = (low + high + 1) // 2
            low, high = (middle, high) if row.fits(piece(first, middle, number)) else (low, middle - 1)
        count = low
        part = piece(first, count, number)
        row.add(part)
        made.append(part)
        first += count
    if len(made) > 1:
        for number, part in enumerate(made, start=1):
            part.name = f"{name}:{number}"
    return made


def _fill(parts, stacks, width, tag, make_part, stacks_first):
    """Rows of one section: stacks cut to fill rows, the other parts first fit, tallest first."""
    rows = []

    def make_row():
        return _Row(width, tag)

    def put_parts():
        for part in sorted(parts, key=lambda part: (-part.local.extent(DIFFUSIONS).height(), part.name)):
            row = next((row for row in rows if row.fits(part)), None)
            if row is None:
                rows.append(make_row())
                row = rows[-1]
            if not row.add(part):
                raise LayoutError(f"{part.name} is wider than the block")

    if not stacks_first:
        put_parts()
    for name, device, nets in stacks:
        _fill_stack(rows, make_row, make_part, name, device, nets)
    if stacks_first:
        put_parts()
    return rows


class Macro:
    """Parts that a block's floorplan places as one, their wells joined into one of the tag.

    Without a tag every part keeps its wells apart, each tagged with the part's name, and keep lists boxes
    that no other section may overlap.
    """

    def __init__(self, parts, tag, keep=()):
        self.parts = parts
        shapes = Shapes()
        for part in parts:
            shapes = shapes.joined(part.shapes.tagged(tag if tag is not None else part.name))
        if tag is not None and shapes.extent(("nwell",)) is not None:
            shapes = shapes.without("nwell").joined(Shapes.of({"nwell": [shapes.extent(("nwell",))]}, tag))
        if keep:
            shapes = shapes.joined(Shapes.of({"keep": list(keep)}))
        self.shapes = shapes


def edge_points(box, step=1000):
    """Corners of the box and points along its edges, no further apart than step."""
    xs = np.linspace(box[0], box[2], max(2, int(-(-(box[2] - box[0]) // step)) + 1))
    ys = np.linspace(box[1], box[3], max(2, int(-(-(box[3] - box[1]) // step)) + 1))
    return [(x, y) for x in xs for y in (box[1], box[3])] + [(x, y) for y in ys for x in (box[0], box[2])]


def uncovered(points, taps):
    """The points further than LATCHUP from every tap."""
    if not points:
        return []
    if not taps:
        return list(points)
    at = np.array(points, dtype=float)
    boxes = np.array(taps, dtype=float)
    dx = np.maximum(np.maximum(boxes[None, :, 0] - at[:, None, 0], 0), at[:, None, 0] - boxes[None, :, 2])
    dy = np.maximum(np.maximum(boxes[None, :, 1] - at[:, None, 1], 0), at[:, None, 1] - boxes[None, :, 3])
    near = (dx * dx + dy * dy < float(LATCHUP) ** 2).any(axis=1)
    return [point for point, covered in zip(points, near) if not covered]


def _tapped(rows, make_tap, width, tag):
    """The rows with taps added until every diffusion lies within LATCHUP of one."""
    kind = "pdiff" if tag else "ndiff"
    count = 0
    most = (len(rows) + 2) * max(1, -(-width // LATCHUP))
    cache = {}
    while True:
        shapes = [row.block for row in rows]
        offsets = _assemble(shapes, cache)[0] if rows else []
        missing = _uncovered_rows(shapes, offsets, kind)
        if not missing:
            return rows
        if count >= most:
            raise LayoutError(f"no tap reaches within {LATCHUP / 1000} um of every diffusion")

        # the tap goes where it reaches most of what is missing, in a row of its own only where that reaches more
        tap = make_tap(count + 1)
        count += 1

        # a strip across a wide section is a row of its own, between the rows where it leaves least uncovered
        if tap.local.extent(DIFFUSIONS).width() > 2 * LATCHUP:
            row = _Row(width, tag)
            row.add(tap)
            rows.insert(min(range(len(rows) + 1), key=lambda index: _left_uncovered(rows, index, row, kind)), row)
            continue

        def reached(position, dy):
            box = tap.local.extent(DIFFUSIONS).moved(*position).moved(0, int(dy))
            return len(missing) - len(uncovered(missing, [(box.left, box.bottom, box.right, box.top)]))

        below = [index for index, dy in enumerate(offsets) if dy <= missing[0][1]]
        alone = below[-1] + 1 if below else 0
        best = (reached(_Row(width, tag)._position(tap), missing[0][1]), -1, None)
        for index, (row, dy) in enumerate(zip(rows, offsets)):
            position = row._position(tap)
            if position is not None:
                best = max(best, (reached(position, dy), 0, index))
        if best[2] is None:
            row = _Row(width, tag)
            row.add(tap)
            rows.insert(alone, row)
        else:
            rows[best[2]].add(tap)


def _uncovered_rows(shapes, offsets, kind):
    """The points of the rows' diffusions of kind that lie out of the reach of every tap of their well or substrate."""
    taps, points = [], []
    for block, dy in zip(shapes, offsets):
        moved = block.moved(0, dy)
        taps += [tuple(box) for box in moved.of_kind("ntap" if kind == "pdiff" else "ptap")]
        points += [point for box in moved.of_kind(kind) for point in edge_points(box)]
    return uncovered(points, taps)


def _left_uncovered(rows, index, row, kind):
    """How many points of the diffusions of kind lie out of a tap's reach with row inserted at index."""
    shapes = [item.block for item in rows[:index] + [row] + rows[index:]]
    return len(_uncovered_rows(shapes, _assemble(shapes)[0], kind))


def _stripe(row):
    """A p row's shapes with its wells joined into one across the whole width, so that rows of one well merge."""
    wells = row.shapes.extent(("nwell",))
    if wells is None:
        return row.shapes
    stripe = db.Box(min(0, wells.left), wells.bottom, max(row.width, wells.right), wells.top)
    return row.shapes.without("nwell").joined(Shapes.of({"nwell": [stripe]}, row.tag))


def _assemble(blocks, cache=None):
    """Offsets that stack the blocks' shapes from the bottom up as close as the rules allow.

    Only the last few blocks below one can hold it up, since each is at least a row high.
    """
    cache = {} if cache is None else cache
    offsets = []
    for j, shapes in enumerate(blocks):
        if j == 0:
            offsets.append(grid_ceil(-shapes.extent().bottom))
            continue
        dy = None
        for k in range(max(0, j - 3), j):
            key = (blocks[k], shapes)
            if key not in cache:
                cache[key] = shift(blocks[k], shapes, 1, merge=False)
            if cache[key] is not None:
                dy = offsets[k] + cache[key] if dy is None else max(dy, offsets[k] + cache[key])
        if dy is None:
            dy = offsets[j - 1] + blocks[j - 1].extent().top - shapes.extent().bottom
        offsets.append(grid_ceil(dy))
    extent = db.Box()
    for shapes, dy in zip(blocks, offsets):
        extent += shapes.extent().moved(0, dy)
    return offsets, extent


def _fills(owned):
    """Boxes that merge implants and lvtn of neighbouring devices closer than their spacing.

    owned lists each device's shapes; two boxes of one kind from different devices that face each other
    closer than the spacing, across a stretch of at least the layer's width, are joined by the box between.
    """
    found = []
    for kind in MERGED:
        spacing, width = SPACE[KIND[kind], KIND[kind]], WIDTH[KIND[kind], KIND[kind]]
        boxes = [(owner, box) for owner, shapes in enumerate(owned) for box in shapes.of_kind(kind)]
        for i, (owner, a) in enumerate(boxes):
            for other, b in boxes[i + 1:]:
                if owner == other:
                    continue
                for axis in (0, 1):
                    low, high = (0, 2) if axis == 0 else (1, 3)
                    across_low, across_high = (1, 3) if axis == 0 else (0, 2)
                    first, second = (a, b) if a[low] <= b[low] else (b, a)
                    gap = second[low] - first[high]
                    start = max(a[across_low], b[across_low])
                    end = min(a[across_high], b[across_high])
                    if 0 < gap < spacing and end - start >= width:
                        if axis == 0:
                            found.append((kind, db.Box(int(first[high]), int(start), int(second[low]), int(end))))
                        else:
                            found.append((kind, db.Box(int(start), int(first[high]), int(end), int(second[low]))))
    return found


@dataclass
class Plan:
    """A placed floorplan: devices, the wells and fills drawn around them, and its outline."""

    placed: list
    drawn: list
    outline: db.Box


def _realize(blocks, shapes, offsets):
    parts = []
    owned = []
    wells = {}
    for block, block_shapes, offset in zip(blocks, shapes, offsets):
        for part in block.parts:
            parts.append(Placed(part.name, part.device, part.nets, part.dx, part.dy + offset, part.orient,
                                part.joined, part.groups))
            owned.append(part.shapes.moved(0, offset))
        moved = block_shapes.moved(0, offset)
        for tag, box in zip(moved.tags[moved.kinds == NWELL], moved.of_kind("nwell")):
            well = db.Box(*map(int, box))
            wells[tag] = wells.get(tag, db.Box()) + well
    drawn = [("nwell", box) for box in wells.values()] + _fills(owned)
    outline = db.Box()
    for item in parts:
        outline += item.moved(item.device.cell.bbox())
    for _, box in drawn:
        outline += box
    return Plan(parts, drawn, outline)


class _Design:
    """The block's devices sorted for the floorplans: those of the block's own sections, the vdd pfets and the nfets.

    The block's floorplan module names the devices that its own sections place, and makes those sections.
    """

    def __init__(self, spec, layout, floorplan):
        self.spec = spec
        self.layout = layout
        self.nets = terminals(spec)
        self.cache = {}
        self.devices = {}
        self.floorplan = floorplan.Floorplan(spec, self.nets)
        self.p, self.n = [], []
        self.p_stacks, self.n_stacks = [], []
        self.p_well = self.n_body = None
        for name, device in spec.devices.items():
            if name in self.floorplan.placed:
                continue
            if not device.is_mos:
                raise LayoutError(f"{name} is a capacitor that the floorplan of {spec.name} does not place")
            nets = self.nets[name]
            pfet = device.type.startswith("pfet")
            if pfet:
                if self.p_well not in (None, nets["b"]):
                    raise LayoutError(f"{name} has its well on {nets['b']}, a third well the layout can't place")
                self.p_well = nets["b"]
            else:
                if self.n_body not in (None, nets["b"]):
                    raise LayoutError(f"{name} has its body on {nets['b']}, but the substrate is {self.n_body}")
                self.n_body = nets["b"]
            group = (self.p_stacks if pfet else self.n_stacks) if device.stack > 1 else (self.p if pfet else self.n)
            group.append(name)

    def part(self, name, device, nets, flavor, lvt=False, orient=db.Trans.R0):
        return _Part(name, device, nets, flavor, lvt, db.Trans(orient), cache=self.cache)

    def mos(self, name, orient=db.Trans.R0, count=None, nets=None):
        device = self.spec.devices[name]
        flavor = "p" if device.type.startswith("pfet") else "n"
        return self.part(name, self.device(name, count), nets or self.nets[name], flavor,
                         device.type.endswith("lvt"), orient)

    def turned(self, name, flat, width):
        """The part as drawn, or where flat is set turned to its least height; turned anyway where it is too wide."""
        drawn, turned = self.mos(name), self.mos(name, db.Trans.R90)
        lower = turned if turned.local.extent().height() < drawn.local.extent().height() else drawn
        chosen = lower if flat else drawn
        if chosen.local.extent().width() > width:
            chosen = turned if chosen is drawn else drawn
        return chosen

    def narrowest(self):
        """The least width that holds every part in one of its orientations, and one unit of every stack."""
        names = self.n + self.p
        widths = [min(self.mos(name).local.extent().width(), self.mos(name, db.Trans.R90).local.extent().width())
                  for name in names]
        widths += [self.mos(name, count=1).local.extent().width() for name in self.n_stacks + self.p_stacks]
        return max(widths, default=0)

    def tap(self, key, number, width=0):
        """A tap of the section's substrate or well; in a section wider than two tap reaches, a strip across it."""
        length = grid_floor(width - STRIP_MARGIN) if width > 2 * LATCHUP else 410
        if key == "n":
            device, net, flavor = devices.tap(self.layout, "p", 290, length), self.n_body, "ptap"
        else:
            device, net, flavor = devices.tap(self.layout, "n", 290, length), self.p_well, "ntap"
        return self.part(f"tap:{net}:{number}", device, {"b": net}, flavor)

    def macros(self, orient):
        return self.floorplan.macros(self, orient)

    def make_piece(self, name, device, nets, count, orient):
        return self.mos(name, orient, count, nets)

    def device(self, name, count):
        key = (name, count)
        if key not in self.devices:
            self.devices[key] = _mos(self.layout, self.spec.devices[name], count)
        return self.devices[key]

    def sections(self, width, flat, stacks_first):
        found = {}
        for key, names, stack_names, tag in (("n", self.n, self.n_stacks, None),
                                             ("p", self.p, self.p_stacks, self.p_well)):
            parts = [self.turned(name, flat, width) for name in names]
            stacks = [(name, self.spec.devices[name], self.nets[name]) for name in stack_names]
            rows = _fill(parts, stacks, width, tag, self.make_piece, stacks_first)
            found[key] = _tapped(rows, lambda number, key=key: self.tap(key, number, width), width, tag)
        return found


def _plans(design):
    """Every floorplan tried, each with its area, smallest first."""
    found = []
    narrowest = design.narrowest()
    floorplan = design.floorplan
    for orient in floorplan.orients:
        macros = design.macros(db.Trans(orient))
        least = max([macro.shapes.extent().width() for macro in macros.values()] + [narrowest])
        for flat in (False, True):
            for stacks_first in (True, False):
                for width in range(least, least + 6001, 250):
                    try:
                        sections = design.sections(width, flat, stacks_first)
                    except LayoutError:
                        continue
                    shapes = {key: [macro.shapes] for key, macro in macros.items()}
                    shapes.update(n=[row.block for row in sections["n"]], p=[row.block for row in sections["p"]])
                    blocks = {key: [macro] for key, macro in macros.items()}
                    blocks.update(n=sections["n"], p=sections["p"])
                    cache = {}
                    for order in floorplan.orders:
                        sequence = [shape for key in order for shape in shapes[key]]
                        offsets, extent = _assemble(sequence, cache)
                        label = f"{order}, {width} nm wide, {'flat' if flat else 'upright'}, " \
                                f"{'stacks first' if stacks_first else 'stacks last'}, {floorplan.label} {orient}"
                        found.append((extent.width(), extent.height(), label,
                                      [block for key in order for block in blocks[key]], sequence, offsets))
    found.sort(key=lambda item: (item[0] * item[1], item[2]))
    return found


def _keep_out(placed):
    """Obstacles that keep li1 and met1 off capm; the router keeps its spacing from them as from any shape."""
    return [(layer, item.moved(box)) for item in placed for box in item.device.shapes.get("capm", ())
            for layer in ("li1", "met1")]


def _outline(items):
    box = db.Box()
    for item in items:
        box += item.keepout
    return box


def _route(layout, placed, area=None, keep_out=()):
    router = Router(area if area is not None else _outline(placed))
    for layer, box in keep_out:
        router.block(layer, box)

    # a device drawn as several instances of one name, such as a cross-quad, has pin groups of each instance
    for index, item in enumerate(placed):
        for terminal, shapes in item.device.pins.items():
            net = item.nets.get(terminal)
            if net is None:
                raise LayoutError(f"{item.name} has no net for its terminal {terminal}")
            for layer in ROUTED_LAYERS:
                boxes = [item.moved(box) for pin_layer, box in shapes if pin_layer == layer]
                if terminal in item.joined:
                    for box in boxes:
                        router.block(layer, box, net)
                    continue
                for number, group in enumerate(_touching(boxes)):
                    key = item.groups.get(terminal, (index, item.name, terminal, number))
                    for box in group:
                        router.pin(net, layer, box, key)
        _check_all_pins(layout, item)

    return router.route()


def _touching(boxes):
    """The boxes in groups that touch or overlap."""
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(box.touches(other) for other in group)]
        merged = [box] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def _check_all_pins(layout, item):
    """The router sees a device only through its pins, so every other routing-layer shape would go unseen."""
    for layer in ROUTED_LAYERS:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        drawn = db.Region(item.device.cell.begin_shapes_rec(index))
        pins = db.Region()
        for shapes in item.device.pins.values():
            for pin_layer, box in shapes:
                if pin_layer == layer:
                    pins.insert(box)
        if not (drawn - pins).is_empty():
            raise LayoutError(f"{item.name} has {layer} metal outside its pins")


def _label(layout, top, routes, ports):
    for port in ports:
        shapes = []
        for layer in LABEL_LAYERS:
            shapes += [(layer, box) for net, box in routes.shapes.get(layer, []) if net == port]
            if shapes:
                break
        if not shapes:
            raise LayoutError(f"port {port} has no routed metal to carry its label")
        layer, box = max(shapes, key=lambda item: (item[1].area(), item[1].left, item[1].bottom))
        top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])).insert(box)
        text = db.Text(port, db.Trans(box.center().x, box.center().y))
        top.shapes(layout.layer(*LAYERS[f"{layer}.label"])).insert(text)


def _insert(top, item):
    for value in (item.dx, item.dy):
        if value % GRID:
            raise LayoutError(f"{item.name} is placed off the {GRID} nm grid")
    array = db.CellInstArray(item.device.cell.cell_index(), item.trans)
    top.insert(array, top.layout().properties_id([[1, item.name]]))


def plan(spec, layout):
    """The smallest floorplan that routes, with its routes."""
    design = _Design(spec, layout, block_module(spec.name, "floorplan"))
    tries = []
    for width, height, label, blocks, shapes, offsets in _plans(design):
        for margin in MARGINS:
            tries.append(((width + 2 * margin) * (height + 2 * margin), margin, label, blocks, shapes, offsets))
    tries.sort(key=lambda item: item[:3])
    if not tries:
        raise LayoutError("no floorplan holds the devices")

    failed = []
    tight = [item for item in tries if item[1] == 0][:TRIES]
    tries = sorted(tight + [item for item in tries if item[1] > 0], key=lambda item: item[:3])[:ALL_TRIES]
    for _, margin, label, blocks, shapes, offsets in tries:
        found = _realize(blocks, shapes, offsets)
        area = found.outline.enlarged(margin, margin)
        try:
            routes = _route(layout, found.placed, area, _keep_out(found.placed))
        except RoutingError as error:
            failed.append(f"{label}, {margin} nm margin: {', '.join(error.nets)}")
            continue
        return found, routes
    raise LayoutError("routing failed in every floorplan tried: " + "; ".join(failed))


def build(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.name)

    found, routes = plan(spec, layout)
    for item in found.placed:
        _insert(top, item)
    for layer, box in found.drawn:
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    routes.draw(layout, top)
    _label(layout, top, routes, spec.ports)

    # cells drawn only to try a floorplan are not part of the block
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return layout, top


def write(spec, out_dir="build/gds"):
    layout, top = build(spec)
    out = Path(out_dir) / f"{spec.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
