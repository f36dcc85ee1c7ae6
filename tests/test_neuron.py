import dataclasses
import math

import pytest

from dielectric_sizer import sizing, spec
from dielectric_sizer.blocks.lif_neuron import PLATE_MARGIN
from dielectric_sizer.blocks.lif_neuron import sizing as neuron_sizing
from dielectric_sizer.blocks.lif_neuron.equations import Neuron, _series
from dielectric_sizer.blocks.lif_neuron.nodecap import NodeCaps
from dielectric_sizer.corners import Corner
from dielectric_sizer.devices import Model, junctions_on, thermal_voltage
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
    base = {"ratio": 10.0, "spikes_1p": 3, "spikes_10p": 30, "refr_10p_ms": 20.0, "leak_pa": 0.0,
            "mean_leak_pa": 0.0, "rest_leak_pa": -0.001, "c_mem_ff": 120.0, "v_sw": 0.2, "drive_pa": 5.0}
    base.update(changes)
    return base


def test_misses_just_past_each_limit():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    assert neuron_sizing.misses(design, {"tt": figures()}, area=399.0) == []
    assert neuron_sizing.misses(design, {"tt": figures(refr_10p_ms=design.target["refractory_ms"])}) == []
    cases = {
        "integration_ratio at tt": figures(ratio=12.01),
        "fires_1p at tt": figures(spikes_1p=1),
        "refractory at tt": figures(refr_10p_ms=design.target["refractory_ms"] - 0.01),
        "leakage budget at tt": figures(mean_leak_pa=design.target["leak_min_pa"] - 0.001),
        "rest point at tt": figures(rest_leak_pa=0.0),
    }
    for row, case in cases.items():
        found = neuron_sizing.misses(design, {"tt": case})
        assert any(item.startswith(row) for item in found), (row, found)
    assert neuron_sizing.misses(design, {"tt": figures(ratio=7.99)})[0].startswith("integration_ratio")
    assert neuron_sizing.misses(design, {"tt": figures(mean_leak_pa=design.target["leak_max_pa"])}) == []
    assert neuron_sizing.misses(design, {"tt": figures(mean_leak_pa=design.target["leak_max_pa"] + 0.001)})
    assert neuron_sizing.misses(design, {"tt": figures()}, area=400.5)[0].startswith("area")


def test_misses_name_every_corner_in_both_orders():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    good, bad = figures(), figures(ratio=13.0)
    first = neuron_sizing.misses(design, {"ss_cold": bad, "ff_hot": good})
    second = neuron_sizing.misses(design, {"ss_cold": good, "ff_hot": bad})
    assert first == ["integration_ratio at ss_cold: 13"]
    assert second == ["integration_ratio at ff_hot: 13"]


def test_quiet_row_from_positive_leakage():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    # 120 fF charged to 0.2 V by 0.1 pA takes 0.24 s, by 0.13 pA 0.18 s
    assert not any("quiet" in item for item in neuron_sizing.misses(design, {"tt": figures(mean_leak_pa=0.1)}))
    found = neuron_sizing.misses(design, {"tt": figures(mean_leak_pa=0.13)})
    assert any(item.startswith("quiet at tt") for item in found)


def test_drive_miss_just_past_its_limit():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    assert design.target["drive_min_pa"] == 1.5
    assert neuron_sizing.misses(design, {"ss_cold": figures(drive_pa=1.5)}) == []
    found = neuron_sizing.misses(design, {"ss_cold": figures(drive_pa=1.49)})
    assert found == ["first inverter drive at ss_cold: 1.49 pA at V_sw"]
    # tt is no drive corner, so a weak inverter there is no miss of this row
    assert neuron_sizing.misses(design, {"tt": figures(drive_pa=0.1)}) == []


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
    each = [neuron_sizing.Sizer(design, library, [CORNER], tmp_path, [corner]).drive(design) for corner in (CORNER, slow)]
    assert each[1] < each[0]
    for order in ([CORNER, slow], [slow, CORNER]):
        assert neuron_sizing.Sizer(design, library, [CORNER], tmp_path, order).drive(design) == pytest.approx(each[1])


class SizedLibrary(Library):
    def lengths(self, kind, corner):
        return [0.35, 1.0, 4.0, 16.0]


def targets(design, **changes):
    return dataclasses.replace(design, target=dict(design.target, **changes))


