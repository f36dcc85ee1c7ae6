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


def test_operating_point_output_parsed_and_garbled_refused():
    assert sizing.parse_operating_point("v(xdut.ref) = 6.2e-01\ni(vdd) = -3.4e-07\n", "tt") == (0.62, 3.4e-07)
    with pytest.raises(sizing.OperatingPointError, match="no i\\(vdd\\)"):
        sizing.parse_operating_point("v(xdut.ref) = 6.2e-01\n", "tt")
    with pytest.raises(sizing.OperatingPointError, match="no v\\(xdut.ref\\)"):
        sizing.parse_operating_point("nothing here\n", "tt")


def test_misses_just_past_each_limit():
    base = {"fall_v": 1.45, "rise_v": 1.49, "hyst_mv": 40.0}
    assert sizing.misses({"tt": base}) == []
    cases = [("fall_v", 1.3499, "trip_falling"), ("fall_v", 1.6501, "trip_falling"),
             ("rise_v", 1.7101, "release"), ("hyst_mv", 19.99, "hysteresis")]
    for key, value, row in cases:
        found = sizing.misses({"tt": dict(base, **{key: value})})
        assert len(found) == 1 and found[0].startswith(f"{row} at tt")
    assert sizing.misses({"tt": dict(base, fall_v=1.35, rise_v=1.71, hyst_mv=20.0)}) == []


def test_monitor_netlist_has_its_divider_pair_and_segments():
    text = netlist.render(design())
    assert ".subckt brownout vdd vss pgood" in text
    assert len(re.findall(r"^XQ_2_\d ", text, re.M)) == 8
    assert re.search(r"^XQ_1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68$", text, re.M)
    top = design().devices["R_top"].stack
    assert len(re.findall(r"^XR_top_\d+ ", text, re.M)) == top
    assert re.search(rf"^XR_top_{top} r_top_{top - 1} tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=40$", text, re.M)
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
        parse_with("R_bot", 'type = "res_xhigh_po"\nw = 0.35\nl = 41.0\nstack = 23\n')
