import re
from pathlib import Path

import pytest

from dielectric_sizer import cli, netlist, spec

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "spec" / "lif_neuron.toml").read_text()


def parse_with(old, new):
    assert old in GOOD
    return spec.parse(GOOD.replace(old, new, 1))


def test_good_spec_gives_every_device():
    design = spec.parse(GOOD)
    assert design.name == "lif_neuron"
    assert design.ports == ("vdd", "vss", "mem", "na", "k")
    assert set(design.devices) == {"C_mem", "M_p1", "M_n1", "M_Na", "M_p2", "M_n2", "M_ST", "M_K", "M_J", "C_k"}


def test_netlist_ports_devices_and_stacks():
    design = spec.parse(GOOD)
    text = netlist.render(design)
    assert ".subckt lif_neuron vdd vss mem na k" in text
    assert re.search(r"^XC_mem mem vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7", text, re.M)
    stack = design.devices["M_ST"].stack
    units = re.findall(r"^XM_ST_\d+ ", text, re.M)
    assert len(units) == stack
    assert re.search(rf"^XM_ST_1 k k m_st_1 ", text, re.M)
    assert re.search(rf"^XM_ST_{stack} m_st_{stack - 1} k kd vss", text, re.M)
    assert re.search(r"^XM_Na mem na vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2", text, re.M)
    assert "{{" not in text and "}}" not in text


def test_missing_device_key_is_named():
    with pytest.raises(spec.SpecError, match=r"devices\.M_K\.l is missing"):
        parse_with('[devices.M_K]\ntype = "nfet_01v8"\nw = 0.42\nl = 4.0', '[devices.M_K]\ntype = "nfet_01v8"\nw = 0.42')


def test_missing_device_is_named():
    text = GOOD.replace("[devices.C_k]", "[devices.unused]")
    with pytest.raises(spec.SpecError, match=r"devices\.unused is not a device"):
        spec.parse(text)


def test_garbled_value_is_named():
    with pytest.raises(spec.SpecError, match=r"devices\.M_n1\.l must be a number"):
        parse_with('l = 0.5\n', 'l = "one"\n')


def test_garbled_toml_is_refused():
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.parse(GOOD + "\n[devices.M_K\n")


def test_lvt_length_just_below_limit_is_refused():
    with pytest.raises(spec.SpecError, match=r"devices\.M_p1\.l = 0.345"):
        parse_with("l = 16.0", "l = 0.345")
    assert parse_with("l = 16.0", "l = 0.35").devices["M_p1"].l == 0.35


def test_width_just_below_limit_is_refused():
    with pytest.raises(spec.SpecError, match=r"devices\.M_n1\.w = 0.41"):
        parse_with('w = 0.42\nl = 0.5', 'w = 0.41\nl = 0.5')


def test_type_not_allowed_for_device():
    with pytest.raises(spec.SpecError, match=r"devices\.M_Na\.type = 'pfet_01v8_lvt' is not allowed"):
        parse_with('type = "pfet_01v8"\nw = 1.0', 'type = "pfet_01v8_lvt"\nw = 1.0')


def test_fingers_must_be_whole():
    with pytest.raises(spec.SpecError, match=r"devices\.M_Na\.fingers must be a whole number"):
        parse_with("fingers = 2", "fingers = 1.5")


GOOD_DRIVE = 'drive_corners = ["ss_cold", "ss_cold_038", "sf_cold", "sf_cold_038"]\n'


def test_missing_target_key_is_named():
    with pytest.raises(spec.SpecError, match=r"target\.refractory_ms is missing"):
        spec.parse(re.sub(r"^refractory_ms = .*\n", "", GOOD, flags=re.M))


@pytest.mark.parametrize("line, message", [
    ("drive_corners = []\n", "must be a list of names"),
    ('drive_corners = "ss_cold"\n', "must be a list of names"),
    ('drive_corners = ["ss_cold", 3]\n', "must be a list of names"),
    ("", r"target\.drive_corners is missing"),
])
def test_drive_corners_must_name_corners(line, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with(GOOD_DRIVE, line)


def test_cli_refuses_bad_spec_with_message(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text(GOOD.replace('l = 0.5\n', 'l = "one"\n', 1))
    assert cli.main(["netlist", str(bad), "--out", str(tmp_path)]) == 2
    assert "devices.M_n1.l must be a number" in capsys.readouterr().err
    assert not (tmp_path / "lif_neuron.spice").exists()


def test_cli_refuses_missing_file(tmp_path, capsys):
    assert cli.main(["netlist", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 2
    assert "none.toml" in capsys.readouterr().err


def test_cli_writes_netlist(tmp_path):
    assert cli.main(["netlist", str(ROOT / "spec" / "lif_neuron.toml"), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "lif_neuron.spice").read_text().startswith("* lif_neuron")


def test_replica_of_another_unit_length_is_refused():
    # a replica of 0.42/20 units against a reset of 0.42/4 units spread 80 times over the corners
    text = GOOD.replace('[devices.M_ST]\ntype = "nfet_01v8"\nw = 0.42\nl = 4.0', '[devices.M_ST]\ntype = "nfet_01v8"\nw = 0.42\nl = 20.0')
    with pytest.raises(spec.SpecError, match=r"devices\.M_ST must use the unit of devices\.M_K"):
        spec.parse(text)


def test_replica_of_another_unit_width_is_refused():
    text = GOOD.replace('[devices.M_ST]\ntype = "nfet_01v8"\nw = 0.42', '[devices.M_ST]\ntype = "nfet_01v8"\nw = 0.84')
    with pytest.raises(spec.SpecError, match=r"devices\.M_ST must use the unit of devices\.M_K"):
        spec.parse(text)


def test_lvt_second_inverter_pull_up_is_refused():
    # an lvt M_p2 held k at 0.4 V through its leakage and the neuron never fired
    with pytest.raises(spec.SpecError, match=r"devices\.M_p2\.type = 'pfet_01v8_lvt' is not allowed"):
        parse_with('[devices.M_p2]\ntype = "pfet_01v8"', '[devices.M_p2]\ntype = "pfet_01v8_lvt"')