def test_inverter_takes_the_smallest_scale_that_reaches_the_drive(tmp_path):
    # the made-up models put V_sw between 0.18 and 0.25 V over the lengths of the table
    design = targets(spec.load(ROOT / "spec" / "lif_neuron.toml"), v_sw_v=0.2)
    sizer = neuron_sizing.Sizer(design, SizedLibrary(), [CORNER], tmp_path, [CORNER])
    sizer.caps = {CORNER.name: flat_caps()}
    base = sizer.drive(sizer._threshold(design))
    # the drive grows with the scale of both widths, so a target just past the unscaled drive needs the next scale
    sized = sizer.size_inverter(targets(design, drive_pa=1.01 * base, drive_min_pa=0.5 * base))
    assert sized.devices["M_n1"].w == pytest.approx(design.devices["M_n1"].w * neuron_sizing.DRIVE_SCALES[1], abs=0.005)
    assert sized.devices["M_p1"].w == sized.devices["M_n1"].w * design.devices["M_p1"].w / design.devices["M_n1"].w
    assert sizer.neuron(sized, CORNER).v_sw() == pytest.approx(design.target["v_sw_v"], abs=2e-3)
    assert sizer.drive(sized) >= 1.01 * base


def test_inverter_falls_back_to_the_strongest_and_refuses_below_the_least(tmp_path):
    design = targets(spec.load(ROOT / "spec" / "lif_neuron.toml"), v_sw_v=0.2)
    sizer = neuron_sizing.Sizer(design, SizedLibrary(), [CORNER], tmp_path, [CORNER])
    sizer.caps = {CORNER.name: flat_caps()}
    strongest = sizer.size_inverter(targets(design, drive_pa=1e9, drive_min_pa=1.0))
    assert strongest.devices["M_n1"].w == pytest.approx(design.devices["M_n1"].w * max(neuron_sizing.DRIVE_SCALES), abs=0.005)
    with pytest.raises(sizing.SizingError, match="short of"):
        sizer.size_inverter(targets(design, drive_pa=1e9, drive_min_pa=1e9))


