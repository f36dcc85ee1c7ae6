import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dielectric_sizer import characterize, devices
from dielectric_sizer.netlist import CONTACTED_DIFF_UM

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "data" / "devices"
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"

# off the table grid in both V_GS and V_DS, one point low in weak inversion and one near the top
BIASES = ((0.125, 0.15), (0.335, 0.35))
DEVICES = (("nfet_01v8", 1.0, 1.0), ("pfet_01v8", 1.0, 1.0), ("pfet_01v8_lvt", 4.0, 1.0))

# the fresh point may miss by the fit's own worst residual on the grid plus 2 % for the
# step between grid points, and never by more than 6 %
SLACK = 0.02
CEILING = 0.06


@pytest.fixture(scope="module")
def library():
    return devices.load(TABLES)


def _operating_point(kind, corner, lib):
    lines = [
        f"* fresh operating point of {kind} at {corner.name}",
        f".lib {lib} {corner.process}",
        f".temp {corner.temp:g}",
        ".option gmin=1e-15",
        "Vrail rail 0 0.4",
    ]
    index = 0
    for device, l, w in DEVICES:
        if device != kind:
            continue
        for vgs, vds in BIASES:
            if characterize.is_pmos(kind):
                gate, drain, source = 0.4 - vgs, 0.4 - vds, "rail"
            else:
                gate, drain, source = vgs, vds, "0"
            area = w * CONTACTED_DIFF_UM
            perimeter = 2 * (w + CONTACTED_DIFF_UM)
            lines += [
                f"Vg{index} g{index} 0 {gate:g}",
                f"Vd{index} d{index} 0 {drain:g}",
                f"X{index} d{index} g{index} {source} {source} sky130_fd_pr__{kind} W={w:g} L={l:g} nf=1 "
                f"AD={area:g} AS={area:g} PD={perimeter:g} PS={perimeter:g}",
            ]
            index += 1
    lines += [".op", ".end"]

    def read(job, raw):
        return [abs(float(raw.get_trace(f"i(vd{i})").get_wave()[0])) for i in range(index)]

    return characterize.Job(f"op_{kind}_{corner.name}", "\n".join(lines) + "\n", kind, corner, (), read)


def test_model_matches_a_fresh_operating_point(library, tmp_path):
    corners = {corner.name: corner for corner in characterize.read_corners(LIMITS)}
    lib = characterize.model_library()
    jobs = [_operating_point(kind, corners[name], lib) for kind, _, _ in DEVICES for name in ("tt_27C", "ff_70C")]
    results = characterize.run_jobs(jobs, tmp_path, workers=len(jobs))

    for kind, l, w in DEVICES:
        for name in ("tt_27C", "ff_70C"):
            model = library.model(kind, l, w, name)
            for (vgs, vds), measured in zip(BIASES, results[f"op_{kind}_{name}"]):
                predicted = model.current(vgs, vds) + library.floor(kind, w, vds, name)
                error = abs(math.log(predicted / measured))
                bound = min(model.max_error + SLACK, CEILING)
                assert error <= bound, f"{kind} L = {l} at {name}, {vgs} V, {vds} V: {error:.3f} > {bound:.3f}"


def test_exact_table_point_is_the_fit(library):
    model = library.model("nfet_01v8", 1, 1.0, "tt_27C")
    assert not model.interpolated
    assert (model.l, model.w, model.corner) == (1.0, 1.0, "tt_27C")
    assert model.rms < 0.05
    assert 1.0 <= model.n <= 2.0


def test_current_scales_with_geometry(library):
    model = library.model("nfet_01v8", 2, 0.42, "tt_27C")
    base = model.current(0.2, 0.2)
    assert isinstance(base, float)
    assert model.current(0.2, 0.2, w=0.84) == pytest.approx(2 * base)
    assert model.current(0.2, 0.2, l=4) == pytest.approx(base / 2)
    values = model.current(np.array([0.1, 0.2, 0.3]), 0.2)
    assert values.shape == (3,)
    assert np.all(np.diff(values) > 0)
    assert model.current(0.2, 0.0) == 0.0


def test_current_refuses_a_negative_drain_voltage(library):
    model = library.model("nfet_01v8", 2, 0.42, "tt_27C")
    with pytest.raises(ValueError, match="magnitude"):
        model.current(0.2, -0.1)


@pytest.mark.parametrize("l", [1.05, 1.95])
def test_length_between_table_points_interpolates_towards_the_nearer(library, l):
    low = library.model("pfet_01v8_lvt", 1, 1.0, "tt_27C")
    high = library.model("pfet_01v8_lvt", 2, 1.0, "tt_27C")
    between = library.model("pfet_01v8_lvt", l, 1.0, "tt_27C")
    assert between.interpolated
    assert min(low.vt, high.vt) <= between.vt <= max(low.vt, high.vt)
    nearer, farther = (low, high) if l < 1.5 else (high, low)
    assert abs(between.vt - nearer.vt) < abs(between.vt - farther.vt)
    assert between.rms == max(low.rms, high.rms)


