import sys
from pathlib import Path

import klayout.db as db
import pytest

from dielectric_sizer.blocks.brownout import floorplan
from dielectric_sizer.layout import block
from dielectric_sizer.layout.rules import rule

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from monitor_cases import monitor  # noqa: E402


def macros(design_spec):
    layout = db.Layout()
    layout.dbu = 0.001
    design = block._Design(design_spec, layout, floorplan)
    return design.macros(db.Trans()), design


@pytest.fixture(scope="module")
def placed():
    found, design = macros(monitor())
    return found["m"], design


def named(section, name):
    (part,) = [part for part in section.parts if part.name == name]
    return part


def wells(shapes):
    return [(tag, db.Box(*map(int, box))) for tag, box in zip(shapes.tags[shapes.kinds == block.NWELL],
                                                              shapes.of_kind("nwell"))]


def boxes(part, kind):
    return [db.Box(*map(int, box)) for box in part.shapes.of_kind(kind)]


def test_c_top_and_m_ol_are_placed_in_the_matched_section(placed):
    section, design = placed
    assert {floorplan.MIM, floorplan.LEAK} <= design.floorplan.placed
    for name in (floorplan.MIM, floorplan.LEAK):
        assert name not in design.p + design.n + design.p_stacks + design.n_stacks
        assert named(section, name).nets == design.nets[name]
    assert design.nets[floorplan.MIM] == {"top": "tap", "bottom": "vdd"}


def test_m_ol_has_a_well_of_its_own_with_its_tap(placed):
    section, design = placed
    well = design.nets[floorplan.LEAK]["b"]
    assert well not in ("vdd", design.p_well)
    tap = named(section, f"tap:{well}")
    assert tap.nets == {"b": well}

    own = [box for tag, box in wells(section.shapes) if tag == well]
    assert len(own) == 1
    inside = db.Region(own[0])
    for part, kind in ((named(section, floorplan.LEAK), "pdiff"), (tap, "ntap")):
        assert boxes(part, kind)
        for box in boxes(part, kind):
            assert (db.Region(box) - inside).is_empty(), (part.name, kind)

    others = db.Region([box for tag, box in wells(section.shapes) if tag != well])
    assert not others.is_empty()
    assert others.separation_check(inside, rule("nwell.2a")).is_empty()
    assert (others & inside).is_empty()


def test_c_top_stands_clear_of_every_other_part(placed):
    section, _ = placed
    mim = named(section, floorplan.MIM)
    (capm,) = boxes(mim, "capm")
    keepout = mim.device.keepout.moved(mim.dx, mim.dy)
    kept = [db.Box(*map(int, box)) for box in section.shapes.of_kind("keep")]
    assert any(box.contains(keepout.p1) and box.contains(keepout.p2) for box in kept)
    for part in section.parts:
        if part is mim:
            continue
        extent = part.shapes.extent()
        assert not extent.overlaps(keepout), part.name
        assert not extent.overlaps(capm), part.name


def tap_gap(placed):
    section, design = placed
    (diffusion,) = boxes(named(section, floorplan.LEAK), "pdiff")
    (tap,) = boxes(named(section, "tap:o"), "ntap")
    assert diffusion.height() == block.nm(design.spec.devices[floorplan.LEAK].w)
    return diffusion.bottom - tap.top


def test_tap_reaches_a_diffusion_just_short_of_the_latchup_distance(placed):
    width = block.LATCHUP - tap_gap(placed) - 5
    found, _ = macros(monitor(M_ol={"w": width / 1000}))
    (diffusion,) = boxes(named(found["m"], floorplan.LEAK), "pdiff")
    assert diffusion.height() == width


def test_tap_that_misses_by_the_grid_is_refused(placed):
    width = block.LATCHUP - tap_gap(placed)
    with pytest.raises(block.LayoutError, match="does not reach within 14.0 um"):
        macros(monitor(M_ol={"w": width / 1000}))


@pytest.mark.parametrize("changes, message", [
    ({"M_ol": {"type": "nfet_01v8"}}, "needs M_ol, a pfet"),
    ({"M_ol": {"stack": 2}}, "single gate"),
    ({"M_ol": {"fingers": 2}}, "single gate"),
])
def test_floorplan_refuses_an_m_ol_it_cannot_draw(changes, message):
    with pytest.raises(block.LayoutError, match=message):
        macros(monitor(**changes))


@pytest.mark.parametrize("other", ["M_o1", "M_zu"])
def test_floorplan_refuses_m_ol_on_the_well_of_another_pfet(other):
    design_spec = monitor()
    nets = block.terminals(design_spec)
    nets[floorplan.LEAK] = dict(nets[floorplan.LEAK], b=nets[other]["b"])
    message = f"M_ol needs a well of its own, but its body vdd is the well of .*{other}"
    with pytest.raises(block.LayoutError, match=message):
        floorplan.Floorplan(design_spec, nets)

    nets[other] = dict(nets[other], b="o")
    nets[floorplan.LEAK] = dict(nets[floorplan.LEAK], b="o")
    with pytest.raises(block.LayoutError, match=f"its body o is the well of {other} too"):
        floorplan.Floorplan(design_spec, nets)
