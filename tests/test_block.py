import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from dielectric_sizer import spec
from dielectric_sizer.blocks.lif_neuron import PLATE_MARGIN
from dielectric_sizer.layout import block, devices
from dielectric_sizer.layout.rules import LAYERS, rule

ROOT = Path(__file__).resolve().parent.parent

# sizes close to what the sizer gives, in um
SIZED = {
    "C_mem": {"w": 8.82, "l": 8.82},
    "C_k": {"w": 9.02, "l": 9.02},
    "M_p1": {"type": "pfet_01v8_lvt", "w": 2.52, "l": 3.585},
    "M_n1": {"w": 2.52, "l": 0.5},
    "M_yp": {"w": 0.42, "l": 0.35},
    "M_yn": {"w": 5.0, "l": 0.15},
    "M_p2": {"w": 0.42, "l": 0.35, "units": 4},
    "M_n2": {"w": 0.42, "l": 0.5},
    "M_ST": {"stack": 13},
    "M_J": {"w": 0.42, "l": 0.5},
}


def design(**changes):
    found = spec.load(ROOT / "spec" / "lif_neuron.toml")
    sized = dict(found.devices)
    for name, values in changes.items():
        sized[name] = dataclasses.replace(sized[name], **values)
    return dataclasses.replace(found, devices=sized)


@pytest.fixture(scope="module")
def neuron():
    return block.build(design())