@pytest.mark.parametrize("w", [1.2, 4.8])
def test_width_between_table_points_interpolates_towards_the_nearer(library, w):
    low = library.model("nfet_01v8", 1, 1.0, "ss_70C")
    high = library.model("nfet_01v8", 1, 5.0, "ss_70C")
    between = library.model("nfet_01v8", 1, w, "ss_70C")
    nearer, farther = (low, high) if w < 3 else (high, low)
    assert abs(between.vt - nearer.vt) < abs(between.vt - farther.vt)


def test_bracket_ignores_the_order_of_the_table():
    assert devices._bracket([1, 4, 2], 2.5, logarithmic=False) == (2, 4, 0.25)
    assert devices._bracket([4, 2, 1], 2.5, logarithmic=False) == (2, 4, 0.25)
    assert devices._bracket([2, 1], 2, logarithmic=True) == (2, 2, 0.0)


def test_worst_fit_is_the_largest_in_either_order():
    small = devices.Model("nfet_01v8", "tt_27C", 1, 1, 27, 1e-7, 0.5, 1.4, 0.0, 0.01, 0.02)
    large = devices.Model("nfet_01v8", "tt_27C", 2, 1, 27, 1e-7, 0.5, 1.4, 0.0, 0.03, 0.09)
    assert devices.worst([small, large]) is large
    assert devices.worst([large, small]) is large
    rms, _ = devices.summary([small, large])
    assert rms == pytest.approx(math.sqrt((0.01**2 + 0.03**2) / 2))


def test_unknown_corner_is_refused(library):
    with pytest.raises(devices.DeviceTableError, match="unknown corner 'sf'"):
        library.model("nfet_01v8", 1, 1.0, "sf")


def test_unknown_kind_is_refused(library):
    with pytest.raises(devices.DeviceTableError, match="unknown device kind 'nfet_03v3'"):
        library.model("nfet_03v3", 1, 1.0, "tt_27C")


@pytest.mark.parametrize("l", [0.1, 8.5])
def test_length_outside_the_table_is_refused(library, l):
    with pytest.raises(devices.DeviceTableError, match="length .* outside the nfet_01v8 table"):
        library.model("nfet_01v8", l, 1.0, "tt_27C")


@pytest.mark.parametrize("w", [0.3, 5.5])
def test_width_outside_the_table_is_refused(library, w):
    with pytest.raises(devices.DeviceTableError, match="width .* outside"):
        library.model("nfet_01v8", 1, w, "tt_27C")


def test_lvt_table_starts_at_its_own_minimum_length(library):
    with pytest.raises(devices.DeviceTableError, match="outside the pfet_01v8_lvt table"):
        library.model("pfet_01v8_lvt", 0.15, 1.0, "tt_27C")


def test_junction_leak_follows_the_table(library):
    rows = [
        line.split(",")
        for line in (TABLES / "junctions.csv").read_text().splitlines()
        if line.startswith("ss_70C,") and ",pfet_01v8," in line
    ]
    v, area, perimeter = (float(field) for field in rows[19][3:])
    expected = 2.0 * area + 3.0 * perimeter
    assert library.junction_leak(2.0, 3.0, v, "ss_70C", kind="p") == pytest.approx(expected)
    assert library.junction_leak(2.0, 3.0, v, "ss_70C", kind="pfet_01v8") == pytest.approx(expected)
    assert library.junction_leak(2.0, 3.0, 0.0, "ss_70C", kind="p") == 0.0


def test_junction_leak_grows_with_temperature(library):
    cold = library.junction_leak(1.0, 1.0, 0.2, "ss_0C")
    hot = library.junction_leak(1.0, 1.0, 0.2, "ss_70C")
    assert 0 < cold < hot


@pytest.mark.parametrize("v", [-0.01, 0.46])
def test_junction_bias_outside_the_table_is_refused(library, v):
    with pytest.raises(devices.DeviceTableError, match="outside the junction table"):
        library.junction_leak(1.0, 1.0, v, "tt_27C")


def test_junction_refuses_unknown_kind_corner_and_negative_size(library):
    with pytest.raises(devices.DeviceTableError, match="unknown junction kind"):
        library.junction_leak(1.0, 1.0, 0.2, "tt_27C", kind="q")
    with pytest.raises(devices.DeviceTableError, match="unknown corner"):
        library.junction_leak(1.0, 1.0, 0.2, "nokit")
    with pytest.raises(devices.DeviceTableError, match="must not be negative"):
        library.junction_leak(-1.0, 1.0, 0.2, "tt_27C")


