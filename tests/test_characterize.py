import tomllib
from pathlib import Path

import numpy as np
import pytest

from dielectric_sizer import characterize, cli, corners, devices

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"

CORNERS = """
[[corner]]
name = "warm"
process = "tt"
vdd = 0.4
temp = 45

[[corner]]
name = "slow"
process = "ss"
vdd = 0.4
temp = -10
res = "high"
cap = "high"
"""


class Trace:
    def __init__(self, values):
        self.values = values

    def get_wave(self):
        return self.values


class Raw:
    raw_filename = "fake.raw"

    def __init__(self, traces):
        self.traces = {name: np.asarray(values, dtype=float) for name, values in traces.items()}

    def get_trace(self, name):
        return Trace(self.traces[name])


def write(tmp_path, text, name="limits.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def corner(name, process, temp):
    return corners.Corner(name, process, 0.4, temp)


def test_corners_come_from_the_locked_limits():
    with LIMITS.open("rb") as handle:
        tables = tomllib.load(handle)["corner"]
    found = characterize.read_corners(LIMITS)
    assert [(c.process, c.temp) for c in found] == [(t["process"], t["temp"]) for t in tables]
    assert [c.name for c in found] == ["tt_27C", "ss_0C", "ss_70C", "ff_0C", "ff_70C"]


def test_corners_are_read_in_file_order(tmp_path):
    assert characterize.read_corners(write(tmp_path, CORNERS)) == [
        corner("tt_45C", "tt", 45.0),
        corner("ss_-10C", "ss", -10.0),
    ]


def test_corners_of_one_process_and_temperature_share_their_tables(tmp_path):
    text = CORNERS + '[[corner]]\nname = "slow_low"\nprocess = "ss"\nvdd = 0.38\ntemp = -10\nres = "low"\ncap = "low"\n'
    assert [c.name for c in characterize.read_corners(write(tmp_path, text))] == ["tt_45C", "ss_-10C"]


def test_corners_of_several_files_share_their_tables_in_both_orders(tmp_path):
    first = write(tmp_path, CORNERS, "first.toml")
    second = write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 45\n'
                   '[[corner]]\nname = "skew"\nprocess = "sf"\nvdd = 1.8\ntemp = 0\n', "second.toml")
    assert [c.name for c in characterize.read_corners(first, second)] == ["tt_45C", "ss_-10C", "sf_0C"]
    assert [c.name for c in characterize.read_corners(second, first)] == ["tt_45C", "sf_0C", "ss_-10C"]


def test_corners_of_an_included_file_come_first(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, CORNERS, "base.toml")
    extra = 'include = "base.toml"\n[[corner]]\nname = "skew"\nprocess = "sf"\nvdd = 0.4\ntemp = 0\n'
    assert [c.name for c in characterize.read_corners(write(tmp_path, extra))] == ["tt_45C", "ss_-10C", "sf_0C"]


