import pytest

from dielectric_sizer.corners import Corner

from dielectric_sizer.blocks.brownout import settle

PORTS = ("vdd", "vss", "pgood")
NETLIST = """* two devices
.subckt brownout vdd vss pgood
XM_a pg a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 nf=1
XR_1 a r_1_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
XM_b pgood pg vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends brownout
XM_outside x y z w sky130_fd_pr__nfet_01v8 W=1 L=1
"""


def test_nets_inside_the_subcircuit_without_ports_or_parameters():
    assert settle.subcircuit_nets(NETLIST, PORTS) == ["pg", "a", "r_1_1"]


def test_final_values_parsed():
    text = "last_idd = 3.1e-07\nlast_pg = 1.03\nlast_a = 0.64\nlast_r_1_1 = 0.6\nlast_pgood = 1.8\n"
    values, current = settle.parse_settled(text, ["pg", "a", "r_1_1"], PORTS, "tt")
    assert values == {"pg": 1.03, "a": 0.64, "r_1_1": 0.6, "pgood": 1.8}
    assert current == pytest.approx(3.1e-07)


@pytest.mark.parametrize("text, message", [
    ("last_idd = 3.1e-07\nlast_pg = 1.03\nlast_pgood = 1.8\n", "no final value of a"),
    ("last_pg = 1.03\nlast_a = 0.6\nlast_pgood = 1.8\n", "no final value of idd"),
    ("last_idd = 3.1e-07\nlast_pg = 1.0.3\nlast_a = 0.6\nlast_pgood = 1.8\n", "not a number"),
])
def test_final_values_missing_or_garbled_refused(text, message):
    with pytest.raises(settle.SettleError, match=message):
        settle.parse_settled(text, ["pg", "a"], PORTS, "tt")


def test_nodesets_name_ports_at_the_top_and_nets_inside():
    lines = settle.nodeset_lines({"pg": 1.03, "pgood": 1.8}, PORTS)
    assert lines == [".nodeset v(xdut.pg)=1.03 v(pgood)=1.8"]
    many = settle.nodeset_lines({f"n{i}": 0.1 * i for i in range(10)}, PORTS)
    assert len(many) == 2 and many[1].count("v(xdut.") == 2


@pytest.mark.parametrize("volts, settled", [(1.9, True), (1.9001, False), (-0.1, True), (-0.1001, False)])
def test_a_net_outside_the_rails_is_refused(volts, settled):
    corner = Corner("tt", "tt", 1.8, 27.0)
    if settled:
        settle.check_rails({"ref": 0.6, "c": volts}, corner)
    else:
        with pytest.raises(settle.SettleError, match="c settled at"):
            settle.check_rails({"ref": 0.6, "c": volts}, corner)


@pytest.mark.parametrize("ref, kept", [(0.74339, True), (0.73341, True), (0.74341, False), (0.73339, False)])
def test_an_op_away_from_the_settled_ref_is_refused(ref, kept):
    corner = Corner("ss_cold", "ss", 1.8, 0.0)
    if kept:
        settle.check_state(ref, {"ref": 0.7384}, corner, "op")
    else:
        with pytest.raises(settle.SettleError, match="away from the settled"):
            settle.check_state(ref, {"ref": 0.7384}, corner, "op")