def _synthetic_tables(folder, params):
    # tables written from the model itself, for one corner and two lengths per kind
    folder.mkdir()
    temp = 27.0
    ut = devices.thermal_voltage(temp)
    junction = [characterize.GENERATED, ",".join(characterize.JUNCTION_COLUMNS)]
    for kind in characterize.LENGTHS:
        for v in np.arange(1, 41) * 0.01:
            junction.append(f"tt,27,{kind},{v:.2f},1e-15,2e-16")
    (folder / "junctions.csv").write_text("\n".join(junction) + "\n")

    library = devices.Library({}, devices._read_junctions(folder / "junctions.csv"))
    for kind in characterize.LENGTHS:
        lines = [characterize.GENERATED, ",".join(characterize.MOS_COLUMNS)]
        for l in (1.0, 2.0):
            w = 1.0
            for vds in (0.05, 0.2, 0.4):
                for vgs in np.arange(0, 41, 2) * 0.01:
                    current = devices.channel_current(*params, ut, w / l, vgs, vds)
                    current += library.floor(kind, w, vds, "tt")
                    lines.append(f"tt,27,{w:g},{l:g},{vgs:.2f},{vds:g},{current:.6g}")
        (folder / f"{kind}.csv").write_text("\n".join(lines) + "\n")


def test_fit_recovers_known_parameters(tmp_path):
    params = (3e-8, 0.32, 1.45, 0.04)
    _synthetic_tables(tmp_path / "tables", params)
    model = devices.load(tmp_path / "tables").model("pfet_01v8_lvt", 2, 1.0, "tt")
    assert model.rms < 1e-3
    assert model.vt == pytest.approx(params[1], abs=0.01)
    assert model.n == pytest.approx(params[2], rel=0.02)
    assert model.sigma == pytest.approx(params[3], abs=0.005)
    assert model.i0 == pytest.approx(params[0], rel=0.2)


@pytest.fixture
def copied(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    return folder


def test_missing_table_is_refused(copied):
    (copied / "pfet_01v8.csv").unlink()
    with pytest.raises(devices.DeviceTableError, match="pfet_01v8.csv: missing"):
        devices.load(copied)


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(devices.DeviceTableError, match="no such folder"):
        devices.load(tmp_path / "nothing")


@pytest.mark.parametrize(
    "row, message",
    [
        ("tt,27,1,1,0.1,0.05", "expected 7 fields"),
        ("tt,27,1,1,0.1,0.05,lots", "not a number"),
        ("tt,27,1,1,0.1,0.05,nan", "not a finite number"),
        ("tt,27,1,1,0.1,0.05,-1e-12", "w, l, vds and id must be positive"),
        ("tt_27C,30,1,1,0.1,0.05,1e-12", "corner tt_27C has two temperatures"),
        (",27,1,1,0.1,0.05,1e-12", "no corner name"),
    ],
)
def test_garbled_row_is_refused(copied, row, message):
    path = copied / "nfet_01v8.csv"
    lines = path.read_text().splitlines()
    lines.insert(10, row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(devices.DeviceTableError, match=f"nfet_01v8.csv:11: {message}"):
        devices.load(copied)


def test_repeated_bias_is_refused(copied):
    path = copied / "nfet_01v8.csv"
    lines = path.read_text().splitlines()
    lines.append(lines[5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(devices.DeviceTableError, match="repeats a bias"):
        devices.load(copied)


def test_table_without_the_generator_line_is_refused(copied):
    path = copied / "junctions.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(devices.DeviceTableError, match="not a table written by dielectric-sizer characterize"):
        devices.load(copied)


def test_wrong_header_is_refused(copied):
    path = copied / "pfet_01v8_lvt.csv"
    path.write_text(path.read_text().replace("corner,temp,w,l,vgs,vds,id", "corner,temp,l,w,vgs,vds,id"))
    with pytest.raises(devices.DeviceTableError, match="the header must be"):
        devices.load(copied)


def test_junction_rows_missing_for_a_corner_are_refused(copied):
    path = copied / "junctions.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("ff_70C,70,pfet_01v8_lvt,")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(devices.DeviceTableError, match="no rows for pfet_01v8_lvt at ff_70C"):
        devices.load(copied)


def test_report_names_every_table(library, capsys):
    library = devices.Library(
        {"nfet_01v8": {key: group for key, group in library.tables["nfet_01v8"].items() if key[0] == "tt_27C"}},
        library.junctions,
    )
    devices.report(library)
    out = capsys.readouterr().out
    assert "nfet_01v8" in out and "all" in out
    assert devices.main([]) == 2


def test_report_of_an_empty_table_is_refused(library):
    with pytest.raises(devices.DeviceTableError, match="no fits"):
        devices.report(devices.Library({"nfet_01v8": {}}, library.junctions))
