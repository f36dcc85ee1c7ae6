import re
from pathlib import Path

import pytest

from dielectric_sizer import netlist, spec
from dielectric_sizer.blocks.brownout import sizing
from dielectric_sizer.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]


def design():
    return spec.load(ROOT / "spec" / "brownout.toml")


def test_trip_release_and_hysteresis_against_hand_values():
    # 0.6 V against 32 segments over 24, the lowest shorted: 1.4 V, 0.6 x 55 / 23 and their difference
    assert sizing.trip(0.6, 32, 24) == pytest.approx(1.4)
    assert sizing.release(0.6, 32, 24, 1) == pytest.approx(0.6 * 55 / 23)
    assert 1e3 * sizing.hysteresis(0.6, 32, 24, 1) == pytest.approx(34.783, abs=1e-3)
    assert sizing.hysteresis(0.6, 32, 24, 1) == pytest.approx(sizing.release(0.6, 32, 24, 1) - 1.4)


def test_hysteresis_grows_with_the_shorted_segment_and_keeps_its_sense():
    one, two = (sizing.hysteresis(0.6, 32, 24, switch) for switch in (1, 2))
    assert 0 < one < two
    assert sizing.release(0.6, 32, 24, 1) > sizing.trip(0.6, 32, 24)


def test_switch_across_the_top_half_is_refused():
    with pytest.raises(SizingError, match="below the trip"):
        sizing.release(0.6, 32, 24, 1, half="top")


@pytest.mark.parametrize("switch, bottom", [(0, 24), (24, 24), (25, 24)])
def test_shorted_segment_outside_the_bottom_half_is_refused(switch, bottom):
    with pytest.raises(SizingError):
        sizing.release(0.6, 32, bottom, switch)


def test_divider_solve_meets_the_hysteresis_and_lands_nearest_the_trip():
    top, bottom, switch = sizing.solve_divider(56, 0.62, 1.45, 35.0)
    assert top + bottom + switch == 56
    point = sizing.trip(0.62, top, bottom + switch)
    assert 1e3 * sizing.hysteresis(0.62, top, bottom + switch, switch) >= 35.0
    # no other split with enough hysteresis lies nearer the target
    for other_switch in sizing.SWITCH_SEGMENTS:
        for other_bottom in range(other_switch + 1, 56):
            if 1e3 * sizing.hysteresis(0.62, 56 - other_bottom, other_bottom, other_switch) >= 35.0:
                assert abs(sizing.trip(0.62, 56 - other_bottom, other_bottom) - 1.45) >= abs(point - 1.45) - 1e-12


def test_divider_solve_refuses_a_hysteresis_out_of_reach():
    with pytest.raises(SizingError, match="no split of 10 segments"):
        sizing.solve_divider(10, 0.62, 1.45, 1e6)


def test_misses_just_past_each_limit():
    base = {"fall_v": 1.45, "rise_v": 1.49, "hyst_mv": 40.0, "idd_ua": 0.4}
    assert sizing.misses({"tt": base}) == []
    cases = [("fall_v", 1.3499, "trip_falling"), ("fall_v", 1.6501, "trip_falling"),
             ("rise_v", 1.7101, "release"), ("hyst_mv", 19.99, "hysteresis"),
             ("idd_ua", 0.5001, "supply_current (stretch)")]
    for key, value, row in cases:
        found = sizing.misses({"tt": dict(base, **{key: value})})
        assert len(found) == 1 and found[0].startswith(f"{row} at tt")
    assert sizing.misses({"tt": dict(base, fall_v=1.35, rise_v=1.71, hyst_mv=20.0, idd_ua=0.5)}) == []


@pytest.mark.parametrize("fall, sigma_mv, row", [
    (1.50, 50.001, "trip_falling_mc"), (1.40, 16.7, "trip_falling_mc"), (1.60, 16.7, "trip_falling_mc")])
def test_mismatch_misses_at_three_sigma(fall, sigma_mv, row):
    figures = {"fall_v": fall, "rise_v": 1.55, "hyst_mv": 40.0, "sigma_trip_mv": sigma_mv}
    found = sizing.misses({"ss_cold": figures}, spread_corners=("ss_cold",))
    assert [item.split(" at ")[0] for item in found] == [row]
    assert sizing.misses({"ss_cold": dict(figures, sigma_trip_mv=16.6)}, spread_corners=("ss_cold",)) == []
    # a corner outside the spread corners is not judged on its spread
    assert sizing.misses({"ss_cold": figures}) == []


def test_release_mismatch_miss_just_past_its_limit():
    figures = {"fall_v": 1.50, "rise_v": 1.65, "hyst_mv": 40.0, "sigma_trip_mv": 20.001}
    found = sizing.misses({"tt": figures}, spread_corners=("tt",))
    assert found == ["release_mc at tt: 1.71 V at three sigma"]


@pytest.mark.parametrize("corner, volts, missed", [
    ("ss_cold", 1.3001, True), ("sf_cold", 1.3001, True), ("ss_cold", 1.30, False), ("ff_hot", 1.45, False)])
