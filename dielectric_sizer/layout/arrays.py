from dataclasses import dataclass

import klayout.db as db

from . import devices
from .rules import GRID, LAYERS, on_grid, rule


@dataclass
class Segment:
    """One resistor segment of the netlist: its instance name and the nets at its two ends, in chain order."""

    name: str
    first: str
    last: str


def interleave(count):
    """Columns of two chains of count segments each, in the pattern A B B A, whose centroids coincide."""
    if count % 2:
        raise ValueError(f"an A B B A interleave needs an even number of segments in each half, not {count}")
    upper, lower = [], []
    for block in range(count // 2):
        start = 4 * block
        upper += [start, start + 3]
        lower += [start + 1, start + 2]
    return upper, lower


class Wires:
    """Links between segment heads, each a cell of li1, or of li1 stubs and a met1 bar with their mcons."""

    def __init__(self, layout):
        self.layout = layout
        self.count = 0

    def li1(self, box):
        return self._cell({"li1": [box]}, {"li1": [box]})

    def bar(self, left_pad, right_pad, y, outward):
        """Li1 stubs from two head pads out to level y, an mcon at the end of each, and a met1 bar between.

        outward is 1 for heads at the top and -1 at the bottom; y is the level's near edge of the mcons.
        """
        cut = rule("ct.1_a")
        grow = rule("m1.5")
        stubs, cuts = [], []
        for pad in (left_pad, right_pad):
            x = _grid(pad.center().x - cut // 2)
            near, far = (pad.top, y + cut) if outward > 0 else (y - cut, pad.bottom)
            low, high = min(near, far), max(near, far)
            stubs.append(db.Box(pad.left, min(low, pad.bottom), pad.right, max(high, pad.top)))
            cut_y = y if outward > 0 else y - cut
            cuts.append(db.Box(x, cut_y, x + cut, cut_y + cut))
        # the mcons sit 60 nm inside the bar on every side, which covers m1.5 and keeps other cuts at ct.2
        bar = (cuts[0] + cuts[1]).enlarged(grow, grow)
        return self._cell({"li1": stubs, "met1": [bar], "mcon": cuts}, {"li1": stubs, "met1": [bar]})

    def fill(self, shapes):
        """A cell of implant and marker boxes, without pins."""
        return self._cell(shapes, {})

    def _cell(self, shapes, pins):
        self.count += 1
        cell = self.layout.create_cell(f"wire_{id(self)}_{self.count}")
        for kind, boxes in shapes.items():
            index = self.layout.layer(*LAYERS[kind])
            region = db.Region()
            for box in boxes:
                region.insert(box)
            cell.shapes(index).insert(region if kind == "mcon" else region.merged())
        terminals = [(layer, box) for layer, boxes in pins.items() for box in boxes]
        return devices.Device(cell, {"w": terminals} if terminals else {}, db.Box(), [], dict(shapes))


FILLED = ("urpm", "psdm", "npc")


def _grid(value):
    return value // GRID * GRID


def level_pitch():
    """Distance between the levels of met1 bars beyond the heads, one level a chain."""
    return on_grid(rule("ct.1_a") + 2 * rule("m1.5") + rule("m1.2"))


def resistor_array(make_part, layout, unit, pitch, chains, dummy_net, name, shared):
    """Parts of one row of equal segments: two dummies, the chains in their columns, two dummies, and the links.

    chains is a list of (columns, segments): segment k of a chain stands in column columns[k], columns
    counted from the first after the two dummies. A chain runs up its even segments and down its odd ones,
    so consecutive segments meet at the top after an even one and at the bottom after an odd one. Two
    neighbouring columns are joined on li1 between their heads. Other links leave both heads on li1 stubs
    to a level of the chain's own beyond the heads, where a met1 bar joins them, so the links of different
    chains cross only as li1 under met1. A net that only the chain itself uses, and none of the nets in
    shared, is wired here and hidden from the router.

    Returns the parts and the extent of the links beyond the heads, as (bottom, top) in the array's coordinates.
    """
    wires = Wires(layout)
    parts = []
    used = {}
    for _, segments in chains:
        for segment in segments:
            for net in (segment.first, segment.last):
                used[net] = used.get(net, 0) + 1

    pads = {end: unit.pins[end][0][1] for end in ("a", "b")}
    width = max(max(columns) for columns, _ in chains) + 1
    gap = rule("li.3") + rule("li.1")
    reach = [pads["a"].bottom, pads["b"].top]

    def head(column, end):
        return pads[end].moved((column + 2) * pitch, 0)

    def place(part, column):
        part.dx = (column + 2) * pitch
        parts.append(part)
        return part

    # dummies, two at each end, their heads joined in pairs so that each pair gives one pin at each end
    for side, columns in (("left", (-2, -1)), ("right", (width, width + 1))):
        for number, column in enumerate(columns):
            place(make_part(f"dummy:{name}:{side}:{number}", unit, {"a": dummy_net, "b": dummy_net}, "res"), column)
        for end in ("a", "b"):
            link = wires.li1(head(columns[0], end) + head(columns[1], end))
            parts.append(make_part(f"link:{name}:{side}:{end}", link, {"w": dummy_net}, "wire"))

    # implants and urpm merged over the whole row, because single segments at this pitch break npc.2
    fills = {}
    for layer in FILLED:
        outline = db.Box()
        for box in unit.shapes[layer]:
            outline += box
        fills[layer] = [outline + outline.moved((width + 3) * pitch, 0)]
    parts.append(make_part(f"fill:{name}", wires.fill(fills), {}, "res"))

    taken = set()
    for level, (columns, segments) in enumerate(chains):
        if len(columns) != len(segments):
            raise ValueError(f"{len(columns)} columns for {len(segments)} segments of {segments[0].name}")
        if taken & set(columns):
            raise ValueError(f"the chain of {segments[0].name} takes columns that another chain has")
        taken |= set(columns)
        ends = (segments[0].first, segments[-1].last)
        placed = []
        for k, (column, segment) in enumerate(zip(columns, segments)):
            up = k % 2 == 0
            nets = {"a": segment.first, "b": segment.last} if up else {"a": segment.last, "b": segment.first}
            placed.append(place(make_part(segment.name, unit, nets, "res"), column))

        for k in range(len(segments) - 1):
            net = segments[k].last
            end = "b" if k % 2 == 0 else "a"
            left, right = sorted((columns[k], columns[k + 1]))
            if right - left == 1:
                link = wires.li1(head(left, end) + head(right, end))
            else:
                outward = 1 if end == "b" else -1
                edge = pads[end].top if outward > 0 else pads[end].bottom
                y = edge + outward * (gap + level * level_pitch())
                link = wires.bar(head(left, end), head(right, end), y, outward)
                cell = link.cell.bbox()
                reach = [min(reach[0], cell.bottom), max(reach[1], cell.top)]
            inner = used.get(net, 0) == 2 and net not in ends and net not in shared
            part = make_part(f"link:{segments[k].name}", link, {"w": net}, "wire")
            parts.append(part)
            if inner:
                part.joined = frozenset({"w"})
                for item in (placed[k], placed[k + 1]):
                    item.joined = item.joined | {end}
    return parts, tuple(reach)
