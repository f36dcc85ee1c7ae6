import re
from pathlib import Path

import pytest

from dielectric_sizer import blocks, cli, netlist, spec

ROOT = Path(__file__).resolve().parent.parent
GOOD = (ROOT / "spec" / "lif_neuron.toml").read_text()


def parse_with(old, new):
    assert old in GOOD
    return spec.parse(GOOD.replace(old, new, 1))


def test_good_spec_gives_every_device():
    design = spec.parse(GOOD)
    assert design.name == "lif_neuron"
    assert design.ports == ("vdd", "vss", "mem", "na", "k")
    assert set(design.devices) == {"C_mem", "M_p1", "M_n1", "M_Na", "M_Nk", "M_yp", "M_yn", "M_zp", "M_zn",
                                   "M_bp", "M_bn", "M_p2", "M_n2", "M_ST", "M_K", "M_C", "M_J", "C_k"}
    assert design.target["reset_strength"] == 4.0
    assert design.target["reset_corners"] == ("fs_cold", "ss_cold")
    assert design.target["refractory_corners"] == ("fs_cold", "ss_cold", "fs_cold_038")


@pytest.mark.parametrize("name", ["monitor", "LIF_neuron", ""])
def test_unknown_block_is_refused(name):
    with pytest.raises(spec.SpecError, match=rf"block\.name = '{name}' is not a known block \(known: lif_neuron, brownout\)"):
        parse_with('name = "lif_neuron"', f'name = "{name}"')


@pytest.mark.parametrize("name", blocks.NAMES)
def test_every_block_has_its_parts_template_and_corner_files(name):
    assert isinstance(blocks.module(name).SCHEMA, spec.Schema)
    assert callable(blocks.module(name, "sizing").size) and callable(blocks.module(name, "sizing").predict)
    assert blocks.module(name, "post").BENCHES
    assert (blocks.folder(name) / f"{name}.spice.j2").is_file()
    assert (ROOT / blocks.limits(name)).is_file()
    assert (ROOT / blocks.crossings(name)).is_file()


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
    assert re.search(r"^XM_Nk ns k vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2", text, re.M)
    assert re.search(r"^XM_Na mem na ns vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2", text, re.M)
    assert "{{" not in text and "}}" not in text


def test_netlist_chain_pull_up_compensator_and_plate():
    design = spec.parse(GOOD)
    text = netlist.render(design)
    for line in ("XM_yp y na vdd vdd", "XM_yn y na vss vss", "XM_zp z y vdd vdd", "XM_zn z y vss vss",
                 "XM_bp nb z vdd vdd", "XM_bn nb z vss vss", "XM_p2 k z nb k sky130_fd_pr__pfet_01v8 ",
                 "XM_C_1 vdd mem m_c_1 vss", "XM_C_2 m_c_1 mem mem vss",
                 "XC_k k vdd k k sky130_fd_pr__pfet_01v8 W=9 L=9 nf=1"):
        assert re.search("^" + re.escape(line), text, re.M), line
    assert len(re.findall(r"^XM_C_\d+ ", text, re.M)) == design.devices["M_K"].stack


@pytest.mark.parametrize("units", [1, 2, 5])
def test_units_are_written_as_separate_instances(units):
    design = parse_with("l = 0.35\nunits = 1", f"l = 0.35\nunits = {units}")
    assert design.devices["M_p2"].units == units
    text = netlist.render(design)
    lines = re.findall(r"^XM_p2\S* .*$", text, re.M)
    assert len(lines) == units
    if units == 1:
        assert lines[0].startswith("XM_p2 k z nb k ")
    else:
        assert [line.split()[0] for line in lines] == [f"XM_p2_{i}" for i in range(1, units + 1)]
    for line in lines:
        assert " k z nb k sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 " in line


