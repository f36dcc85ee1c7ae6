import sys
from pathlib import Path

import pytest

from dielectric_sizer import capm

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import capm_cases as cases  # noqa: E402

SIDES = ("left", "right", "bottom", "top")


def check(tmp_path, shapes, name="case.gds"):
    found, _ = capm.markers(cases.write(tmp_path / name, shapes))
    return found


def test_device_wholly_under_capm_gives_the_hand_count(tmp_path):
    found = check(tmp_path, cases.device_under())
    # four edges each of diff, poly and li1, counted by hand
    assert len(found) == 12
    assert sorted({name for name, _ in found}) == ["diff", "li1", "poly"]
    assert all(edge.length() > 0 for _, edge in found)


def test_wire_across_the_capm_edge_is_marked(tmp_path):
    found = check(tmp_path, cases.wire_across())
    assert [name for name, _ in found] == ["met1", "met1"]
    assert sorted(edge.p1.y for _, edge in found) == pytest.approx([4.0, 5.0])


@pytest.mark.parametrize("side", SIDES)
def test_wire_ending_one_step_outside_passes(tmp_path, side):
    assert check(tmp_path, cases.wire_to(side, -cases.STEP)) == []


@pytest.mark.parametrize("side", SIDES)
def test_wire_reaching_one_step_inside_fails(tmp_path, side):
    found = check(tmp_path, cases.wire_to(side, cases.STEP))
    # the wire's end and its two sides over the one step inside; its cut at the capm edge is not marked
    assert len(found) == 3
    assert {name for name, _ in found} == {"met1"}


def test_plate_with_one_step_to_spare_passes(tmp_path):
    assert check(tmp_path, cases.plate(cases.STEP)) == []


@pytest.mark.parametrize("layer", cases.PLATE_LAYERS)
@pytest.mark.parametrize("side", SIDES)
def test_plate_short_by_one_step_fails(tmp_path, layer, side):
    found = check(tmp_path, cases.plate(cases.STEP, short=layer, side=side))
    assert found and {name for name, _ in found} == {layer}


@pytest.mark.parametrize("layer", capm.LAYERS_UNDER)
def test_every_listed_layer_wholly_under_capm_fails(tmp_path, layer):
    found = check(tmp_path, cases.with_capm(**{layer: [(3.0, 3.0, 4.0, 4.0)]}))
    assert [name for name, _ in found] == [layer] * 4


def test_other_layers_under_capm_and_no_capm_pass(tmp_path):
    assert check(tmp_path, cases.with_capm(met2=[(3.0, 3.0, 4.0, 4.0)])) == []
    assert check(tmp_path, {"poly": [(3.0, 3.0, 4.0, 4.0)]}) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(capm.CapmError, match="no such file"):
        capm.markers(tmp_path / "none.gds")
    assert capm.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 8)
    with pytest.raises(capm.CapmError, match="not a readable layout"):
        capm.markers(path)
    assert capm.main([str(path), "--report", str(tmp_path / "report.txt")]) == 2
    assert not (tmp_path / "report.txt").exists()


def test_two_top_cells_fail(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(capm.CapmError, match="2 top cells"):
        capm.markers(path)


def test_report_lists_each_marker_and_ends_with_the_count(tmp_path, capsys):
    gds = cases.write(tmp_path / "wire.gds", cases.wire_across())
    report = tmp_path / "out" / "report.txt"
    assert capm.main([str(gds), "--report", str(report)]) == 1
    lines = report.read_text().splitlines()
    assert lines[-1] == "markers 2"
    assert [line.split()[:2] for line in lines[1:-1]] == [["marker", "met1"]] * 2
    assert "capm.10 violated: 2 markers" in capsys.readouterr().err

    clean = cases.write(tmp_path / "plate.gds", cases.plate(cases.STEP))
    assert capm.main([str(clean), "--report", str(report)]) == 0
    assert report.read_text().splitlines()[-1] == "markers 0"
    # the planted fault's entry looks for this phrase, so a clean run must never print it
    assert "violated" not in "".join(capsys.readouterr())
