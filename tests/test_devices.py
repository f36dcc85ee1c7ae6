import klayout.db as db
import pytest

from dielectric_sizer.layout import devices
from dielectric_sizer.layout.rules import GRID, LAYERS, RuleError, rule


def region(device, layer):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def boxes_over(device, terminal, outline):
    return [box for _, box in device.pins[terminal] if box.overlaps(outline)]


# limits

def test_width_below_difftap1_is_refused(layout):
    with pytest.raises(RuleError, match=r"difftap\.1"):
        devices.mos(layout, "nfet_01v8", 145, 150)


def test_width_below_channel_minimum_is_refused(layout):
    with pytest.raises(RuleError, match=r"difftap\.2"):
        devices.mos(layout, "nfet_01v8", 415, 150)
    assert devices.mos(layout, "nfet_01v8", 420, 150).cell is not None


def test_length_below_poly1a_is_refused(layout):
    with pytest.raises(RuleError, match=r"poly\.1a"):
        devices.mos(layout, "pfet_01v8", 420, 145)
    assert devices.mos(layout, "pfet_01v8", 420, 150).cell is not None


def test_lvt_below_poly1b_is_refused(layout):
    with pytest.raises(RuleError, match=r"poly\.1b"):
        devices.mos(layout, "pfet_01v8_lvt", 420, 345)
    assert devices.mos(layout, "pfet_01v8_lvt", 420, 350).cell is not None


@pytest.mark.parametrize("w, l", [(421, 150), (420, 152), (422, 20003)])
def test_off_grid_size_is_refused(layout, w, l):
    with pytest.raises(RuleError, match="grid"):
        devices.mos(layout, "nfet_01v8", w, l)


@pytest.mark.parametrize("fingers, stack", [(0, 1), (1, 0), (-2, 1), (2.0, 1), ("2", 1), (None, 1)])
def test_bad_count_is_refused(layout, fingers, stack):
    with pytest.raises(RuleError, match="at least 1"):
        devices.mos(layout, "nfet_01v8", 420, 150, fingers=fingers, stack=stack)


def test_stack_with_fingers_is_refused(layout):
    with pytest.raises(ValueError, match="fingers=1"):
        devices.mos(layout, "nfet_01v8", 420, 150, fingers=2, stack=2)


@pytest.mark.parametrize("kind", ["nfet_nokit", "", "NFET_01V8", None])
def test_unknown_transistor_kind_is_refused(layout, kind):
    with pytest.raises(ValueError, match="unknown transistor kind"):
        devices.mos(layout, kind, 420, 150)


def test_tap_below_contact_fit_is_refused(layout):
    with pytest.raises(RuleError, match=r"licon\.5c"):
        devices.tap(layout, "p", 285, 410)
    with pytest.raises(RuleError, match=r"licon\.7"):
        devices.tap(layout, "n", 290, 405)
    with pytest.raises(RuleError, match=r"difftap\.1"):
        devices.tap(layout, "p", 145, 410)
    assert devices.tap(layout, "p", 290, 410).pins["b"]


def test_unknown_tap_kind_is_refused(layout):
    with pytest.raises(ValueError, match="unknown tap kind"):
        devices.tap(layout, "nokit", 290, 410)


def test_mim_below_capm1_is_refused(layout):
    with pytest.raises(RuleError, match=r"capm\.1"):
        devices.mim(layout, 995, 2000)
    with pytest.raises(RuleError, match=r"capm\.1"):
        devices.mim(layout, 2000, 995)
    with pytest.raises(RuleError, match="grid"):
        devices.mim(layout, 2001, 2000)


# transistors

@pytest.mark.parametrize("kind", devices.MOS_KINDS)
def test_pins_on_li1_inside_keepout(layout, kind):
    device = devices.mos(layout, kind, 420, 350)
    assert sorted(device.pins) == ["b", "d", "g", "s"]
    for shapes in device.pins.values():
        assert shapes
        for layer, box in shapes:
            assert layer == "li1"
            assert device.keepout.contains(box.p1) and device.keepout.contains(box.p2)
    assert device.keepout.contains(device.cell.bbox().p1)
    assert device.keepout.contains(device.cell.bbox().p2)