def flat(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def test_every_port_is_labelled_on_metal(neuron):
    layout, top = neuron
    labels = {}
    for layer in ("met1", "met2"):
        index = layout.find_layer(*LAYERS[f"{layer}.label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = layer
    assert set(labels) == {"vdd", "vss", "mem", "na", "k"}


def test_every_device_is_named(neuron):
    layout, top = neuron
    names = {instance.property(1).split(":")[0] for instance in top.each_inst()}
    assert set(design().devices) <= names


def test_mim_lies_on_the_plate_with_its_margin(neuron):
    layout, top = neuron
    plate = next(instance for instance in top.each_inst() if instance.property(1) == "C_k")
    inner = flat(layout, plate.cell, "poly") & flat(layout, plate.cell, "diff") & flat(layout, plate.cell, "nwell")
    inner = inner.transformed(plate.trans).sized(-block.nm(PLATE_MARGIN))
    capm = flat(layout, top, "capm")
    assert capm.count() == 1
    assert (capm - inner).is_empty()


def test_nothing_ends_under_capm(neuron):
    layout, top = neuron
    capm = flat(layout, top, "capm")
    for layer in ("nwell", "diff", "tap", "poly", "li1", "met1"):
        assert flat(layout, top, layer).edges().inside_part(capm).is_empty(), layer
    for layer in ("licon", "mcon", "li1", "met1"):
        assert (flat(layout, top, layer) & capm).is_empty(), layer


def test_plate_too_small_for_the_mim_is_refused():
    small = design(C_mem={"w": 8.0, "l": 8.0}, C_k={"w": 8.1, "l": 8.1})
    with pytest.raises(block.LayoutError, match="does not fit on the plate C_k"):
        block.build(small)


def test_routes_keep_their_spacing_from_capm(neuron):
    layout, top = neuron
    capm = flat(layout, top, "capm")
    for layer, space in (("li1", rule("li.3")), ("met1", rule("m1.2"))):
        routed = db.Region(top.shapes(layout.layer(*LAYERS[layer])))
        assert not routed.is_empty(), layer
        assert routed.separation_check(capm, space).is_empty(), layer


def test_sized_neuron_fits_its_area():
    layout, top = block.build(design(**SIZED))
    box = top.dbbox()
    assert box.width() * box.height() < 400


def test_nets_follow_the_netlist():
    found = block.terminals(design(**SIZED))
    assert found["M_p2"] == {"d": "k", "g": "z", "s": "nb", "b": "k"}
    assert found["M_ST"] == {"d": "k", "g": "k", "s": "kd", "b": "vss"}
    assert found["M_C"] == {"d": "vdd", "g": "mem", "s": "mem", "b": "vss"}
    assert found["C_mem"] == {"top": "mem", "bottom": "vss"}


def test_device_metal_outside_its_pins_is_refused():
    layout = empty_layout()
    device = devices.mos(layout, "nfet_01v8", 420, 1000)
    device.cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))
    item = block.Placed("M_x", device, {"d": "a", "g": "b", "s": "c", "b": "c"}, 0, 0)
    with pytest.raises(block.LayoutError, match="M_x has met1 metal outside its pins"):
        block._check_all_pins(layout, item)


def test_terminal_without_net_is_refused():
    layout = empty_layout()
    device = devices.mos(layout, "nfet_01v8", 420, 1000)
    item = block.Placed("M_x", device, {"d": "a", "g": "b", "s": "c"}, 0, 0)
    with pytest.raises(block.LayoutError, match="M_x has no net for its terminal b"):
        block._route(layout, [item])


def empty_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def parts(layout, *kinds):
    cache = {}
    return [block._Part(f"M_{number}", devices.mos(layout, kind, 420, 500, body=False), {}, kind[0], cache=cache)
            for number, kind in enumerate(kinds)]


def test_neighbours_keep_the_diffusion_spacing():
    layout = empty_layout()
    first, second = parts(layout, "nfet_01v8", "nfet_01v8")
    row = block._Row(10000)
    assert row.add(first) and row.add(second)
    gap = second.shapes.extent(("ndiff",)).left - first.shapes.extent(("ndiff",)).right
    assert gap == rule("difftap.3")
    fills = [kind for kind, _ in block._fills([first.shapes, second.shapes])]
    assert fills == ["nsdm"]


def test_pfets_of_one_well_share_it_and_other_wells_keep_apart():
    layout = empty_layout()
    first, second = parts(layout, "pfet_01v8", "pfet_01v8")
    wells = first.tagged("vdd"), second.tagged("vdd")
    shared = block.shift(wells[0], wells[1], 0, merge=True)
    apart = block.shift(wells[0], second.tagged("k"), 0, merge=True)
    well = first.local.extent(("nwell",))
    assert apart == well.right + rule("nwell.2a") - well.left
    assert shared < apart - rule("nwell.2a")


def test_long_stack_is_folded_into_chained_pieces():
    layout = empty_layout()
    device = design(**SIZED).devices["M_ST"]
    cache = {}

    def make_part(name, device, nets, count, orient):
        made = devices.mos(layout, device.type, 420, 4000, stack=count, body=False, compact=True)
        return block._Part(name, made, nets, "n", orient=db.Trans(orient), cache=cache)

    rows = []
    pieces = block._fill_stack(rows, lambda: block._Row(9700), make_part, "M_ST", device,
                               {"d": "k", "g": "k", "s": "kd", "b": "vss"})
    assert [piece.name for piece in pieces] == [f"M_ST:{n}" for n in range(1, len(pieces) + 1)]
    assert all(row.shapes.extent().right <= 9700 for row in rows)
    assert pieces[0].nets["d"] == "k" and pieces[-1].nets["s"] == "kd"
    for upper, lower in zip(pieces, pieces[1:]):
        assert upper.nets["s"] == lower.nets["d"]
    assert sum(len(piece.device.shapes["poly"]) - 1 for piece in pieces) == device.stack


def test_far_diffusion_gets_its_own_tap():
    layout = empty_layout()
    cache = {}
    long = devices.mos(layout, "nfet_01v8", 420, 19000, body=False, compact=True)
    rows = []
    for number in range(3):
        row = block._Row(25000)
        row.add(block._Part(f"M_{number}", long, {}, "n", cache=cache))
        rows.append(row)
    tap = devices.tap(layout, "p", 290, 410)

    def make_tap(number):
        return block._Part(f"tap:{number}", tap, {"b": "vss"}, "ptap", cache=cache)

    tapped = block._tapped(rows, make_tap, 25000, None)
    taps = [part for row in tapped for part in row.parts if part.flavor == "ptap"]
    assert len(taps) == 2