@pytest.mark.parametrize("old, new, message", [
    ("w = 1.0\nl = 0.5\nfingers = 2", "w = 1.0\nl = 0.5\nfingers = 2\nunits = 2", r"devices\.M_Na: only one of"),
    ("l = 4.0\nstack = 2", "l = 4.0\nstack = 2\nunits = 2", r"devices\.M_K: only one of"),
    ("w = 7.0\nl = 7.0", "w = 7.0\nl = 7.0\nunits = 2", r"devices\.C_mem: a capacitor takes no fingers, stack or un"),
    ("l = 0.35\nunits = 1", "l = 0.35\nunits = 0", r"devices\.M_p2\.units must be a whole number"),
    ("l = 0.35\nunits = 1", "l = 0.35\nunits = 1.5", r"devices\.M_p2\.units must be a whole number"),
    ("l = 0.35\nunits = 1", 'l = 0.35\nunits = "two"', r"devices\.M_p2\.units must be a number"),
])
def test_units_refusals(old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with(old, new)


def test_units_alone_or_with_one_finger_or_stack_are_accepted():
    design = parse_with("w = 1.0\nl = 0.5\nfingers = 2", "w = 1.0\nl = 0.5\nfingers = 1\nunits = 2")
    assert (design.devices["M_Na"].fingers, design.devices["M_Na"].units) == (1, 2)
    design = parse_with("w = 1.0\nl = 0.5\nfingers = 2", "w = 1.0\nl = 0.5\nfingers = 2\nunits = 1")
    assert (design.devices["M_Na"].fingers, design.devices["M_Na"].units) == (2, 1)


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


@pytest.mark.parametrize("key", ["refractory_ms", "reset_strength"])
def test_missing_target_key_is_named(key):
    with pytest.raises(spec.SpecError, match=rf"target\.{key} is missing"):
        spec.parse(re.sub(rf"^{key} = .*\n", "", GOOD, flags=re.M))


def test_garbled_reset_strength_is_named():
    with pytest.raises(spec.SpecError, match=r"target\.reset_strength must be a number"):
        parse_with("reset_strength = 4.0\n", 'reset_strength = "four"\n')


@pytest.mark.parametrize("line, message", [
    ("drive_corners = []\n", "must be a list of names"),
    ('drive_corners = "ss_cold"\n', "must be a list of names"),
    ('drive_corners = ["ss_cold", 3]\n', "must be a list of names"),
    ("", r"target\.drive_corners is missing"),
])
def test_drive_corners_must_name_corners(line, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with(GOOD_DRIVE, line)


GOOD_RESET = 'reset_corners = ["fs_cold", "ss_cold"]\n'


@pytest.mark.parametrize("line, message", [
    ("reset_corners = []\n", "must be a list of names"),
    ('reset_corners = "fs_cold"\n', "must be a list of names"),
    ('reset_corners = ["fs_cold", ""]\n', "must be a list of names"),
    ("", r"target\.reset_corners is missing"),
])
def test_reset_corners_must_name_corners(line, message):
    with pytest.raises(spec.SpecError, match=message):
        parse_with(GOOD_RESET, line)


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


COMPENSATOR = '[devices.M_C]\ntype = "nfet_01v8"\nw = 0.42\nl = 4.0\nstack = 2'
RESET = '[devices.M_K]\ntype = "nfet_01v8"\nw = 0.42\nl = 4.0\nstack = 2'


def with_reset(reset, compensator):
    assert RESET in GOOD and COMPENSATOR in GOOD
    return GOOD.replace(RESET, RESET.replace("stack = 2", reset)).replace(
        COMPENSATOR, COMPENSATOR.replace("stack = 2", compensator))


@pytest.mark.parametrize("reset, unit", [
    ("stack = 2", "w = 0.84\nl = 4.0\nstack = 2"),
    ("stack = 2", "w = 0.42\nl = 8.0\nstack = 2"),
    ("stack = 1", "w = 0.42\nl = 4.0\nfingers = 2"),
])
def test_compensator_of_another_unit_is_refused(reset, unit):
    text = with_reset(reset, reset).replace(COMPENSATOR.replace("stack = 2", reset), COMPENSATOR.split("w =")[0] + unit)
    with pytest.raises(spec.SpecError, match=r"devices\.M_C must use the unit of devices\.M_K"):
        spec.parse(text)


def test_compensator_with_more_units_than_the_reset_is_refused():
    with pytest.raises(spec.SpecError, match=r"devices\.M_C"):
        spec.parse(with_reset("stack = 1", "units = 2"))


@pytest.mark.parametrize("reset, compensator", [(2, 3), (3, 2), (2, 1), (1, 2)])
def test_compensator_stack_unequal_to_the_reset_is_refused(reset, compensator):
    with pytest.raises(spec.SpecError, match=rf"devices\.M_C\.stack must equal devices\.M_K\.stack \({reset}\), "
                                             rf"not {compensator}"):
        spec.parse(with_reset(f"stack = {reset}", f"stack = {compensator}"))


def test_compensator_stack_equal_to_the_reset_is_accepted():
    design = spec.parse(with_reset("stack = 3", "stack = 3"))
    assert design.devices["M_C"].stack == design.devices["M_K"].stack == 3


def test_mim_plate_for_k_is_refused():
    with pytest.raises(spec.SpecError, match=r"devices\.C_k\.type = 'cap_mim_m3_1' is not allowed"):
        parse_with('[devices.C_k]\ntype = "pfet_01v8"', '[devices.C_k]\ntype = "cap_mim_m3_1"')


def test_every_block_has_a_floorplan_and_a_missing_part_is_refused():
    for name in blocks.NAMES:
        assert blocks.module(name, "floorplan").Floorplan
    with pytest.raises(blocks.BlockError, match="brownout has no nodecap yet"):
        blocks.module("brownout", "nodecap")


@pytest.mark.parametrize("instance, owner", [
    ("M_p1", "M_p1"), ("M_p1_3", "M_p1"), ("R_2a_12", "R_2a"), ("M_p1_x", None), ("M_p", None), ("Q_9", None)])
def test_instances_map_back_to_their_device(instance, owner):
    assert netlist.device_of(instance, ("M_p1", "R_2a", "Q_1")) == owner
