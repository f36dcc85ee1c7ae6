import re
import shutil
import subprocess
import warnings
from pathlib import Path

import pytest

from dielectric_sizer import corners, devices, netlist, post, spec
from dielectric_sizer.blocks.lif_neuron import nodecap
from dielectric_sizer.blocks.lif_neuron.equations import Neuron

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"


def corner(name):
    return next(c for c in corners.load(LIMITS) if c.name == name)


@pytest.fixture(scope="module")
def library():
    return devices.load(ROOT / "data" / "devices")


@pytest.fixture(scope="module")
def design():
    return spec.load(ROOT / "spec" / "lif_neuron.toml")


@pytest.fixture(scope="module")
def schematic(design, tmp_path_factory):
    return netlist.write(design, tmp_path_factory.mktemp("netlist"))


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def header(at, netlist_path):
    return "\n".join(["* neuron check"] + corners.model_lines(at) + [
        ".option gmin=1e-15", f".temp {at.temp:g}", f".include {netlist_path}",
        "xdut vdd 0 mem na k lif_neuron", f"vdd vdd 0 {at.vdd:g}",
    ])


# listed miss: at ss_hot the model takes about 0.16 pA from mem through M_K's stack and 0.035 pA through M_C's,
# junctions included, where ngspice takes 0.18 and 0.075 pA, so the net comes out near half the simulated one
LEAK_MISS = pytest.mark.xfail(strict=True,
                              reason="model under-reads what the M_K and M_C stacks draw from mem at ss_hot")


@pytest.mark.parametrize("name", [pytest.param("ss_hot", marks=LEAK_MISS), "ff_hot"])
def test_leakage_on_mem_against_operating_point(name, design, library, schematic, tmp_path):
    at = corner(name)
    volts = 0.1
    deck = header(at, schematic) + f"\nvm mem 0 dc {volts}\nvk k 0 dc 0\n.control\nop\nprint i(vm)\n.endc\n.end\n"
    match = re.search(r"^i\(vm\)\s*=\s*(\S+)", ngspice(deck, tmp_path), re.M)
    assert match, "ngspice printed no current"
    simulated = float(match.group(1))

    caps = nodecap.NodeCaps(name, {n: [0.0, 0.4] for n in "mem na k".split()},
                            {n: [1e-13, 1e-13] for n in "mem na k".split()})
    model = Neuron(design, library, at, caps, Path(schematic).read_text())
    predicted = model.leakage(volts)
    assert predicted == pytest.approx(simulated, rel=0.25, abs=0.01e-12)


def test_refractory_interval_and_k_peak_against_ff_hot_transient(design, library, schematic, tmp_path):
    at = corner("ff_hot")
    deck = header(at, schematic) + (
        "\niin 0 mem pwl(0 0 1u 10p)\n.ic v(mem)=0 v(k)=0\n.control\nset wr_singlescale\nset wr_vecnames\n"
        "tran 20u 60m 0 20u\nwrdata run.txt v(mem) v(na) v(k)\n.endc\n.end\n"
    )
    ngspice(deck, tmp_path)
    run = post.read_wrdata(tmp_path / "run.txt", ("v(na)", "v(k)"))
    spikes = post.falling_crossings(run["time"], run["v(na)"], at.vdd / 2)
    assert len(spikes) >= 2, "the transient gave fewer than two spikes"
    simulated = spikes[1] - 2 * spikes[0]
    between = (run["time"] > spikes[0]) & (run["time"] < spikes[1])
    peak = float(max(run["v(k)"][between]))

    caps = nodecap.measure(schematic, at, tmp_path)
    model = Neuron(design, library, at, caps, Path(schematic).read_text())
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        times = model.spikes(10e-12)
    assert len(times) == 2
    # half or double either figure falls outside its tolerance
    assert times[1] - 2 * times[0] == pytest.approx(simulated, rel=0.25)
    assert model.k_peak == pytest.approx(peak, rel=0.15)
    assert peak > model.v_release(10e-12)


