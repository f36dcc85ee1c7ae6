import re
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from dielectric_sizer import netlist
from dielectric_sizer.blocks.brownout import floorplan
from dielectric_sizer.layout import arrays, bipolar, block, resistor
from dielectric_sizer.layout.rules import rule

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import arrays_cases as cases  # noqa: E402
from monitor_cases import monitor  # noqa: E402

ARRAYS = {
    "divider": ("R_top", "R_bot", "R_sw"),
    "core": ("R_2a", "R_2b", "R_3", "R_1", "R_at", "R_ct"),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def make_part(name, device, nets, flavor):
    return block._Part(name, device, nets, flavor)


def moved(part, boxes):
    return [box.moved(part.dx, part.dy) for box in boxes]


def shapes(part, layer):
    return moved(part, part.device.shapes.get(layer, []))


def pad(part, terminal):
    (layer, box), = part.device.pins[terminal]
    assert layer == "li1"
    return box.moved(part.dx, part.dy)


def distance(first, second):
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def apart(boxes, spacing):
    """Pairs of boxes of different nets closer than spacing."""
    return [(a, b) for i, (net_a, a) in enumerate(boxes) for net_b, b in boxes[i + 1:]
            if net_a != net_b and distance(a, b) < spacing]


# interleave

@pytest.mark.parametrize("count", [2, 4, 6, 14, 22])
def test_interleave_halves_share_a_centroid(count):
    upper, lower = arrays.interleave(count)
    assert len(upper) == len(lower) == count
    assert not set(upper) & set(lower)
    assert sorted(upper + lower) == list(range(2 * count))
    assert Fraction(sum(upper), count) == Fraction(sum(lower), count)


@pytest.mark.parametrize("count", [1, 3, 13])
def test_interleave_of_odd_count_is_refused(count):
    with pytest.raises(ValueError, match="even"):
        arrays.interleave(count)


# synthetic row

class Row:
    def __init__(self, chains, name="row"):
        self.layout = new_layout()
        self.unit = resistor.resistor(self.layout, cases.W, cases.L)
        self.pitch = resistor.array_pitch(cases.W)
        self.chains = chains
        self.name = name
        found, self.reach = arrays.resistor_array(make_part, self.layout, self.unit, self.pitch, chains,
                                                  cases.DUMMY, name, cases.SHARED)
        self.parts = {part.name: part for part in found}
        assert len(self.parts) == len(found)
        self.width = max(max(columns) for columns, _ in chains) + 1

    def segments(self):
        return [self.parts[segment.name] for _, segments in self.chains for segment in segments]

    def dummies(self):
        return [part for name, part in self.parts.items() if name.startswith("dummy:")]

    def links(self):
        """Each link between consecutive segments as (part, net, end, first column, second column, first, second)."""
        found = []
        for columns, segments in self.chains:
            for k in range(len(segments) - 1):
                end = "b" if k % 2 == 0 else "a"
                link = self.parts[f"link:{segments[k].name}"]
                found.append((link, segments[k].last, end, columns[k], columns[k + 1], segments[k], segments[k + 1]))
        return found


@pytest.fixture(scope="module")
def divider():
    return Row(cases.divider())


@pytest.fixture(scope="module")
def crossing():
    return Row(cases.crossing())


def test_segments_stand_in_their_columns(divider):
    for columns, segments in divider.chains:
        for k, (column, segment) in enumerate(zip(columns, segments)):
            part = divider.parts[segment.name]
            assert (part.dx, part.dy) == ((column + 2) * divider.pitch, 0)
            assert part.device is divider.unit
            up = k % 2 == 0
            assert part.nets == ({"a": segment.first, "b": segment.last} if up
                                 else {"a": segment.last, "b": segment.first})


def test_dummies_stand_two_at_each_end(divider):
    dummies = divider.dummies()
    pitch, width = divider.pitch, divider.width
    assert sorted(part.dx for part in dummies) == [0, pitch, (width + 2) * pitch, (width + 3) * pitch]
    for part in dummies:
        assert part.dy == 0
        assert part.device is divider.unit
        assert part.nets == {"a": cases.DUMMY, "b": cases.DUMMY}


def test_consecutive_segments_are_linked_at_alternate_ends(divider):
    links = divider.links()
    assert len(links) == sum(len(segments) - 1 for _, segments in divider.chains)
    for link, net, end, _, _, first, second in links:
        assert link.nets == {"w": net}
        li1 = db.Region(shapes(link, "li1"))
        for segment in (first, second):
            part = divider.parts[segment.name]
            assert part.nets[end] == net
            assert not li1.interacting(db.Region(pad(part, end))).is_empty(), (link.name, segment.name)
            other = "a" if end == "b" else "b"
            assert li1.interacting(db.Region(pad(part, other))).is_empty(), (link.name, segment.name)


def test_neighbour_links_are_li1_and_others_met1_bars(divider):
    heads = {end: pad(divider.parts[cases.UPPER[0].name], end) for end in ("a", "b")}
    kinds = set()
    for link, _, end, left, right, _, _ in divider.links():
        layers = {layer for layer, boxes in link.device.shapes.items() if boxes}
        if abs(right - left) == 1:
            kinds.add("li1")
            assert layers == {"li1"}, link.name
            assert len(shapes(link, "li1")) == 1
            continue
        kinds.add("bar")
        assert layers == {"li1", "mcon", "met1"}, link.name
        stubs, cuts, (bar,) = shapes(link, "li1"), shapes(link, "mcon"), shapes(link, "met1")
        assert len(stubs) == 2 and len(cuts) == 2
        inner = bar.enlarged(-rule("m1.5"), -rule("m1.5"))
        for cut in cuts:
            assert inner.contains(cut.p1) and inner.contains(cut.p2)
            assert any(stub.contains(cut.p1) and stub.contains(cut.p2) for stub in stubs)
        if end == "b":
            assert bar.bottom > heads["b"].top
        else:
            assert bar.top < heads["a"].bottom
    assert kinds == {"li1", "bar"}


def bar_levels(row):
    """Each chain's distances from the heads to its met1 bars."""
    heads = {end: pad(row.parts[row.chains[0][1][0].name], end) for end in ("a", "b")}
    levels = []
    for columns, segments in row.chains:
        found = set()
        for k in range(len(segments) - 1):
            for bar in shapes(row.parts[f"link:{segments[k].name}"], "met1"):
                found.add(bar.bottom - heads["b"].top if bar.bottom > heads["b"].top else heads["a"].bottom - bar.top)
        levels.append(found)
    return levels


@pytest.mark.parametrize("case", ["divider", "crossing"])
def test_bars_of_two_chains_keep_apart(case, request):
    row = request.getfixturevalue(case)
    first, second = bar_levels(row)
    assert first and second
    assert not first & second
    met1 = [(part.nets["w"], box) for part in row.parts.values() if "w" in part.nets for box in shapes(part, "met1")]
    assert apart(met1, rule("m1.2")) == []


@pytest.mark.parametrize("case", ["divider", "crossing"])
def test_li1_of_different_nets_keeps_its_spacing(case, request):
    row = request.getfixturevalue(case)
    li1 = []
    for part in row.parts.values():
        if part.name.startswith("link:"):
            li1 += [(part.nets["w"], box) for box in shapes(part, "li1")]
        elif "a" in part.nets:
            li1 += [(part.nets[end], pad(part, end)) for end in ("a", "b")]
    assert apart(li1, rule("li.3")) == []


def test_internal_nets_are_joined_and_shared_nets_are_not(divider):
    seen = set()
    for part in divider.segments():
        for terminal, net in part.nets.items():
            seen.add(net)
            assert (terminal in part.joined) == (net in cases.INTERNAL), (part.name, terminal, net)
    for link, net, *_ in divider.links():
        assert ("w" in link.joined) == (net in cases.INTERNAL), link.name
    for part in divider.dummies():
        assert not part.joined
    assert {"s1", "tap", "vdd", "vss"} <= seen


def test_fill_covers_every_segment(divider):
    fill = divider.parts[f"fill:{divider.name}"]
    assert fill.device.pins == {}
    covered = divider.segments() + divider.dummies()
    for layer in arrays.FILLED:
        region = db.Region(shapes(fill, layer)).merged()
        assert region.count() == 1
        for part in covered:
            boxes = shapes(part, layer)
            assert boxes, (part.name, layer)
            for box in boxes:
                assert (db.Region(box) - region).is_empty(), (part.name, layer)


def test_reach_bounds_every_link(divider):
    bottom, top = divider.reach
    low, high = [], []
    for link, *_ in divider.links():
        for layer in ("li1", "mcon", "met1"):
            for box in shapes(link, layer):
                low.append(box.bottom)
                high.append(box.top)
    assert (bottom, top) == (min(low), max(high))


@pytest.mark.parametrize("chains, message", [
    (cases.clash(), "another chain"),
    ([([0, 3, 4], cases.UPPER)], "3 columns for 4 segments"),
])
def test_bad_columns_are_refused(chains, message):
    with pytest.raises(ValueError, match=message):
        Row(chains)


# monitor floorplan

def macros(design_spec):
    design = block._Design(design_spec, new_layout(), floorplan)
    return design.macros(db.Trans()), design


@pytest.fixture(scope="module")
def placed():
    design_spec = monitor()
    found, design = macros(design_spec)
    return design_spec, found, design


def members(parts, names):
    pattern = re.compile(rf"(?:{'|'.join(names)})(?:_\d+)?")
    return [part for part in parts if pattern.fullmatch(part.name)]


def test_every_resistor_segment_is_placed_once(placed):
    design_spec, found, _ = placed
    lines = [line.split() for line in netlist.render(design_spec).splitlines() if line.startswith("XR_")]
    instances = {words[0][1:]: {words[1], words[2]} for words in lines}
    assert len(instances) == len(lines)
    names = Counter(part.name for part in found["r"].parts if not part.name.startswith(("dummy:", "link:", "fill:")))
    assert names == Counter(list(instances))
    for part in found["r"].parts:
        if part.name in instances:
            assert set(part.nets.values()) == instances[part.name], part.name
    assert not [part.name for part in found["m"].parts if part.name in instances]


@pytest.mark.parametrize("first, second", [(("R_top",), ("R_bot", "R_sw")), (("R_2a",), ("R_2b",))])
def test_matched_halves_share_a_centroid(placed, first, second):
    _, found, _ = placed
    means = []
    for names in (first, second):
        half = members(found["r"].parts, names)
        assert half
        assert len({part.device.cell.cell_index() for part in half}) == 1
        assert {part.dy for part in half} == {half[0].dy}
        means.append(Fraction(sum(part.dx for part in half), len(half)))
    assert means[0] == means[1]


@pytest.mark.parametrize("array", sorted(ARRAYS))
def test_dummies_stand_at_both_ends_of_each_array(placed, array):
    design_spec, found, _ = placed
    parts = found["r"].parts
    dummies = [part for part in parts if part.name.startswith(f"dummy:{array}:")]
    segments = members(parts, ARRAYS[array])
    assert len(segments) == sum(design_spec.devices[name].stack for name in ARRAYS[array])
    assert len(dummies) == 4
    row = sorted((part.dx, part.name.startswith("dummy:")) for part in segments + dummies)
    assert [dummy for _, dummy in row] == [True, True] + [False] * len(segments) + [True, True]
    pitch = resistor.array_pitch(block.nm(design_spec.devices["R_top"].w))
    assert {b - a for (a, _), (b, _) in zip(row, row[1:])} == {pitch}
    for part in dummies:
        assert set(part.nets.values()) == {"vss"}


def test_q1_stands_at_the_centre_of_q2(placed):
    _, found, design = placed
    parts = found["m"].parts
    (q1,) = [part for part in parts if part.name == "Q_1"]
    q2 = [part for part in parts if re.fullmatch(r"Q_2_\d+", part.name)]
    assert len(q2) == 8
    assert (sum(part.dx for part in q2), sum(part.dy for part in q2)) == (8 * q1.dx, 8 * q1.dy)
    pitch = bipolar.array_pitch()
    units = q2 + [q1]
    for axis in ("dx", "dy"):
        values = sorted({getattr(part, axis) for part in units})
        assert [b - a for a, b in zip(values, values[1:])] == [pitch, pitch]
    assert q1.nets == design.nets["Q_1"]
    for part in q2:
        assert part.nets == design.nets["Q_2"]


def test_pnp_bases_collectors_and_bridges_are_one_pin_group(placed):
    _, found, design = placed
    pnps = [part for part in found["m"].parts if part.name.startswith("Q_")]
    bridges = [part for part in found["m"].parts if part.name.startswith("link:")]
    assert len(pnps) == 9 and bridges
    ground = design.nets["Q_1"]["b"]
    groups = set()
    li1 = db.Region()
    for part in pnps + bridges:
        for terminal in ("b", "c", "w"):
            if terminal not in part.nets:
                continue
            assert part.nets[terminal] == ground, (part.name, terminal)
            assert terminal in part.groups, (part.name, terminal)
            groups.add(part.groups[terminal])
            li1.insert(moved(part, [box for layer, box in part.device.pins[terminal] if layer == "li1"]))
        assert "e" not in part.groups
    assert len(groups) == 1
    assert li1.merged().count() == 1


def quad(found):
    return [part for part in found["m"].parts if part.name in floorplan.PAIR or part.name.startswith("dummy:")]


def test_comparator_pair_is_a_cross_quad(placed):
    _, found, _ = placed
    units = quad(found)
    pair = [part for part in units if part.name in floorplan.PAIR]
    assert Counter(part.name for part in pair) == {"M_c1": 2, "M_c2": 2}
    xs, ys = sorted({part.dx for part in pair}), sorted({part.dy for part in pair})
    assert len(xs) == len(ys) == 2
    centroids = []
    for name in floorplan.PAIR:
        first, second = [part for part in pair if part.name == name]
        assert first.dx != second.dx and first.dy != second.dy
        centroids.append((first.dx + second.dx, first.dy + second.dy))
    assert centroids[0] == centroids[1]

    dummies = [part for part in units if part.name.startswith("dummy:")]
    assert len(dummies) == 4
    for part in dummies:
        assert set(part.nets) == {"d", "g", "s", "b"}
        assert set(part.nets.values()) == {"vss"}
    for y in ys:
        row = sorted((part for part in units if part.dy == y), key=lambda part: part.dx)
        assert len(row) == 4
        assert [part.name.startswith("dummy:") for part in row] == [True, False, False, True]


def test_half_units_have_half_the_width(placed):
    design_spec, found, _ = placed
    device = design_spec.devices["M_c1"]
    units = quad(found)
    assert len({part.device.cell.cell_index() for part in units}) == 1
    drawn = units[0].device.shapes
    gates = [polygon.bbox() for polygon in (db.Region(drawn["poly"]) & db.Region(drawn["diff"])).each()]
    assert len(gates) == 1
    assert sorted((gates[0].width(), gates[0].height())) == sorted((block.nm(device.l), block.nm(device.w) // 2))


def test_guard_ring_closes_around_the_quad(placed):
    _, found, _ = placed
    (guard,) = [part for part in found["m"].parts if part.name.startswith("guard:")]
    assert set(guard.nets.values()) == {"vss"}
    taps = db.Region(shapes(guard, "tap")).merged()
    assert taps.count() == 1
    (ring,) = list(taps.each())
    assert ring.holes() == 1
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    for part in quad(found):
        keepout = part.device.keepout.transformed(part.orient).moved(part.dx, part.dy)
        assert (db.Region(keepout) - inside).is_empty(), part.name


# floorplan refusals

@pytest.mark.parametrize("changes, message", [
    ({"R_top": {"stack": 13}, "R_bot": {"stack": 13}}, "divider's halves have 13 and 14 segments"),
    ({"R_top": {"stack": 15}, "R_bot": {"stack": 13}}, "divider's halves have 15 and 14 segments"),
    ({"R_2a": {"stack": 20}}, "R_2a and R_2b"),
    ({"R_2b": {"stack": 20}}, "R_2a and R_2b"),
    ({"M_c1": {"w": 6.0}}, "comparator pair"),
    ({"M_c2": {"w": 6.0}}, "comparator pair"),
    ({"M_c2": {"l": 2.0}}, "comparator pair"),
    ({"R_1": {"l": 100.0}}, "one segment size"),
    ({"Q_2": {"units": 4}}, "1 to 8"),
])
def test_floorplan_refuses_what_it_cannot_draw(changes, message):
    with pytest.raises(block.LayoutError, match=message):
        macros(monitor(**changes))


@pytest.mark.parametrize("changes, message", [
    ({"R_top": {"stack": 13}, "R_bot": {"stack": 12}}, "divider"),
    ({"R_2a": {"stack": 21}, "R_2b": {"stack": 21}}, "R_2a"),
])
def test_odd_halves_are_refused_as_layout_errors(changes, message):
    with pytest.raises(block.LayoutError, match=message):
        macros(monitor(**changes))