@pytest.mark.parametrize(
    "text, message",
    [
        ('kind = "analog"\n', r"no \[\[corner\]\] tables"),
        ("corner = []\n", r"no \[\[corner\]\] tables"),
        ('[[corner]]\nname = "tt"\nvdd = 0.4\ntemp = 27\n', "corner 1 is incomplete or garbled"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.4\ntemp = "hot"\n', "temp is not a number"),
        ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.4\ntemp = 27\n' * 2, "corner tt is given twice"),
        ('include = "limits.toml"\n', "includes itself"),
        ("[[corner]\n", "limits.toml"),
    ],
)
def test_corner_file_without_usable_corners_is_refused(tmp_path, monkeypatch, text, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(characterize.CharacterizeError, match=message):
        characterize.read_corners(write(tmp_path, text))


def test_missing_corner_file_is_refused(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="nothing.toml"):
        characterize.read_corners(tmp_path / "nothing.toml")


def test_missing_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(characterize.CharacterizeError, match="PDK_ROOT is not set"):
        characterize.characterize([LIMITS], tmp_path / "out", tmp_path / "run", 1)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        cli.main(["characterize", "--corners", str(LIMITS), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_pdk_root_without_the_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(characterize.CharacterizeError, match="no model library"):
        characterize.model_library()


def test_corner_file_without_corners_stops_characterize(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="no \\[\\[corner\\]\\] tables"):
        characterize.characterize([write(tmp_path, "corner = []\n")], tmp_path / "out", tmp_path / "run", 1)
    assert not (tmp_path / "out").exists()


def test_unknown_process_is_refused(tmp_path):
    limits = write(tmp_path, '[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 0.4\ntemp = 27\n')
    with pytest.raises(characterize.CharacterizeError, match="unknown process 'nokit'"):
        characterize.characterize([limits], tmp_path / "out", tmp_path / "run", 1)


def test_library_holds_the_locked_processes():
    sections = characterize.library_sections(characterize.model_library())
    assert {corner.process for corner in characterize.read_corners(LIMITS)} <= sections


def test_mos_deck_sweeps_every_length_and_width(tmp_path):
    job = characterize.mos_job("nfet_01v8", corner("warm", "ff", 45.0), "kit.lib")
    lines = job.netlist.splitlines()
    assert ".lib kit.lib ff" in lines
    assert ".temp 45" in lines
    assert ".option gmin=1e-15" in lines
    assert ".dc Vgs 0 0.4 0.01 Vds 0.05 0.4 0.05" in lines
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(characterize.WIDTHS) * len(characterize.LENGTHS["nfet_01v8"])
    assert "X0 d0 g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42" in lines


def test_pmos_deck_holds_source_and_body_on_the_rail():
    job = characterize.mos_job("pfet_01v8_lvt", corner("tt", "tt", 27.0), "kit.lib")
    lines = job.netlist.splitlines()
    assert "Vgs rail g 0" in lines
    assert "X20 d20 g rail rail sky130_fd_pr__pfet_01v8_lvt W=5 L=16 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58" in lines


def test_junction_deck_differs_only_in_drain_area_and_sidewall():
    job = characterize.junction_job("pfet_01v8", corner("tt", "tt", 27.0), "kit.lib")
    instances = [line for line in job.netlist.splitlines() if line.startswith("X")]
    assert instances == [
        "X0 j0 j0 j0 rail sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 AD=1 AS=1 PD=2 PS=2",
        "X1 j1 j1 j1 rail sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 AD=101 AS=1 PD=2 PS=2",
        "X2 j2 j2 j2 rail sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 AD=1 AS=1 PD=102 PS=2",
    ]


def _sweep(pmos):
    vgs, vds = np.meshgrid(np.arange(41) * 0.01, np.arange(1, 9) * 0.05)
    vgs, vds = vgs.ravel(), vds.ravel()
    order = np.random.default_rng(1).permutation(vgs.size)
    vgs, vds = vgs[order], vds[order]
    gate, drain = (0.4 - vgs, 0.4 - vds) if pmos else (vgs, vds)
    return vgs, vds, gate, drain


def test_mos_rows_are_sorted_magnitudes_of_the_kept_biases():
    vgs, vds, gate, drain = _sweep(pmos=True)
    job = characterize.Job("p", "", "pfet_01v8", None, ((0.42, 1), (5.0, 2)), characterize.mos_rows)
    current = -(1e-12 * np.exp(vgs / 0.04) * (1 + vds))
    raw = Raw({"v(g)": gate, "v(d)": drain, "i(vm0)": current, "i(vm1)": 10 * current})
    rows = characterize.mos_rows(job, raw)

    assert len(rows) == 2 * 41 * len(characterize.VDS)
    assert rows[0][:4] == (0.42, 1, 0.0, 0.05)
    assert rows[1][2] == pytest.approx(0.01)
    assert {round(row[3], 3) for row in rows} == set(characterize.VDS)
    for w, l, a, b, c in rows:
        assert c == pytest.approx((10 if w == 5.0 else 1) * 1e-12 * np.exp(a / 0.04) * (1 + b))


def test_mos_rows_refuse_a_short_sweep():
    vgs, vds, gate, drain = _sweep(pmos=False)
    job = characterize.Job("n", "", "nfet_01v8", None, ((1.0, 1),), characterize.mos_rows)
    raw = Raw({"v(g)": gate[:-40], "v(d)": drain[:-40], "i(vm0)": vgs[:-40]})
    with pytest.raises(characterize.CharacterizeError, match="expected 205 bias points"):
        characterize.mos_rows(job, raw)


def test_junction_rows_separate_area_and_sidewall():
    v = np.arange(41) * 0.01
    per_area, per_perimeter, floor = 2e-15, 3e-16, 1e-14
    reference = floor + per_area * 1 + per_perimeter * 1
    traces = {
        "v(j)": v,
        "i(vm0)": reference + 0 * v,
        "i(vm1)": reference + per_area * 100 + 0 * v,
        "i(vm2)": reference + per_perimeter * 100 + 0 * v,
    }
    job = characterize.Job("j", "", "nfet_01v8", None, (), characterize.junction_rows)
    rows = characterize.junction_rows(job, Raw(traces))
    assert len(rows) == 40
    assert rows[0][0] == pytest.approx(0.01)
    assert rows[-1][1] == pytest.approx(per_area)
    assert rows[-1][2] == pytest.approx(per_perimeter)


def test_junction_rows_refuse_a_smaller_leak_from_a_larger_junction():
    v = np.arange(41) * 0.01
    traces = {"v(j)": v, "i(vm0)": 1e-14 + 0 * v, "i(vm1)": 0.5e-14 + 0 * v, "i(vm2)": 2e-14 + 0 * v}
    job = characterize.Job("j", "", "nfet_01v8", None, (), characterize.junction_rows)
    with pytest.raises(characterize.CharacterizeError, match="leaks less"):
        characterize.junction_rows(job, Raw(traces))


def _divider(name, text=None):
    netlist = text or f"* {name}\nV1 a 0 0.4\nR1 a b 1k\nR2 b 0 3k\n.op\n.end\n"

    def read(job, raw):
        return float(raw.get_trace("v(b)").get_wave()[0])

    return characterize.Job(name, netlist, "nfet_01v8", None, (), read)


def test_workers_run_in_their_own_folders_with_one_thread(tmp_path):
    jobs = [_divider(f"divider{i}") for i in range(3)]
    results = characterize.run_jobs(jobs, tmp_path, workers=2)
    assert results == {f"divider{i}": pytest.approx(0.3) for i in range(3)}
    for number in range(2):
        init = (tmp_path / f"worker{number}" / ".spiceinit").read_text()
        assert "set num_threads=1" in init.splitlines()
    assert (tmp_path / "worker0" / "divider2.raw").is_file()
    assert not (tmp_path / "worker2").exists()


def test_failed_run_is_reported(tmp_path):
    jobs = [_divider("good"), _divider("broken", "* broken\nV1 a 0 0.4\nX1 a 0 nosuchcell\n.op\n.end\n")]
    with pytest.raises(characterize.CharacterizeError, match="broken: .*ngspice failed"):
        characterize.run_jobs(jobs, tmp_path, workers=2)


def test_workers_must_be_positive(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="at least 1"):
        characterize.run_jobs([_divider("one")], tmp_path, workers=0)


def test_written_tables_load_back(tmp_path):
    written = [corner("tt", "tt", 27.0), corner("hot", "ff", 70.0)]
    results = {}
    for each in written:
        for kind in characterize.LENGTHS:
            results[f"{kind}_{each.name}"] = [
                (1.0, 2, vgs, vds, 1.23456e-12 * np.exp(vgs / 0.04) * (1 + vds))
                for vds in (0.05, 0.4) for vgs in np.arange(6) * 0.01
            ]
            results[f"junction_{kind}_{each.name}"] = [(0.1, 1.5e-15, 2.5e-16), (0.4, 1.6e-15, 2.6e-16)]
    paths = characterize.write_tables(written, results, tmp_path)

    for path in paths:
        assert path.read_text().splitlines()[0] == "# generated by dielectric-sizer characterize; do not edit"
    assert "tt,27,1,2,0,0.05,1.296e-12" in (tmp_path / "nfet_01v8.csv").read_text().splitlines()

    library = devices.load(tmp_path)
    assert library.corners("pfet_01v8") == ["hot", "tt"]
    assert library.junction_leak(1.0, 0.0, 0.4, "hot", kind="p") == pytest.approx(1.6e-15)
