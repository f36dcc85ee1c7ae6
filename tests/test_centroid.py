import random
import sys
from pathlib import Path

import pytest

from dielectric_sizer import centroid

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import centroid_cases as cases  # noqa: E402

PHRASE = "centroid offset"


def run(capsys, path, *pairs, report=None):
    argv = [str(path)] + [f"--pair={pair}" for pair in pairs]
    if report:
        argv += ["--report", str(report)]
    status = centroid.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


def offsets(path, *pairs):
    return [offset for _, _, _, offset in centroid.centroids(path, [centroid.parse_pair(pair) for pair in pairs])]


def test_cross_quad_is_matched(tmp_path, capsys):
    gds = cases.write(tmp_path / "quad.gds", cases.cross_quad())
    assert offsets(gds, "M_c1=M_c2") == [0.0]
    status, out, err = run(capsys, gds, "M_c1=M_c2")
    assert status == 0
    assert out.splitlines()[-1] == "violations 0"
    assert PHRASE not in out + err


def test_interleave_of_segments_is_matched(tmp_path, capsys):
    gds = cases.write(tmp_path / "row.gds", cases.interleave())
    assert offsets(gds, "R_top=R_bot,R_sw", "R_bot,R_sw=R_top") == [0.0, 0.0]
    status, out, err = run(capsys, gds, "R_top=R_bot,R_sw")
    assert status == 0
    assert PHRASE not in out + err


@pytest.mark.parametrize("pair", ["M_c1=M_c2", "M_c2=M_c1"])
@pytest.mark.parametrize("shift", [(5, 0), (0, 5)])
def test_one_grid_step_apart_passes(tmp_path, capsys, pair, shift):
    gds = cases.write(tmp_path / "step.gds", cases.cross_quad(shift=shift))
    assert offsets(gds, pair) == [5.0]
    status, out, err = run(capsys, gds, pair)
    assert status == 0
    assert PHRASE not in out + err


@pytest.mark.parametrize("pair", ["M_c1=M_c2", "M_c2=M_c1"])
@pytest.mark.parametrize("shift", [(6, 0), (0, 6), (-6, 0), (0, -6)])
def test_one_step_and_a_nanometre_apart_fails(tmp_path, capsys, pair, shift):
    gds = cases.write(tmp_path / "past.gds", cases.cross_quad(shift=shift))
    assert offsets(gds, pair) == [6.0]
    status, out, err = run(capsys, gds, pair)
    assert status == 1
    assert f"{pair}: " in out and f"{PHRASE} 6.000 nm" in out
    assert out.splitlines()[-1] == "violations 1"


@pytest.mark.parametrize("pair", ["M_c1=M_c2", "M_c2=M_c1"])
def test_diagonal_under_a_step_on_each_axis_fails(tmp_path, capsys, pair):
    # 4 nm along x and along y, each under the limit, are sqrt(32) = 5.657 nm apart
    gds = cases.write(tmp_path / "diagonal.gds", cases.cross_quad(shift=(4, 4)))
    assert offsets(gds, pair) == [pytest.approx(5.657, abs=1e-3)]
    status, out, _ = run(capsys, gds, pair)
    assert status == 1
    assert f"{PHRASE} 5.657 nm" in out


@pytest.mark.parametrize("pairs", [("M_c1=M_c2", "M_d1=M_d2"), ("M_d1=M_d2", "M_c1=M_c2")])
def test_only_the_failing_pair_is_flagged_in_either_order(tmp_path, capsys, pairs):
    gds = cases.write(tmp_path / "two.gds", cases.two_pairs(shift=(0, 6)))
    status, out, _ = run(capsys, gds, *pairs)
    assert status == 1
    flagged = [line for line in out.splitlines() if PHRASE in line]
    assert len(flagged) == 1 and flagged[0].startswith("M_d1=M_d2: ")
    assert out.splitlines()[-1] == "violations 1"
    assert offsets(gds, *pairs) == [6.0 if pair == "M_d1=M_d2" else 0.0 for pair in pairs]


def test_centroids_are_weighted_by_area(tmp_path, capsys):
    # weighted, R_top is at (1.5 * 3 + 4.5 * 1) / 4 = 2.25 um, on R_bot's two units at 2.25 um; a plain mean of
    # the centres, (1.5 + 4.5) / 2 = 3.0 um, would put them 750 nm apart
    gds = cases.write(tmp_path / "weighted.gds", cases.weighted())
    [(_, top, bottom, offset)] = centroid.centroids(gds, [centroid.parse_pair("R_top=R_bot")])
    assert offset == 0.0
    assert top == bottom == (2250, 500)
    assert run(capsys, gds, "R_top=R_bot")[0] == 0


