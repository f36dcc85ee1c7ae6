from pathlib import Path

import klayout.db as db
import pytest

from dielectric_sizer import spec
from dielectric_sizer.layout import block, devices
from dielectric_sizer.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def neuron():
    return block.build(spec.load(ROOT / "spec" / "lif_neuron.toml"))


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
    assert {"C_mem", "M_p1", "M_n1", "M_Na", "M_p2", "M_n2", "M_ST", "M_K", "C_k"} <= names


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


def replica():
    return spec.load(ROOT / "spec" / "lif_neuron.toml").devices["M_ST"]


def test_long_stack_is_folded_into_chained_pieces():
    layout = empty_layout()
    device = replica()
    width = block._mos(layout, device, 3).keepout.width()
    shelves = block._Shelves(width)
    pieces = shelves.put_stack(layout, "M_ST", device, "k", "k", "kd", "vss")
    assert [name for name, _, _ in pieces] == [f"M_ST:{n}" for n in range(1, len(pieces) + 1)]
    assert all(row_width(row) <= width for row in shelves.rows)
    assert pieces[0][2]["d"] == "k" and pieces[-1][2]["s"] == "kd"
    for (_, _, upper), (_, _, lower) in zip(pieces, pieces[1:]):
        assert upper["s"] == lower["d"]


def test_stack_fills_the_rest_of_a_row_first():
    layout = empty_layout()
    device = replica()
    unit = block._mos(layout, device, 1).keepout.width()
    shelves = block._Shelves(block._mos(layout, device, 4).keepout.width())
    shelves.used = shelves.width - unit
    pieces = shelves.put_stack(layout, "M_ST", device, "k", "k", "kd", "vss")
    assert pieces[0][1].keepout.width() == unit
    assert len(shelves.rows[0]) == 1


def row_width(row):
    return sum(item[1].keepout.width() for item in row)
