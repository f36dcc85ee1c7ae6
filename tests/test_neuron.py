import dataclasses
import math

import pytest

from dielectric_sizer import sizing, spec
from dielectric_sizer.corners import Corner
from dielectric_sizer.devices import Model, thermal_voltage
from dielectric_sizer.neuron import Neuron, junctions_on
from dielectric_sizer.nodecap import NodeCaps
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = Corner("tt", "tt", 0.4, 27.0)

# the inverter sits 0.2 V below threshold at its switching point, where the exponential law and so the
# hand formula hold within a few percent, and it carries about a nanoampere there so that na follows mem;
# the pfet_01v8 (M_Na, M_p2) and the nfet stacks stay far off
PARAMETERS = {
    "pfet_01v8_lvt": dict(i0=1e-5, vt=0.4, n=1.4, sigma=0.0),
    "pfet_01v8": dict(i0=1e-9, vt=0.9, n=1.4, sigma=0.0),
    "nfet_01v8": dict(i0=1e-6, vt=0.4, n=1.4, sigma=0.0),
}
FIRST_INVERTER_L = 0.5
OFF = dict(i0=1e-9, vt=0.9, n=1.4, sigma=0.0)


class Library:
    def model(self, kind, l, w, corner):
        parameters = PARAMETERS[kind] if kind != "nfet_01v8" or l == FIRST_INVERTER_L else OFF
        return Model(kind, corner, l, w, 27.0, rms=0.0, max_error=0.0, **parameters)

    def junction_leak(self, area, perimeter, v, corner, kind="n"):
        return 0.0


def flat_caps(mem=100e-15, na=0.1e-15, k=500e-15):
    biases = [0.0, 0.4]
    return NodeCaps("tt", {"mem": biases, "na": biases, "k": biases},
                    {"mem": [mem, mem], "na": [na, na], "k": [k, k]})


def neuron(caps=None):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    return Neuron(design, Library(), CORNER, caps or flat_caps(), ""), design


def test_v_sw_against_hand_formula():
    model, design = neuron()
    p1, n1 = design.devices["M_p1"], design.devices["M_n1"]
    ut = thermal_voltage(27.0)
    p, n = PARAMETERS["pfet_01v8_lvt"], PARAMETERS["nfet_01v8"]
    # the drain factor 1 - exp(-V_DS / U_T) is the same on both sides at na = VDD / 2
    hand = (0.4 - p["vt"] + n["vt"] + 1.4 * ut * math.log(p["i0"] * (p1.w / p1.l) / (n["i0"] * (n1.w / n1.l)))) / 2
    assert model.v_sw() == pytest.approx(hand, abs=2e-3)


def test_t_int_against_hand_value():
    model, _ = neuron()
    v_sw = model.v_sw()
    for current in (1e-12, 10e-12):
        hand = 100e-15 * v_sw / current
        assert model.t_int(current) == pytest.approx(hand, rel=0.05)


def test_t_int_scales_with_capacitance():
    small, _ = neuron(flat_caps(mem=100e-15))
    large, _ = neuron(flat_caps(mem=200e-15))
    assert large.t_int(10e-12) / small.t_int(10e-12) == pytest.approx(2.0, rel=0.02)


def test_junctions_take_the_gate_edge_off_the_sidewall():
    text = (
        "X7 vdd na mem vdd sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=0.5\n"
        "X0 mem k m_k_1 vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0441 ps=0.63 w=0.42 l=4\n"
        "X12 mem vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
    )
    found = junctions_on(text, "mem")
    assert [(j.kind, j.area) for j in found] == [("p", 0.14), ("n", 0.1197)]
    assert found[0].perimeter == pytest.approx(0.28)
    assert found[1].perimeter == pytest.approx(0.99)


def test_junction_without_areas_is_refused():
    with pytest.raises(Exception, match="lacks W, AD or PD"):
        junctions_on("X0 mem k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4\n", "mem")


def figures(**changes):
    base = {"ratio": 10.0, "spikes_1p": 3, "spikes_10p": 30, "refr_10p_ms": 15.0,
            "leak_pa": 0.0, "c_mem_ff": 120.0, "v_sw": 0.2, "drive_pa": 5.0}
    base.update(changes)
    return base


def test_misses_just_past_each_limit():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    assert sizing.misses(design, {"tt": figures()}, area=399.0) == []
    cases = {
        "integration_ratio at tt": figures(ratio=12.01),
        "fires_1p at tt": figures(spikes_1p=1),
        "refractory at tt": figures(refr_10p_ms=9.99),
        "leakage budget at tt": figures(leak_pa=-0.181),
    }
    for row, case in cases.items():
        found = sizing.misses(design, {"tt": case})
        assert any(item.startswith(row) for item in found), (row, found)
    assert sizing.misses(design, {"tt": figures(ratio=7.99)})[0].startswith("integration_ratio")
    assert sizing.misses(design, {"tt": figures()}, area=400.5)[0].startswith("area")


