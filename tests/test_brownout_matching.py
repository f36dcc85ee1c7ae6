import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from dielectric_sizer import corners, netlist, spec
from dielectric_sizer.blocks.brownout import matching, settle, sizing
from dielectric_sizer.sizing import resized

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brownout.limits.toml"
CONSTANTS = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2,
             "res_xhigh_po": 4.64e-2, "pnp_05v5_W0p68L0p68": 1.662e-2}
GLOBAL_TEXT = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor
"""


@pytest.fixture(scope="module")
def design():
    return spec.load(ROOT / "spec" / "brownout.toml")


def corner(name):
    return next(c for c in corners.load(LIMITS) if c.name == name)


def test_kit_constants_read_and_a_missing_one_refused():
    assert matching.kit_constants(GLOBAL_TEXT) == pytest.approx(CONSTANTS)
    text = GLOBAL_TEXT.replace("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_high_po")
    with pytest.raises(matching.MatchingError, match="sw_mm_sky130_fd_pr__res_xhigh_po"):
        matching.kit_constants(text)


def test_probes_one_source_a_device_with_its_sigma(design):
    probed, probes = matching.probe_netlist(netlist.render(design), design, CONSTANTS)
    by_device = {probe.device: probe for probe in probes}
    mos = [name for name, device in design.devices.items() if device.is_mos]
    # the MIM across R_top has no mismatch source of its own
    matched = {name for name, device in design.devices.items() if device.is_mos or device.is_resistor or device.is_bjt}
    assert set(design.devices) - matched == {"C_top"}
    assert set(by_device) == matched
    assert len(re.findall(r"^V_m[mrq]_", probed, re.M)) == len(matched)

    # a stack shares one gate source; its sigma is that of its whole gate area
    mirror = design.devices["M_p1"]
    assert len(re.findall(r"^XM_p1_\d+ \S+ mm_m_p1 ", probed, re.M)) == mirror.stack
    assert by_device["M_p1"].sigma == pytest.approx(
        1.089e-2 / math.sqrt(mirror.w * mirror.l * mirror.stack))
    # the comparator's input moves onto ref, so the pair sits balanced, and the start-up is held off
    assert "V_mm_m_c2 mm_m_c2 ref 0" in probed
    assert re.search(r"^XM_ku \S+ mm_m_ku vss vdd ", probed, re.M)
    assert "pgb" not in " ".join(line for line in probed.splitlines() if line.startswith("XM_ku"))
    # eight pnp in parallel share one emitter source
    assert by_device["Q_2"].sigma == pytest.approx(1.662e-2 / math.sqrt(8))
    resistor = design.devices["R_1"]
    assert by_device["R_1"].across == ("b", "e2")
    assert by_device["R_1"].sigma == pytest.approx(4.64e-2 / math.sqrt(resistor.w * resistor.l * resistor.stack))
    assert all(by_device[name].kind == "mos" for name in mos)
    assert probed.index("V_mm_m_p1") < probed.lower().rindex(".ends")


def test_probes_refuse_a_netlist_without_the_pair_or_its_end(design):
    text = netlist.render(design)
    without_pair = "\n".join(line for line in text.splitlines() if not line.startswith("XM_c2 "))
    with pytest.raises(matching.MatchingError, match="no M_c2"):
        matching.probe_netlist(without_pair, design, CONSTANTS)
    with pytest.raises(matching.MatchingError, match="no .ends"):
        matching.probe_netlist(text.replace(".ends brownout", ""), design, CONSTANTS)


PROBES = [
    matching.Probe("M_p1", "mos", "v_mm_m_p1", 2e-3),
    matching.Probe("M_c1", "mos", "v_mm_m_c1", 1e-3),
    matching.Probe("M_c2", "mos", "v_mm_m_c2", 1e-3),
    matching.Probe("R_1", "res", "v_mr_r_1", 0.01, ("b", "e2")),
    matching.Probe("Q_1", "bjt", "v_mq_q_1", 0.02),
]


def printout(sensitivities, nodes=None):
    nodes = {"v(xdut.b)": 0.70, "v(xdut.e2)": 0.65} if nodes is None else nodes
    lines = [f"{name} = {value}" for name, value in nodes.items()]
    lines += [f"s_{source} = {value}" for source, value in sensitivities.items()]
    return "\n".join(lines) + "\n"


def canned(ref=None, c=None):
    ref = ref or {"v_mm_m_p1": 3.0, "v_mm_m_c1": 0.0, "v_mm_m_c2": 0.0, "v_mr_r_1": 5.0, "v_mq_q_1": 4.0}
    c = c or {"v_mm_m_p1": 0.0, "v_mm_m_c1": 50.0, "v_mm_m_c2": -50.0, "v_mr_r_1": 0.0, "v_mq_q_1": 0.0}
    return {"ref": printout(ref), "c": printout(c)}


def test_sensitivities_parsed_with_the_voltage_across_each_resistor():
    table = matching.parse_sens(canned(), PROBES, ("vdd", "vss", "pgood"), "tt")
    assert table["M_p1"] == {"ref": 3.0, "c": 0.0}
    assert table["R_1"]["across"] == pytest.approx(0.05)


@pytest.mark.parametrize("texts, message", [
    ({"ref": printout({"v_mm_m_p1": 1.0}), "c": printout({})}, "printed no sensitivity to v_mm_m_c1"),
    ({"ref": printout({"v_mm_m_p1": 1.0}).replace("1.0", "nan("), "c": ""}, "not a number"),
])
def test_sensitivity_printout_missing_or_garbled_refused(texts, message):
    with pytest.raises(matching.MatchingError, match=re.escape(message)):
        matching.parse_sens(texts, PROBES, ("vdd", "vss", "pgood"), "tt")


def test_sensitivity_printout_without_a_resistor_end_refused():
    texts = canned()
    texts = {key: printout(dict(re.findall(r"^s_(\S+) = (\S+)$", text, re.M)), {"v(xdut.b)": 0.7})
             for key, text in texts.items()}
    with pytest.raises(matching.MatchingError, match=re.escape("no v(xdut.e2)")):
        matching.parse_sens(texts, PROBES, ("vdd", "vss", "pgood"), "tt")


def test_spread_adds_the_shares_and_refers_the_pair_to_its_input():
    table = matching.parse_sens(canned(), PROBES, ("vdd", "vss", "pgood"), "tt")
    sigma_ref, sigma_offset, shares = matching.spread(PROBES, table, corner("tt"))
    thermal = 8.617333e-5 * (27 + 273.15)
    # by hand: 3 x 2 mV, 5 x 1 % of 50 mV and 4 x 2 % of U_T, the pair 1 mV each through a gain of 50 / 50
    expected_ref = math.sqrt((3 * 2e-3) ** 2 + (5 * 0.01 * 0.05) ** 2 + (4 * 0.02 * thermal) ** 2)
    assert sigma_ref == pytest.approx(expected_ref)
    assert sigma_offset == pytest.approx(math.sqrt(2) * 1e-3)
    assert shares["M_p1"] == pytest.approx((6e-3, 0.0))


def test_spread_refuses_a_comparator_without_gain():
    texts = canned(c={"v_mm_m_p1": 0.0, "v_mm_m_c1": 0.0, "v_mm_m_c2": 0.0, "v_mr_r_1": 0.0, "v_mq_q_1": 0.0})
    table = matching.parse_sens(texts, PROBES, ("vdd", "vss", "pgood"), "tt")
    with pytest.raises(matching.MatchingError, match="no gain"):
        matching.spread(PROBES, table, corner("tt"))


def test_trip_sigma_against_a_hand_value(design):
    sized = resized(resized(resized(design, "R_top", stack=33), "R_bot", stack=21), "R_sw", stack=1)
    unit = sized.devices["R_top"]
    segment = 4.64e-2 / math.sqrt(unit.w * unit.l)
    ratio = 55 / 22
    divider = 0.6 * ratio * 33 / 55 * segment * math.sqrt(1 / 33 + 1 / 22)
    expected = math.sqrt((ratio * 8e-3) ** 2 + (ratio * 1e-3) ** 2 + divider ** 2)
    assert sizing.trip_sigma(sized, 0.6, 8e-3, 1e-3, CONSTANTS) == pytest.approx(expected)
    # the ratio of about 2.5 carries a spread of ref into the trip point, not a factor of 1 or 5
    assert 2.4 < sizing.trip_sigma(sized, 0.6, 8e-3, 0.0, CONSTANTS) / 8e-3 < 2.6


@pytest.mark.parametrize("big, grown", [("M_p2", ("M_p1", "M_p2", "M_p3")), ("M_l1", ("M_l1", "M_l2"))])
def test_growth_takes_the_largest_share_in_either_order(design, big, grown):
    small = "M_l1" if big == "M_p2" else "M_p2"
    bigger, names = sizing.grow(design, {big: (5e-3, 0.0), small: (4e-3, 0.0)})
    assert names == grown
    assert bigger.devices[grown[0]].stack == design.devices[grown[0]].stack + 1
    if grown[0] == "M_p1":
        assert bigger.devices["M_o1"].stack == bigger.devices["M_p1"].stack


def test_growth_widens_a_pair_and_stops_at_its_limit(design):
    bigger, names = sizing.grow(design, {"M_c1": (0.0, 2e-3), "M_p1": (1e-3, 0.0)})
    assert names == ("M_c1", "M_c2")
    assert bigger.devices["M_c2"].w == pytest.approx(design.devices["M_c2"].w * 1.5)
    capped = resized(resized(design, "M_c1", w=sizing.WIDTH_MAX), "M_c2", w=sizing.WIDTH_MAX)
    _, names = sizing.grow(capped, {"M_c1": (0.0, 2e-3), "M_p1": (1e-3, 0.0)})
    assert names == ("M_p1", "M_p2", "M_p3")


@pytest.mark.parametrize("v_trip, hysteresis, expected", [
    (1.50, 40.0, 0.15), (1.40, 40.0, 0.05), (1.60, 40.0, 0.05), (1.55, 120.0, 0.04)])
def test_window_margin_takes_the_nearest_limit(v_trip, hysteresis, expected):
    assert sizing.window_margin(v_trip, hysteresis) == pytest.approx(expected)


def test_spread_of_ref_against_thirty_seeds(design, tmp_path):
    """The predicted sigma of ref against 30 mismatch samples at ss_cold, within a factor of 1.5."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    at = corner("ss_cold")
    path = netlist.write(design, tmp_path / "netlist")
    values, _ = settle.settle(design.name, path, at, design.ports, tmp_path / "settle")
    probes, table = matching.sensitivities(design, path, at, tmp_path / "sens", values=values)
    predicted, _, _ = matching.spread(probes, table, at)

    refs = []
    for seed in range(1, 31):
        lines = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in corners.model_lines(at)]
        lines += [f".option gmin=1e-15 seed={seed}", f".temp {at.temp:g}", f".include {path.resolve()}",
                  "xdut vdd 0 pgood brownout", f"vdd vdd 0 {at.vdd:g}"]
        lines += settle.nodeset_lines(values, design.ports)
        lines += [".control", "set num_threads=1", "op", "print v(xdut.ref)", ".endc", ".end", ""]
        deck = tmp_path / f"seed_{seed}.sp"
        deck.write_text("* ref of one mismatch sample\n" + "\n".join(lines))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        found = re.search(r"^v\(xdut\.ref\)\s*=\s*(\S+)", result.stdout, re.M)
        assert found, f"seed {seed}: ngspice printed no ref"
        refs.append(float(found.group(1)))
    measured = statistics.stdev(refs)
    print(f"sigma of ref at ss_cold: predicted {1e3 * predicted:.3g} mV, 30 seeds {1e3 * measured:.3g} mV")
    assert predicted / 1.5 <= measured <= predicted * 1.5