@pytest.mark.parametrize("first, second", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_series_current_in_both_orders(first, second):
    assert _series(first, second) == pytest.approx(0.75e-12)
    assert _series(-first, -second) == pytest.approx(-0.75e-12)


@pytest.mark.parametrize("first, second", [(1e-12, -3e-12), (-3e-12, 1e-12), (0.0, 1e-12), (1e-12, 0.0)])
def test_series_current_of_opposite_signs_or_an_open_device_is_zero(first, second):
    assert _series(first, second) == 0.0


def test_chain_follows_na():
    model, _ = neuron()
    z, nb = model.chain(0.0)
    assert z < 0.05 * model.vdd and nb > 0.95 * model.vdd
    z, nb = model.chain(model.vdd)
    assert z > 0.95 * model.vdd and nb < 0.05 * model.vdd


def test_charge_follows_nb_against_k():
    model, _ = neuron()
    # na low: z low and nb high, so M_p2 charges k, its source forward biased against the well on k
    assert model.charge(0.0, 0.0) > 0
    z, nb = model.chain(0.0)
    assert model.charge(0.0, 0.0) > model.current("M_p2", nb - z, nb)
    # na high: nb low, so k above it flows back out through M_p2
    assert model.charge(model.vdd, model.vdd) < 0
    assert model.charge(0.5 * model.vdd, model.vdd) < 0


class StrongResetLibrary(Library):
    """The reset and replica units carry the first inverter's nfet law, so that M_K can sink tens of pA."""

    def model(self, kind, l, w, corner):
        if kind == "nfet_01v8":
            return Model(kind, corner, l, w, 27.0, rms=0.0, max_error=0.0, **PARAMETERS[kind])
        return super().model(kind, l, w, corner)


def test_t_ref_from_a_given_peak_just_past_the_release_level():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    model = Neuron(design, StrongResetLibrary(), CORNER, flat_caps(), "")
    release = model.v_release(10e-12)
    assert release is not None
    assert model.t_ref(10e-12, peak=release) == 0.0
    assert model.t_ref(10e-12, peak=release + 1e-3) > 0


def membrane(w, l):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    return sizing.resized(design, "C_mem", w=w, l=l)


@pytest.mark.parametrize("w, l", [(6.0, 8.0), (8.0, 6.0)])
def test_plate_sides_from_the_membrane(w, l):
    design = membrane(w, l)
    plate = neuron_sizing.Sizer.size_plate(design)
    # the plate's gate width runs along the capacitor's length, and its gate length along the width
    assert plate.devices["C_k"].w == pytest.approx(l + 2 * PLATE_MARGIN)
    assert plate.devices["C_k"].l == pytest.approx(w + 2 * PLATE_MARGIN)
    assert plate.devices["C_k"].type == "pfet_01v8"
    assert {name: d for name, d in plate.devices.items() if name != "C_k"} == \
        {name: d for name, d in design.devices.items() if name != "C_k"}


def test_plate_at_the_longest_gate_reads_back():
    side = spec.MOS_L_MAX - 2 * PLATE_MARGIN
    plate = neuron_sizing.Sizer.size_plate(membrane(side, side))
    assert spec.parse(sizing.dump(plate)).devices["C_k"].l == spec.MOS_L_MAX


def test_plate_under_a_membrane_just_past_the_longest_gate_is_refused():
    side = spec.MOS_L_MAX - 2 * PLATE_MARGIN + 0.005
    with pytest.raises(sizing.SizingError, match="longer than the kit's 20.0 um gate"):
        neuron_sizing.Sizer.size_plate(membrane(side, side))


def test_dump_writes_units_that_read_back():
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    text = sizing.dump(sizing.resized(design, "M_p2", units=3))
    assert "[devices.M_p2]" in text and "units = 3" in text
    assert spec.parse(text).devices["M_p2"].units == 3
    assert "units" not in sizing.dump(design)


def test_measure_takes_every_corner_once(tmp_path, monkeypatch):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    slow, fast, skewed = (Corner(name, name[:2], 0.4, 0.0) for name in ("ss_cold", "fs_cold", "sf_cold"))
    measured = []

    def measure(netlist_path, corner, run_dir):
        measured.append(corner.name)
        return flat_caps()
    monkeypatch.setattr(neuron_sizing.nodecap, "measure", measure)
    sizer = neuron_sizing.Sizer(design, Library(), [CORNER, slow], tmp_path, [slow, skewed], [fast, slow])
    sizer.measure(design)
    assert sorted(measured) == ["fs_cold", "sf_cold", "ss_cold", "tt"]
    assert set(sizer.caps) == set(measured)


def test_reset_strength_is_the_least_over_the_reset_corners_in_both_orders(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    slow = Corner("ss_cold", "ss", 0.4, 0.0)
    library = SkewedLibrary()
    each = [neuron_sizing.Sizer(design, library, [CORNER], tmp_path, [], [c]).reset_strength(design) for c in (CORNER, slow)]
    assert each[0] != pytest.approx(each[1], rel=0.1)
    model = Neuron(design, library, CORNER, None, "")
    assert each[0] == pytest.approx(model.current("M_K", 0.4, model.v_sw()) / 10e-12)
    for order in ([CORNER, slow], [slow, CORNER]):
        assert neuron_sizing.Sizer(design, library, [CORNER], tmp_path, [], order).reset_strength(design) == min(each)


def test_reset_strength_without_reset_corners_is_refused(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    with pytest.raises(sizing.SizingError, match="at least one reset corner"):
        neuron_sizing.Sizer(design, Library(), [CORNER], tmp_path).reset_strength(design)


class ResetSizer(neuron_sizing.Sizer):
    """Reset strength and leakage margin by M_K's stack from tables, the margin greatest with M_J at 0.84 um."""

    def __init__(self, design, run_dir, strengths, margins):
        super().__init__(design, Library(), [CORNER], run_dir)
        self.strengths = strengths
        self.margins = margins
        self.asked = []

    def reset_strength(self, design):
        stack = design.devices["M_K"].stack
        assert design.devices["M_C"].stack == stack
        self.asked.append(stack)
        return self.strengths[stack]

    def leak_margin(self, design, corner):
        return self.margins[design.devices["M_K"].stack] - abs(design.devices["M_J"].w - 0.84)


def stacks(design):
    return design.devices["M_K"].stack, design.devices["M_C"].stack, design.devices["M_J"].w


def test_reset_stops_before_a_unit_just_below_the_strength(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    target = design.target["reset_strength"]
    sizer = ResetSizer(design, tmp_path, {2: target - 0.01}, {1: -0.3, 2: 0.5})
    assert stacks(sizer.size_reset(design)) == (1, 1, 0.84)
    assert sizer.asked == [2]


@pytest.mark.parametrize("above", [0.0, 0.01])
def test_reset_adds_a_unit_at_or_just_above_the_strength(tmp_path, above):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    target = design.target["reset_strength"]
    sizer = ResetSizer(design, tmp_path, {2: target + above}, {1: -0.3, 2: 0.5})
    assert stacks(sizer.size_reset(design)) == (2, 2, 0.84)
    assert sizer.asked == [2]


def test_reset_within_the_budget_at_one_unit_needs_no_strength(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    sizer = ResetSizer(design, tmp_path, {}, {1: 0.0})
    assert stacks(sizer.size_reset(design)) == (1, 1, 0.84)
    assert sizer.asked == []


@pytest.mark.parametrize("margins, best", [({1: -0.3, 2: -0.1}, 2), ({1: -0.1, 2: -0.3}, 1)])
def test_reset_stopped_by_strength_keeps_the_greatest_margin_in_both_orders(tmp_path, margins, best):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    target = design.target["reset_strength"]
    sizer = ResetSizer(design, tmp_path, {2: target + 1, 3: target - 0.01}, margins)
    assert stacks(sizer.size_reset(design)) == (best, best, 0.84)
    assert sizer.asked == [2, 3]


LIMIT_S = neuron_sizing.FIRES_MARGIN * neuron_sizing.WINDOW_S


class TimedSizer(neuron_sizing.Sizer):
    """Second spike and refractory period from tables by corner name and M_p2's units or M_ST's stack."""

    def __init__(self, design, run_dir, corners, drive_corners, refractory_corners, table):
        super().__init__(design, Library(), corners, run_dir, drive_corners, (), refractory_corners)
        self.table = table
        self.checked = []

    def _second_spike(self, design, corner, current):
        self.checked.append(corner.name)
        return self.table[corner.name].get(design.devices["M_p2"].units, LIMIT_S)

    def _refractory(self, design, corner):
        self.checked.append(corner.name)
        return self.table[corner.name].get(design.devices["M_ST"].stack, 100.0)


SLOW = Corner("ss_cold", "ss", 0.4, 0.0)
FAST = Corner("fs_cold", "fs", 0.4, 0.0)


@pytest.mark.parametrize("late, units", [(LIMIT_S, 1), (LIMIT_S * (1 + 1e-6), 2)])
def test_driver_checks_the_drive_corners_just_past_the_window(tmp_path, late, units):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    table = {"tt": {}, "ss_cold": {1: late}}
    sizer = TimedSizer(design, tmp_path, [CORNER], [SLOW, CORNER], [], table)
    assert sizer.size_driver(design).devices["M_p2"].units == units
    assert sizer.checked == ["tt", "ss_cold"] * units


def test_driver_ends_at_the_most_units_when_none_fires_in_time(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    late = {units: math.inf for units in range(1, neuron_sizing.MAX_DRIVER_UNITS + 1)}
    sizer = TimedSizer(design, tmp_path, [CORNER], [SLOW], [], {"tt": {}, "ss_cold": late})
    assert sizer.size_driver(design).devices["M_p2"].units == neuron_sizing.MAX_DRIVER_UNITS


@pytest.mark.parametrize("short, stack", [(0.0, 1), (-0.01, 2)])
def test_replica_checks_the_refractory_corners_just_past_the_target(tmp_path, short, stack):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    target = design.target["refractory_ms"]
    table = {"tt": {}, "fs_cold": {1: target + short}}
    sizer = TimedSizer(design, tmp_path, [CORNER], [], [FAST, CORNER], table)
    assert sizer.size_replica(design).devices["M_ST"].stack == stack
    assert sizer.checked == ["tt", "fs_cold"] * stack


def test_replica_refuses_when_a_refractory_corner_never_reaches_the_target(tmp_path):
    design = spec.load(ROOT / "spec" / "lif_neuron.toml")
    short = {stack: 0.0 for stack in range(1, neuron_sizing.MAX_UNITS + 1)}
    sizer = TimedSizer(design, tmp_path, [CORNER], [], [FAST], {"tt": {}, "fs_cold": short})
    with pytest.raises(sizing.SizingError, match="no M_ST stack"):
        sizer.size_replica(design)


def test_static_current_is_the_off_device_of_each_inverter():
    model, _ = neuron()
    off = {name: model.current(name, 0.0, model.vdd) for name in ("M_n1", "M_yp", "M_zn", "M_bp")}
    assert len(set(off.values())) > 1
    assert model.static_current() == pytest.approx(sum(off.values()))
    # an on device of an inverter at rest would carry far more than all of them together
    assert model.current("M_p1", model.vdd, 1e-3) > 10 * model.static_current()


@pytest.mark.parametrize("command", [["size", "spec/lif_neuron.toml"],
                                     ["predict", "spec/lif_neuron.toml", "--netlist", "none.spice"]])
def test_corners_default_to_the_block_limits(command, monkeypatch, capsys):
    from dielectric_sizer import cli, corners

    def load(path):
        raise corners.CornerError(f"{path}: read")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(neuron_sizing.corner_files, "load", load)
    assert cli.main(command) == 2
    assert "signoff/lif_neuron.limits.toml: read" in capsys.readouterr().err
