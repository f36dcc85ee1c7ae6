import klayout.db as db
import pytest

from dielectric_sizer.layout import devices
from dielectric_sizer.layout.resistor import array_pitch, resistor
from dielectric_sizer.layout.rules import LAYERS, RuleError, rule

DRAWN = ("poly", "licon", "li1", "psdm", "npc", "urpm", "polyres")


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


# limits

@pytest.mark.parametrize("w", [690, 345, 355, 1410])
def test_other_widths_are_refused(layout, w):
    with pytest.raises(RuleError, match="350 nm wide"):
        resistor(layout, w, 160000)
    with pytest.raises(RuleError, match="350 nm wide"):
        array_pitch(w)


def test_off_grid_length_is_refused(layout):
    with pytest.raises(RuleError, match="grid"):
        resistor(layout, 350, 160002)


def test_body_shorter_than_its_width_is_refused(layout):
    shortest = rule("rpm.1b") + 2 * rule("licon.8a")
    with pytest.raises(RuleError, match=r"rpm\.1b"):
        resistor(layout, 350, shortest - 5)
    device = resistor(layout, 350, shortest)
    body = region(device.cell, "poly") - region(device.cell, "li1")
    assert body.bbox().height() == rule("rpm.1b")


# geometry

def test_pins_are_the_heads_at_the_two_ends(layout):
    device = resistor(layout, 350, 160000)
    bar = region(device.cell, "poly").bbox()
    slots = sorted((polygon.bbox() for polygon in region(device.cell, "licon").each()), key=lambda box: box.bottom)
    assert sorted(device.pins) == ["a", "b"]
    for terminal, slot, end in (("a", slots[0], bar.bottom), ("b", slots[1], bar.top)):
        assert len(device.pins[terminal]) == 1
        layer, box = device.pins[terminal][0]
        assert layer == "li1"
        assert box.contains(slot.p1) and box.contains(slot.p2)
        assert end in (box.bottom, box.top)
        assert box.width() >= rule("ct.1_a") + 2 * rule("li.5")
        assert box.area() >= rule("li.6")
        assert (db.Region(box) - db.Region(bar)).is_empty()


@pytest.mark.parametrize("l", [510, 20000, 160000])
def test_marker_is_l_long_between_the_slots(layout, l):
    device = resistor(layout, 350, l)
    marker = region(device.cell, "polyres")
    assert marker.count() == 1
    assert marker.bbox().height() == l and marker.bbox().width() == 350
    slots = sorted((polygon.bbox() for polygon in region(device.cell, "licon").each()), key=lambda box: box.bottom)
    assert (marker.bbox().bottom, marker.bbox().top) == (slots[0].top, slots[1].bottom)


def test_golden_boxes_at_160_um(layout):
    w, l = 350, 160000
    device = resistor(layout, w, l)
    end = rule("licon.8a")
    slot_w, slot_l = rule("licon.1b"), rule("licon.1c")
    bar = db.Box(0, 0, w, l + 2 * (slot_l + end))
    assert w + 2 * rule("rpm.3") < rule("urpm.1a")
    urpm_x = (rule("urpm.1a") - w) // 2
    expected = {
        "poly": [bar],
        "li1": [db.Box(0, 0, w, slot_l + 2 * end), db.Box(0, bar.top - slot_l - 2 * end, w, bar.top)],
        "licon": [db.Box(end, end, end + slot_w, end + slot_l),
                  db.Box(end, bar.top - end - slot_l, end + slot_w, bar.top - end)],
        "psdm": [bar.enlarged(rule("rpm.4"), rule("rpm.4"))],
        "npc": [bar.enlarged(rule("rpm.5"), rule("rpm.5"))],
        "urpm": [bar.enlarged(urpm_x, rule("rpm.3"))],
        "polyres": [db.Box(0, end + slot_l, w, end + slot_l + l)],
    }
    assert sorted(device.shapes) == sorted(DRAWN)
    for layer, boxes in expected.items():
        drawn = sorted((polygon.bbox() for polygon in region(device.cell, layer).each()), key=lambda box: box.bottom)
        assert drawn == boxes, layer
    assert device.cell.name == "res_xhigh_po_w350_l160000"


def test_keepout_holds_poly9_and_half_of_urpm2(layout):
    device = resistor(layout, 350, 20000)
    bar = region(device.cell, "poly").bbox()
    urpm = region(device.cell, "urpm").bbox()
    needed = bar.enlarged(rule("poly.9"), rule("poly.9")) + urpm.enlarged(rule("urpm.2") // 2, rule("urpm.2") // 2)
    assert device.keepout.contains(needed.p1) and device.keepout.contains(needed.p2)
    assert device.keepout.contains(device.cell.bbox().p1) and device.keepout.contains(device.cell.bbox().p2)
    assert device.pin_keepout == [device.keepout]


def test_same_segment_reuses_its_cell(layout):
    first = resistor(layout, 350, 20000)
    second = resistor(layout, 350, 20000)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert layout.cells() == 1
    assert first.pins == second.pins


# arrays

def test_array_pitch_meets_each_of_its_rules():
    w = 350
    slot = rule("licon.1b")
    assert array_pitch(w) >= w + rule("poly.2")
    assert array_pitch(w) >= slot + 2 * rule("li.5") + rule("li.3")
    assert array_pitch(w) >= slot + rule("licon.2c")
    assert array_pitch(w) == slot + rule("licon.2c")


def test_segments_at_the_array_pitch_keep_their_spacings(layout):
    top = layout.create_cell("TOP")
    device = resistor(layout, 350, 20000)
    pitch = array_pitch(350)
    for i in range(3):
        devices.place(top, device, i * pitch, 0, f"R{i + 1}")
    for layer, spacing in (("poly", rule("poly.2")), ("li1", rule("li.3")), ("licon", rule("licon.2c"))):
        assert region(top, layer).space_check(spacing).is_empty(), layer
    assert region(top, "poly").count() == 3
    assert region(top, "urpm").count() == 1
