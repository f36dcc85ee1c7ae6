import klayout.db as db
import pytest

from dielectric_sizer.layout import bipolar
from dielectric_sizer.layout.rules import LAYERS, RuleError, rule

TAP = rule("licon.3") + 2 * rule("licon.5c")
BASE_WELL = 680 + 2 * (rule("difftap.3") + TAP + rule("difftap.10"))


def region(device, layer):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def pin_region(device, terminal):
    return db.Region([box for _, box in device.pins[terminal]]).merged()


def hole(shape):
    """The area enclosed by a closed ring, as a region."""
    assert shape.count() == 1
    return (db.Region(shape.bbox()) - shape).merged()


def drawn_layers(device):
    layout = device.cell.layout()
    found = set()
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None and not device.cell.bbox(index).empty():
            found.add(name)
    return found


# pnp

def test_emitter_is_068_by_068(layout):
    emitter = region(bipolar.pnp(layout), "diff")
    assert emitter.count() == 1
    assert (emitter.bbox().width(), emitter.bbox().height()) == (680, 680)
    assert emitter.area() == 680 * 680


def test_pins_nest_emitter_base_collector(layout):
    device = bipolar.pnp(layout)
    base = pin_region(device, "b")
    collector = pin_region(device, "c")
    assert (pin_region(device, "e") - hole(base)).is_empty()
    assert (base - hole(collector)).is_empty()


def test_pins_lie_on_their_diffusions(layout):
    device = bipolar.pnp(layout)
    well = region(device, "nwell")
    tap = region(device, "tap")
    assert not (pin_region(device, "e") & region(device, "diff")).is_empty()
    assert (pin_region(device, "b") - (tap & well)).is_empty()
    assert (pin_region(device, "c") - (tap - well)).is_empty()


def test_pnpid_covers_the_device(layout):
    device = bipolar.pnp(layout)
    marker = region(device, "pnpid")
    for layer in ("nwell", "diff", "tap", "li1"):
        assert (region(device, layer) - marker).is_empty()


def test_pnp_shapes_hold_every_drawn_layer(layout):
    device = bipolar.pnp(layout)
    assert set(device.shapes) == drawn_layers(device)
    assert "pnpid" in device.shapes


def test_pnp_cell_is_reused(layout):
    assert bipolar.pnp(layout).cell.cell_index() == bipolar.pnp(layout).cell.cell_index()
    assert layout.cells() == 1


# array pitch

def test_pitch_keeps_bases_nwell_2a_apart(layout):
    assert bipolar.array_pitch() >= BASE_WELL + rule("nwell.2a")
    assert bipolar.array_pitch() >= BASE_WELL + 2 * (rule("difftap.11") + TAP)
    well = region(bipolar.pnp(layout), "nwell").bbox()
    assert well.width() == BASE_WELL
    assert bipolar.array_pitch() - well.width() >= rule("nwell.2a")


def test_collector_rings_abut_at_pitch(layout):
    collector = region(bipolar.pnp(layout), "tap") - region(bipolar.pnp(layout), "nwell").extents()
    assert collector.bbox().width() == bipolar.array_pitch()
    assert collector.bbox().height() == bipolar.array_pitch()


# ring

@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width, height", [(2000, 1500), (1500, 2000)])
def test_ring_inner_box_is_clear(layout, kind, width, height):
    device = bipolar.ring(layout, kind, width, height)
    inner = db.Region(db.Box(0, 0, width, height))
    for layer in device.shapes:
        assert (region(device, layer) & inner).is_empty(), layer
    assert set(device.shapes) == drawn_layers(device)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_and_contacted_on_four_sides(layout, kind):
    device = bipolar.ring(layout, kind, 2000, 1500)
    inner = db.Region(db.Box(0, 0, 2000, 1500))
    for layer in ("tap", "li1"):
        assert (inner - hole(region(device, layer))).is_empty(), layer
    cuts = [polygon.bbox() for polygon in region(device, "licon").each()]
    assert any(cut.top <= 0 for cut in cuts)
    assert any(cut.bottom >= 1500 for cut in cuts)
    assert any(cut.right <= 0 and 0 < cut.bottom < 1500 for cut in cuts)
    assert any(cut.left >= 2000 and 0 < cut.bottom < 1500 for cut in cuts)
    assert (region(device, "licon") - pin_region(device, "b")).is_empty()


def test_ring_kind_sets_implant_and_well(layout):
    p = bipolar.ring(layout, "p", 2000, 2000)
    n = bipolar.ring(layout, "n", 2000, 2000)
    assert {"psdm"} <= set(p.shapes) and not {"nsdm", "nwell"} & set(p.shapes)
    assert {"nsdm", "nwell"} <= set(n.shapes) and "psdm" not in n.shapes
    assert (region(n, "tap") - region(n, "nwell")).is_empty()


@pytest.mark.parametrize("kind, limit", [("p", "psdm.1"), ("n", "nwell.2a")])
def test_ring_below_its_inner_spacing_is_refused(layout, kind, limit):
    least = rule(limit)
    for width, height in ((least - 5, least), (least, least - 5)):
        with pytest.raises(RuleError, match=limit.replace(".", r"\.")):
            bipolar.ring(layout, kind, width, height)
    assert bipolar.ring(layout, kind, least, least).pins["b"]


@pytest.mark.parametrize("width, height", [(2002, 2000), (2000, 2003)])
def test_ring_off_grid_is_refused(layout, width, height):
    with pytest.raises(RuleError, match="grid"):
        bipolar.ring(layout, "p", width, height)


@pytest.mark.parametrize("width", [2000.0, "2000", None, True])
def test_ring_garbled_size_is_refused(layout, width):
    with pytest.raises(RuleError, match="whole numbers"):
        bipolar.ring(layout, "n", width, 2000)


@pytest.mark.parametrize("kind", ["nokit", "", "P", None])
def test_unknown_ring_kind_is_refused(layout, kind):
    with pytest.raises(ValueError, match="unknown ring kind"):
        bipolar.ring(layout, kind, 2000, 2000)


def test_ring_cells_are_named_by_their_parameters(layout):
    first = bipolar.ring(layout, "p", 2000, 1500)
    assert bipolar.ring(layout, "p", 2000, 1500).cell.cell_index() == first.cell.cell_index()
    assert bipolar.ring(layout, "p", 1500, 2000).cell.name != first.cell.name
    assert bipolar.ring(layout, "n", 2000, 1500).cell.name != first.cell.name
