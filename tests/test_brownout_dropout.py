import shutil
from pathlib import Path

import pytest

from dielectric_sizer import corners, netlist, spec
from dielectric_sizer.blocks.brownout import dropout, settle

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brownout.limits.toml"
SPEC = ROOT / "spec" / "brownout.toml"
VSAT = "@m.xdut.xm_p1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
ID = "@m.xdut.xm_p1_1.msky130_fd_pr__pfet_01v8_lvt[id]"

PRINTOUT = f"""
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1
{ID} = 4.420049e-08
{VSAT} = 1.178917e-01
v(xdut.a) = 6.941498e-01
i(v.xdut.v_p_r_top) = 4.740699e-08
"""


def test_printout_is_read_by_item():
    wanted = [ID, VSAT, "v(xdut.a)", "i(v.xdut.v_p_r_top)"]
    printed = dropout.parse_printout(PRINTOUT, wanted, "ss_cold")
    assert printed == {ID: 4.420049e-08, VSAT: 0.1178917, "v(xdut.a)": 0.6941498,
                       "i(v.xdut.v_p_r_top)": 4.740699e-08}


def test_missing_item_is_named():
    with pytest.raises(dropout.DropoutError, match=r"ss_cold: ngspice printed no v\(xdut\.ct\)"):
        dropout.parse_printout(PRINTOUT, [ID, "v(xdut.ct)"], "ss_cold")


def test_garbled_number_is_named():
    text = PRINTOUT.replace("6.941498e-01", "6.94.1498e-01")
    with pytest.raises(dropout.DropoutError, match=r"ss_cold: ngspice printed v\(xdut\.a\) = 6\.94\.1498e-01"):
        dropout.parse_printout(text, [ID, "v(xdut.a)"], "ss_cold")


TABLE = """ v-sweep  i(v.xdut.v_p_m_p1)  i(v.xdut.v_p_m_p2)
 1.80000000e+00  4.42e-08  4.42e-08
 1.79000000e+00  4.41e-08  4.42e-08
"""


@pytest.mark.parametrize("text, message", [
    (TABLE, "has 2 points, not 3"),
    (TABLE + " 1.78000000e+00  4.40e-08\n", "line 4 of the sweep table has 2 columns, not 3"),
    (TABLE + " 1.78000000e+00  4.40e-08  nan\n", "line 4 of the sweep table holds a word that is not a number"),
    (TABLE.replace("v_p_m_p2", "v_p_m_p3"), r"has no i\(v\.xdut\.v_p_m_p2\)"),
])
def test_short_or_garbled_sweep_table_fails(text, message):
    with pytest.raises(dropout.DropoutError, match=f"ss_cold: .*{message}"):
        dropout.parse_sweep(text, ["M_p1", "M_p2"], 3, "ss_cold")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = corners.Corner("ss_cold", "ss", 1.8, 0.0)
    with pytest.raises(dropout.DropoutError, match="ss_cold: ngspice is not on PATH"):
        dropout.branch_report(spec.load(SPEC), tmp_path / "none.spice", corner, tmp_path, {})


@pytest.mark.parametrize("d1, pg, expected", [(1.0, 1.2, 1.1), (1.2, 1.0, 1.05)])
def test_amplifier_takes_the_larger_side(d1, pg, expected):
    volts = {"a": 0.7, "b": 0.7, "ref": 0.6, "t": 0.2, "d1": d1, "pg": pg, "c1": 1.2, "ct": 0.13}
    saturation = {"M_p1": 0.2, "M_p2": 0.2, "M_p3": 0.2, "M_a1": 0.1, "M_a2": 0.05, "M_c1": 0.04}
    own = dropout.headroom(1.8, volts, saturation)
    assert own["amplifier"] == pytest.approx(expected)
    assert dropout.dropout_supplies(own)["core_a"] == pytest.approx(expected)


def test_report_dropout_against_supply_sweep_at_ss_cold(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    design = spec.load(SPEC)
    # the netlist is written here, because the unit tests run beside the builds that rewrite build/
    path = netlist.write(design, tmp_path)
    corner = next(c for c in corners.load(LIMITS) if c.name == "ss_cold")

    values, idd = settle.settle(design.name, path, corner, design.ports, tmp_path)
    report = dropout.branch_report(design, path, corner, tmp_path, values)
    sweep = dropout.sweep_dropout(design, path, corner, tmp_path, values)

    print(f"supply current {1e6 * idd:.4g} uA;",
          ", ".join(f"{branch} {ua:.4g} uA" for branch, ua in report["branch_ua"].items()))
    for branch in dropout.SWEPT:
        print(f"{branch}: headroom {report['headroom_v'][branch]:.3f} V, "
              f"dropout {report['dropout_v'][branch]:.3f} V, sweep {sweep['dropout_v'][branch]:.2f} V")
    for branch in ("core_a", "core_b", "ref", "comparator"):
        assert report["dropout_v"][branch] == pytest.approx(sweep["dropout_v"][branch], abs=0.1), branch