def test_node_capacitance_against_known_capacitors(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(
        ".subckt lif_neuron vdd vss mem na k\n"
        "c1 mem vss 100f\nc2 na vss 5f\nc3 k vss 300f\nc4 mem k 20f\nr1 na vdd 1g\n"
        ".ends lif_neuron\n"
    )
    caps = nodecap.measure(cell, corner("tt"), tmp_path)
    # the other two nodes are held, so a coupling capacitor counts on both of its nodes
    assert caps.at("mem", 0.1) == pytest.approx(120e-15, rel=0.01)
    assert caps.at("na", 0.2) == pytest.approx(5e-15, rel=0.01)
    assert caps.at("k", 0.3) == pytest.approx(320e-15, rel=0.01)


def test_node_capacitance_refuses_garbled_output():
    with pytest.raises(nodecap.CapacitanceError, match="expected 8 values for mem"):
        nodecap.parse("imag(i(vm)) = -1e-12\n", "tt")


def test_impossible_target_ends_with_the_list(tmp_path, capsys):
    from dielectric_sizer import cli

    text = (ROOT / "spec" / "lif_neuron.toml").read_text().replace("t_int_1p_ms = 45.0", "t_int_1p_ms = 5000.0")
    assert "t_int_1p_ms = 5000.0" in text
    target = tmp_path / "slow.toml"
    target.write_text(text)
    code = cli.main(["size", str(target), "--out", str(tmp_path / "build"), "--corners", str(LIMITS),
                     "--data", str(ROOT / "data" / "devices")])
    err = capsys.readouterr().err
    assert code == 3
    assert "the target can't be met" in err
    assert "fF of MIM, outside 1.0 to 30.0 um sides" in err
    assert not (tmp_path / "build" / "lif_neuron" / "sizing.json").exists()


CROSSINGS = ROOT / "signoff" / "lif_neuron_crossings.toml"


@pytest.mark.parametrize("name", ["ss_cold", "sf_cold"])
def test_first_inverter_drive_against_operating_point(name, design, library, schematic, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    at = next(c for c in corners.load(CROSSINGS) if c.name == name)
    model = Neuron(design, library, at, None, Path(schematic).read_text())
    v_sw = model.v_sw()
    drive = model.current("M_n1", v_sw, at.vdd / 2)

    # each device of the first inverter on its own drain source, mem at the predicted V_sw
    lines = {line.split()[0]: line.split() for line in Path(schematic).read_text().splitlines()
             if line.startswith(("XM_p1", "XM_n1"))}
    pull_up = " ".join(["XM_p1", "up", "mem", "vdd", "vdd"] + lines["XM_p1"][5:])
    pull_down = " ".join(["XM_n1", "down", "mem", "0", "0"] + lines["XM_n1"][5:])
    deck = "\n".join(["* first inverter at V_sw"] + corners.model_lines(at) + [
        ".option gmin=1e-15", f".temp {at.temp:g}", f"vdd vdd 0 {at.vdd:g}", f"vmem mem 0 {v_sw:.6f}",
        f"vup up 0 {at.vdd / 2:g}", f"vdown down 0 {at.vdd / 2:g}", pull_up, pull_down,
        ".control", "op", "print i(vup) i(vdown)", ".endc", ".end", ""])
    printed = ngspice(deck, tmp_path)
    up = re.search(r"^i\(vup\)\s*=\s*(\S+)", printed, re.M)
    down = re.search(r"^i\(vdown\)\s*=\s*(\S+)", printed, re.M)
    assert up and down, "ngspice printed no current"
    # ngspice counts a source's current from its positive node through it: the nfet draws current out of
    # vdown's positive node and the pfet drives current into vup's
    sunk, sourced = -float(down.group(1)), float(up.group(1))
    assert sunk > 0 and sourced > 0
    assert drive == pytest.approx(sunk, rel=0.3)
    # at the predicted V_sw the two currents balance, within what 10 mV of threshold moves them
    assert sourced == pytest.approx(sunk, rel=0.3)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWEEP_STEPS = 31


def dc_table(printed):
    """i(vm) against the sweep of mem, keyed by the sweep step in 10 mV; ngspice may repeat the table header."""
    rows = re.findall(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s*$", printed, re.M)
    table = {round(float(volts) / 0.01): float(current) for _, volts, current in rows}
    missing = [f"{0.01 * step:.2f} V" for step in range(SWEEP_STEPS) if step not in table]
    assert not missing, f"ngspice printed no current at {', '.join(missing)}"
    return table


# two points below the rest point, where the circuit feeds mem, and two towards V_sw (about 245 mV), where it
# drains it; the zero crossing at 35 to 40 mV is left out, as is V_sw itself
SWEEP_CHECKS = (0.0, 0.01, 0.2, 0.22)


def test_net_current_into_mem_against_ff_hot_sweep(design, library, schematic, tmp_path):
    at = corner("ff_hot")
    deck = header(at, schematic) + (
        "\nvm mem 0 dc 0\nvk k 0 dc 0\n.control\nset num_threads=1\ndc vm 0 0.3 0.01\nprint i(vm)\n.endc\n.end\n"
    )
    simulated = dc_table(ngspice(deck, tmp_path))

    model = Neuron(design, library, at, None, Path(schematic).read_text())
    misses = []
    for volts in SWEEP_CHECKS:
        swept = simulated[round(volts / 0.01)]
        predicted = model.leakage(volts)
        assert abs(swept) > 0.1e-12, f"the swept current at {volts} V is too near zero to compare"
        # approx would otherwise allow 1 pA either way, more than the currents themselves
        if predicted * swept <= 0 or predicted != pytest.approx(swept, rel=0.4, abs=0):
            misses.append(f"{volts} V: model {1e12 * predicted:.4g} pA, ngspice {1e12 * swept:.4g} pA")
    assert not misses, "; ".join(misses)