def test_misses_name_every_corner_in_both_orders():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    good, bad = figures(), figures(ratio=13.0)
    first = sizing.misses(design, {"ss_cold": bad, "ff_hot": good})
    second = sizing.misses(design, {"ss_cold": good, "ff_hot": bad})
    assert first == ["integration_ratio at ss_cold: 13"]
    assert second == ["integration_ratio at ff_hot: 13"]


def test_quiet_row_from_positive_leakage():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    # 120 fF charged to 0.2 V by 0.1 pA takes 0.24 s, by 0.13 pA 0.18 s
    assert not any("quiet" in item for item in sizing.misses(design, {"tt": figures(leak_pa=0.1)}))
    found = sizing.misses(design, {"tt": figures(leak_pa=0.13)})
    assert any(item.startswith("quiet at tt") for item in found)


def test_drive_miss_just_past_its_limit():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    assert design.target["drive_min_pa"] == 1.5
    assert sizing.misses(design, {"ss_cold": figures(drive_pa=1.5)}) == []
    found = sizing.misses(design, {"ss_cold": figures(drive_pa=1.49)})
    assert found == ["first inverter drive at ss_cold: 1.49 pA at V_sw"]
    # tt is no drive corner, so a weak inverter there is no miss of this row
    assert sizing.misses(design, {"tt": figures(drive_pa=0.1)}) == []


class SkewedLibrary(Library):
    """The nfet threshold moves with the corner's tables: 50 mV up at ss_0C."""

    def model(self, kind, l, w, corner):
        model = super().model(kind, l, w, corner)
        if kind == "nfet_01v8" and corner == "ss_0C":
            return Model(kind, corner, l, w, 27.0, rms=0.0, max_error=0.0,
                         **dict(PARAMETERS[kind], vt=PARAMETERS[kind]["vt"] + 0.05))
        return model


def test_drive_is_the_least_over_the_drive_corners_in_both_orders(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    slow = Corner("ss_cold", "ss", 0.4, 0.0)
    library = SkewedLibrary()
    each = [sizing.Sizer(design, library, [CORNER], tmp_path, [corner]).drive(design) for corner in (CORNER, slow)]
    assert each[1] < each[0]
    for order in ([CORNER, slow], [slow, CORNER]):
        assert sizing.Sizer(design, library, [CORNER], tmp_path, order).drive(design) == pytest.approx(each[1])


class SizedLibrary(Library):
    def lengths(self, kind, corner):
        return [0.35, 1.0, 4.0, 16.0]


def targets(design, **changes):
    return dataclasses.replace(design, target=dict(design.target, **changes))


def test_inverter_takes_the_smallest_scale_that_reaches_the_drive(tmp_path):
    # the made-up models put V_sw between 0.18 and 0.25 V over the lengths of the table
    design = targets(spec.load(ROOT / "spec" / "lif_neuron.toml"), v_sw_v=0.2)
    sizer = sizing.Sizer(design, SizedLibrary(), [CORNER], tmp_path, [CORNER])
    sizer.caps = {CORNER.name: flat_caps()}
    base = sizer.drive(sizer._threshold(design))
    # the drive grows with the scale of both widths, so a target just past the unscaled drive needs the next scale
    sized = sizer.size_inverter(targets(design, drive_pa=1.01 * base, drive_min_pa=0.5 * base))
    assert sized.devices["M_n1"].w == pytest.approx(design.devices["M_n1"].w * sizing.DRIVE_SCALES[1], abs=0.005)
    assert sized.devices["M_p1"].w == sized.devices["M_n1"].w * design.devices["M_p1"].w / design.devices["M_n1"].w
    assert sizer.neuron(sized, CORNER).v_sw() == pytest.approx(design.target["v_sw_v"], abs=2e-3)
    assert sizer.drive(sized) >= 1.01 * base


def test_inverter_falls_back_to_the_strongest_and_refuses_below_the_least(tmp_path):
    design = targets(spec.load(ROOT / "spec" / "lif_neuron.toml"), v_sw_v=0.2)
    sizer = sizing.Sizer(design, SizedLibrary(), [CORNER], tmp_path, [CORNER])
    sizer.caps = {CORNER.name: flat_caps()}
    strongest = sizer.size_inverter(targets(design, drive_pa=1e9, drive_min_pa=1.0))
    assert strongest.devices["M_n1"].w == pytest.approx(design.devices["M_n1"].w * max(sizing.DRIVE_SCALES), abs=0.005)
    with pytest.raises(sizing.SizingError, match="short of"):
        sizer.size_inverter(targets(design, drive_pa=1e9, drive_min_pa=1e9))