def test_two_fingers_fold_around_one_drain(layout):
    device = devices.mos(layout, "nfet_01v8", 420, 150, fingers=2)
    diffusion = region(device, "diff").bbox()
    drains = boxes_over(device, "d", diffusion)
    sources = sorted(boxes_over(device, "s", diffusion), key=lambda box: box.left)
    assert len(drains) == 1 and len(sources) == 2
    assert sources[0].right < drains[0].left < drains[0].right < sources[1].left


def test_odd_fingers_alternate_source_and_drain(layout):
    device = devices.mos(layout, "nfet_01v8", 420, 150, fingers=3)
    diffusion = region(device, "diff").bbox()
    strips = [(box.left, terminal) for terminal in "sd" for box in boxes_over(device, terminal, diffusion)]
    assert [terminal for _, terminal in sorted(strips)] == ["s", "d", "s", "d"]


@pytest.mark.parametrize("units, length", [(12, 20000), (4, 4000), (2, 150)])
def test_stack_has_one_gate_per_unit(layout, units, length):
    device = devices.mos(layout, "nfet_01v8", 420, length, stack=units)
    gates = region(device, "poly") & region(device, "diff")
    assert gates.count() == units
    assert all(gate.bbox().width() == length and gate.bbox().height() == 420 for gate in gates.each())
    diffusion = region(device, "diff").bbox()
    assert len(boxes_over(device, "s", diffusion)) == 1
    assert len(boxes_over(device, "d", diffusion)) == 1
    assert len(region(device, "licon") & region(device, "poly")) == 1


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_finger_count_gives_gate_count(layout, fingers):
    device = devices.mos(layout, "pfet_01v8", 840, 150, fingers=fingers)
    assert (region(device, "poly") & region(device, "diff")).count() == fingers


def test_pfet_body_draws_nwell_around_diffusion_and_tap(layout):
    device = devices.mos(layout, "pfet_01v8", 420, 150)
    well = region(device, "nwell")
    enclosed = (region(device, "diff") + region(device, "tap")).sized(rule("difftap.8"))
    assert (enclosed - well).is_empty()
    assert region(device, "nsdm").overlapping(region(device, "tap")).count() == 1


def test_pfet_without_body_draws_no_well_or_tap(layout):
    device = devices.mos(layout, "pfet_01v8", 420, 150, body=False)
    assert "b" not in device.pins
    assert region(device, "nwell").is_empty()
    assert region(device, "tap").is_empty()


def test_nfet_lvt_takes_the_shortest_gate_and_lvtn_over_its_gate(layout):
    device = devices.mos(layout, "nfet_01v8_lvt", 420, 150)
    gates = region(device, "poly") & region(device, "diff")
    assert (gates.sized(rule("lvtn.4b")) - region(device, "lvtn")).is_empty()
    assert region(device, "nwell").is_empty()
    assert region(devices.mos(layout, "nfet_01v8", 420, 150), "lvtn").is_empty()


def test_lvt_gate_is_covered_by_lvtn_inside_nwell(layout):
    device = devices.mos(layout, "pfet_01v8_lvt", 420, 350, fingers=2)
    lvtn = region(device, "lvtn")
    gates = region(device, "poly") & region(device, "diff")
    assert (gates.sized(rule("lvtn.4b")) - lvtn).is_empty()
    assert (lvtn.sized(rule("lvtn.10")) - region(device, "nwell")).is_empty()
    assert region(devices.mos(layout, "pfet_01v8", 420, 350), "lvtn").is_empty()


def test_gate_contact_has_npc(layout):
    device = devices.mos(layout, "nfet_01v8", 420, 150)
    poly_cut = region(device, "licon") & region(device, "poly")
    assert (poly_cut.sized(rule("licon.15")) - region(device, "npc")).is_empty()
    assert (region(device, "npc") & region(device, "diff")).is_empty()


def test_nwell_keepout_is_the_largest_halo(layout):
    device = devices.mos(layout, "pfet_01v8", 420, 150)
    half = rule("nwell.2a") // 2
    well = region(device, "nwell").bbox().enlarged(half, half)
    assert (device.keepout.left, device.keepout.bottom, device.keepout.right) == (well.left, well.bottom, well.right)
    assert device.keepout.top >= well.top


def test_same_device_reuses_its_cell(layout):
    first = devices.mos(layout, "nfet_01v8", 420, 150, fingers=2)
    second = devices.mos(layout, "nfet_01v8", 420, 150, fingers=2)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert layout.cells() == 1
    assert first.pins == second.pins