def test_printed_centroid_matches_the_hand_calculation(tmp_path, capsys):
    # M_a: 1 by 1 um at x = 0 and 2 by 1 um at x = 3 um give x = (1 * 0.5 + 2 * 4.0) / 3 = 2.8333 um, y = 0.5 um;
    # M_b: 1 by 1 um at (2.5, 2.0) um is centred on (3.0, 2.5) um, so the offset is
    # sqrt((3.0 - 2.8333)^2 + 2.0^2) um = 2006.932 nm
    gds = cases.write(tmp_path / "hand.gds", cases.hand())
    status, out, _ = run(capsys, gds, "M_a=M_b")
    assert status == 1
    assert "M_a=M_b: (2.8333, 0.5000) um and (3.0000, 2.5000) um, centroid offset 2006.932 nm" in out


@pytest.mark.parametrize("orient", sorted(cases.TURNED))
def test_turned_and_mirrored_instances_are_taken_in_top_coordinates(tmp_path, orient):
    gds = cases.write(tmp_path / "turned.gds", cases.turned(orient))
    [(_, turned, plain, offset)] = centroid.centroids(gds, [centroid.parse_pair("M_a=M_b")])
    left, bottom, right, top = cases.TURNED[orient]
    x, y = cases.ORIGIN
    assert turned == (1000 * (x + (left + right) / 2), 1000 * (y + (bottom + top) / 2))
    assert offset == 0.0 and turned == plain


@pytest.mark.parametrize("device", ["M_c9", "M_c"])
def test_device_missing_from_the_gds_fails(tmp_path, capsys, device):
    gds = cases.write(tmp_path / "quad.gds", cases.cross_quad())
    with pytest.raises(centroid.CentroidError, match=f"no instance of {device} in top cell case"):
        centroid.centroids(gds, [centroid.parse_pair(f"M_c1={device}")])
    status, out, err = run(capsys, gds, f"M_c1={device}")
    assert status == 2
    assert device in err and str(gds) in err
    assert PHRASE not in out + err


def test_name_in_both_groups_fails(tmp_path, capsys):
    gds = cases.write(tmp_path / "quad.gds", cases.cross_quad())
    status, _, err = run(capsys, gds, "M_c1=M_c2,M_c1")
    assert status == 2
    assert "M_c1 in both groups of pair M_c1=M_c2,M_c1" in err


@pytest.mark.parametrize("text", ["M_c1", "M_c1=", "=M_c2", "M_c1=M_c2=M_c1", "M_c1=M_c2,", "M_c1 =M_c2", ""])
def test_malformed_pair_fails(tmp_path, capsys, text):
    gds = cases.write(tmp_path / "quad.gds", cases.cross_quad())
    with pytest.raises(centroid.CentroidError, match="malformed --pair"):
        centroid.parse_pair(text)
    status, _, err = run(capsys, gds, text)
    assert status == 2
    assert f"malformed --pair {text!r}" in err


def test_no_pair_fails(tmp_path):
    gds = cases.write(tmp_path / "quad.gds", cases.cross_quad())
    with pytest.raises(SystemExit) as exit:
        centroid.main([str(gds)])
    assert exit.value.code == 2
    with pytest.raises(centroid.CentroidError, match="no pair"):
        centroid.centroids(gds, [])


def test_unnamed_instance_fails(tmp_path, capsys):
    gds = cases.write(tmp_path / "unnamed.gds", cases.unnamed())
    status, _, err = run(capsys, gds, "M_c1=M_c2")
    assert status == 2
    assert "an instance of unit_1x1 at (0.500, 5.000) um in top cell case has no name (GDS property 1)" in err


def test_group_without_area_fails(tmp_path, capsys):
    gds = cases.write(tmp_path / "empty.gds", cases.no_area())
    status, _, err = run(capsys, gds, "M_a=M_b")
    assert status == 2
    assert "the instances of M_a have no area" in err


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.centroids(tmp_path / "none.gds", [(("M_c1",), ("M_c2",))])
    assert run(capsys, tmp_path / "none.gds", "M_c1=M_c2")[0] == 2


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(512))
    with pytest.raises(centroid.CentroidError, match="not a readable layout"):
        centroid.centroids(path, [(("M_c1",), ("M_c2",))])
    status, _, _ = run(capsys, path, "M_c1=M_c2", report=tmp_path / "report.txt")
    assert status == 2
    assert not (tmp_path / "report.txt").exists()


def test_two_top_cells_fail(tmp_path, capsys):
    gds = cases.write(tmp_path / "two.gds", cases.cross_quad(), second_top=True)
    with pytest.raises(centroid.CentroidError, match="2 top cells"):
        centroid.centroids(gds, [(("M_c1",), ("M_c2",))])
    assert run(capsys, gds, "M_c1=M_c2")[0] == 2


def test_report_file_holds_the_printed_text(tmp_path, capsys):
    gds = cases.write(tmp_path / "two.gds", cases.two_pairs(shift=(6, 0)))
    report = tmp_path / "out" / "report.txt"
    status, out, err = run(capsys, gds, "M_c1=M_c2", "M_d1=M_d2", report=report)
    assert status == 1
    assert report.read_text() == out
    assert len(out.splitlines()) == 4
    assert f"{PHRASE} over 5 nm in 1 pair of {gds}" in err