def test_dropout_misses_only_at_the_cold_slow_corners(corner, volts, missed):
    found = sizing.dropout_misses({corner: {"dropout_v": {"core_a": 1.0, "comparator": volts}}})
    assert (found == [f"dropout of comparator at {corner}: {volts:.3g} V"]) is missed
    assert missed or found == []


def test_output_solve_moves_ref_and_the_divider_together():
    sized = sizing.solve_output(design(), 0.597, 1.50, 35.0)
    top, bottom, switch = sizing.divider_counts(sized)
    ref = 0.597 * sized.devices["R_3"].stack / design().devices["R_3"].stack
    assert sizing.REF_RANGE[0] <= ref <= sizing.REF_RANGE[1]
    assert 1e3 * sizing.hysteresis(ref, top, bottom, switch) >= 35.0
    # at least as close as the divider alone brings it at the present R_3
    total = sum(sizing.divider_counts(design())[:2])
    alone_top, alone_bottom, alone_switch = sizing.solve_divider(total, 0.597, 1.50, 35.0)
    alone = sizing.trip(0.597, alone_top, alone_bottom + alone_switch)
    assert abs(sizing.trip(ref, top, bottom) - 1.50) <= abs(alone - 1.50)


def test_output_solve_refuses_a_reference_out_of_range():
    with pytest.raises(SizingError, match="ref between 0.6 and 0.75"):
        sizing.solve_output(design(), 0.2, 1.50, 35.0)


def test_monitor_netlist_has_its_divider_pair_and_segments():
    text = netlist.render(design())
    assert ".subckt brownout vdd vss pgood" in text
    assert len(re.findall(r"^XQ_2_\d ", text, re.M)) == 8
    assert re.search(r"^XQ_1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68$", text, re.M)
    top = design().devices["R_top"].stack
    assert len(re.findall(r"^XR_top_\d+ ", text, re.M)) == top
    assert re.search(rf"^XR_top_{top} r_top_{top - 1} tap vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=160$", text, re.M)
    assert re.search(r"^XR_sw s1 vss vss ", text, re.M)
    assert re.search(r"^XM_h s1 pgb vss vss ", text, re.M)


def parse_with(device, table):
    text = (ROOT / "spec" / "brownout.toml").read_text()
    start = text.index(f"[devices.{device}]")
    end = text.index("\n[", start + 1)
    return spec.parse(text[:start] + f"[devices.{device}]\n" + table + text[end:])


@pytest.mark.parametrize("table, message", [
    ('type = "res_xhigh_po"\nw = 0.5\nl = 40.0\n', "is not a width of res_xhigh_po"),
    ('type = "res_xhigh_po"\nw = 0.35\nl = 0.4\n', "lies outside 0.5 to 500.0"),
    ('type = "res_xhigh_po"\nw = 0.35\nl = 40.0\nunits = 2\n', "a resistor takes no fingers or units"),
])
def test_resistor_refusals(table, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with("R_1", table)


@pytest.mark.parametrize("table, message", [
    ('type = "pnp_05v5_W0p68L0p68"\nw = 0.68\nl = 1.0\n', "is drawn 0.68 by 0.68 um"),
    ('type = "pnp_05v5_W0p68L0p68"\nw = 0.68\nl = 0.68\nstack = 2\n', "a bipolar takes no fingers or stack"),
])
def test_bipolar_refusals(table, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with("Q_1", table)


def test_divider_segments_must_share_their_unit():
    with pytest.raises(spec.SpecError, match="devices.R_bot must use the unit of devices.R_top"):
        parse_with("R_bot", 'type = "res_xhigh_po"\nw = 0.35\nl = 161.0\nstack = 23\n')


def spec_text_with(device, table):
    text = (ROOT / "spec" / "brownout.toml").read_text()
    start = text.index(f"[devices.{device}]")
    end = text.index("\n[", start + 1)
    return text[:start] + (f"[devices.{device}]\n" + table if table else "") + text[end:]


@pytest.mark.parametrize("text, named", [
    (lambda: spec_text_with("R_3", ""), "devices.R_3 is missing"),
    (lambda: spec_text_with("R_1", 'type = "res_xhigh_po"\nw = 0.5\nl = 160.0\nstack = 2\n'), "devices.R_1.w"),
    (lambda: spec_text_with("M_c1", 'type = "nfet_01v8"\nw = 8.0\nl = 20.5\n'), "devices.M_c1.l"),
    (lambda: (ROOT / "spec" / "brownout.toml").read_text().replace("v_trip_v = 1.5\n", ""), "target.v_trip_v"),
    (lambda: spec_text_with("Q_1", 'type = "pnp_nokit"\nw = 0.68\nl = 0.68\n'), "pnp_nokit"),
])
def test_size_refuses_a_bad_spec_naming_the_key(tmp_path, capsys, text, named):
    from dielectric_sizer import cli

    path = tmp_path / "brownout.toml"
    path.write_text(text())
    assert cli.main(["size", str(path), "--out", str(tmp_path / "build")]) == 2
    assert named in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