# taps

@pytest.mark.parametrize("w, l", [(290, 2000), (2000, 410)])
def test_n_tap_well_meets_width_in_both_directions(layout, w, l):
    device = devices.tap(layout, "n", w, l)
    well = region(device, "nwell").bbox()
    assert min(well.width(), well.height()) >= rule("nwell.1")
    grow = rule("difftap.10")
    assert well.contains(db.Point(-grow, -grow)) and well.contains(db.Point(l + grow, w + grow))


def test_p_tap_has_psdm_and_no_well(layout):
    device = devices.tap(layout, "p", 290, 410)
    assert region(device, "nwell").is_empty()
    assert region(device, "nsdm").is_empty()
    assert not region(device, "psdm").is_empty()
    assert [layer for layer, _ in device.pins["b"]] == ["li1"]


# capacitor

def test_mim_pins_on_met2_outside_capm(layout):
    device = devices.mim(layout, 7000, 7000)
    capm = region(device, "capm")
    assert sorted(device.pins) == ["bottom", "top"]
    for terminal in ("top", "bottom"):
        assert len(device.pins[terminal]) == 1
        layer, box = device.pins[terminal][0]
        assert layer == "met2"
        assert (capm & db.Region(box)).is_empty()
        assert any(outline.contains(box.p1) and outline.contains(box.p2) for outline in device.pin_keepout)
    assert (region(device, "via2") & capm.sized(rule("capm.8") - 5)).is_empty()


def test_mim_top_plate_reached_only_through_via3(layout):
    device = devices.mim(layout, 7000, 7000)
    capm = region(device, "capm")
    inside = region(device, "via3") & capm
    assert inside.count() > 1
    assert (inside.sized(rule("capm.4") - 5) - capm).is_empty()
    island = region(device, "met3").not_interacting(capm)
    assert island.count() == 1
    assert island.bbox().left - capm.bbox().right >= rule("capm.3") + rule("capm.2b_a")


def test_mim_keepout_uses_the_bottom_plate_spacing(layout):
    device = devices.mim(layout, 2000, 3000)
    half = rule("capm.2b_a") // 2
    assert half > rule("m3.2") // 2 and half > rule("m3.3cd") // 2
    assert device.keepout == region(device, "met3").bbox().enlarged(half, half)


# grid and placement

def test_every_vertex_on_grid(layout):
    made = [
        devices.mos(layout, "nfet_01v8", 765, 205, fingers=3),
        devices.mos(layout, "pfet_01v8_lvt", 1005, 355, stack=3),
        devices.mos(layout, "pfet_01v8", 420, 150, fingers=2),
        devices.tap(layout, "n", 295, 415),
        devices.mim(layout, 2345, 5005),
    ]
    for device in made:
        for index in layout.layer_indexes():
            for shape in device.cell.shapes(index).each():
                for point in shape.polygon.each_point_hull():
                    assert point.x % GRID == 0 and point.y % GRID == 0
        for box in [device.keepout] + device.pin_keepout:
            assert all(value % GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_place_sets_name_property(layout, tmp_path):
    top = layout.create_cell("TOP")
    device = devices.mos(layout, "nfet_01v8", 420, 150)
    devices.place(top, device, 1000, 2000, "M1")
    turned = devices.place(top, device, 5000, 0, "M2", rotate=True)
    assert turned.trans.rot == db.Trans.R90.rot

    path = str(tmp_path / "placed.gds")
    layout.write(path)
    read = db.Layout()
    read.read(path)
    names = {inst.property(1): inst.trans.disp for inst in read.top_cell().each_inst()}
    assert names == {"M1": db.Vector(1000, 2000), "M2": db.Vector(5000, 0)}


def test_place_off_grid_is_refused(layout):
    top = layout.create_cell("TOP")
    device = devices.tap(layout, "p", 290, 410)
    with pytest.raises(RuleError, match="grid"):
        devices.place(top, device, 1002, 0, "T1")
    with pytest.raises(RuleError, match="grid"):
        devices.place(top, device, 0, -3, "T1")


def test_unknown_rule_name_is_refused():
    with pytest.raises(RuleError, match="no design rule"):
        rule("poly.99")
