import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ... import corners as corner_files
from ... import netlist, spice
from .. import BlockError
from . import settle

# the kit's mismatch parameters: A_VT in V um for a MOS type, relative sigma times sqrt(w l) in um for
# res_xhigh_po, and relative sigma of the saturation current of one pnp
KIT_PARAMETERS = {
    "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "res_xhigh_po": "sw_mm_sky130_fd_pr__res_xhigh_po",
    "pnp_05v5_W0p68L0p68": "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is",
}
PARAMETER = re.compile(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", re.M)
BOLTZMANN_OVER_Q = 8.617333e-5
INSTANCE = re.compile(r"^X(\S+)\s")
COMPARATOR = ("M_c1", "M_c2", "M_cl1", "M_cl2")
# the balanced comparator leaves pgood undecided, and through pgb the start-up would then pull on pg and
# hold ref; the probed netlist takes M_ku's source to ground, as pgood high does
TIES = (("M_ku", "pgb", "vss"),)


class MatchingError(BlockError):
    pass


@dataclass(frozen=True)
class Probe:
    device: str
    kind: str
    source: str
    sigma: float
    across: tuple = ()


def kit_constants(text=None):
    """The kit's matching constants, read from models_global.spice of $PDK_ROOT unless text is given."""
    if text is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MatchingError("PDK_ROOT is not set")
        path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
        if not path.is_file():
            raise MatchingError(f"{path} does not exist")
        text = path.read_text()
    found = dict(PARAMETER.findall(text))
    constants = {}
    for kind, parameter in KIT_PARAMETERS.items():
        if parameter not in found:
            raise MatchingError(f"the kit defines no {parameter}")
        constants[kind] = float(found[parameter])
    return constants


def probe_netlist(text, design, constants, input_device="M_c2", input_net="ref", ties=TIES):
    """The netlist with a 0 V source on every device that the kit mismatches, and the sigma each stands for.

    A MOS gets a source in series with its gate, common to its stack segments or units, worth its V_T
    mismatch. A resistor stack gets one at its first end, worth its relative mismatch times the voltage
    across it. A pnp gets one at its emitter, worth U_T times its relative saturation-current mismatch,
    which the caller scales by U_T. The gate of input_device is moved to input_net, so that the comparator
    sits balanced and its source is the input, and each tie (device, net, new net) moves a pin.
    """
    devices = design.devices
    lines = text.splitlines()
    seen = {}
    out = []
    for line in lines:
        match = INSTANCE.match(line)
        name = netlist.device_of(match.group(1), devices) if match else None
        if name is None or not (devices[name].is_mos or devices[name].is_resistor or devices[name].is_bjt):
            out.append(line)
            continue
        device = devices[name]
        fields = line.split()
        for tied, net, new in ties:
            if name == tied:
                fields = [new if field == net else field for field in fields]
        tag = name.lower()
        if device.is_mos:
            gate = input_net if name == input_device else fields[2]
            fields[2] = f"mm_{tag}"
            seen.setdefault(name, ("mos", f"v_mm_{tag}", f"V_mm_{tag} mm_{tag} {gate} 0"))
        elif device.is_resistor:
            first = fields[1]
            if name not in seen:
                fields[1] = f"mr_{tag}"
                seen[name] = ("res", f"v_mr_{tag}", f"V_mr_{tag} {first} mr_{tag} 0", first)
            seen[name] = seen[name][:4] + (fields[2],)
        else:
            emitter = fields[3]
            fields[3] = f"mq_{tag}"
            seen.setdefault(name, ("bjt", f"v_mq_{tag}", f"V_mq_{tag} {emitter} mq_{tag} 0"))
        out.append(" ".join(fields))

    if input_device not in seen:
        raise MatchingError(f"the netlist has no {input_device}")
    ends = [i for i, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise MatchingError("the netlist has no .ends")
    sources = [entry[2] for entry in seen.values()]
    out[ends[-1]:ends[-1]] = ["* mismatch probes"] + sources

    probes = []
    for name, entry in seen.items():
        device = devices[name]
        if entry[0] == "mos":
            count = device.stack * device.units
            sigma = constants[device.type] / math.sqrt(device.w * device.fingers * device.l * count)
            probes.append(Probe(name, "mos", entry[1], sigma))
        elif entry[0] == "res":
            sigma = constants[device.type] / math.sqrt(device.w * device.l) / math.sqrt(device.stack)
            probes.append(Probe(name, "res", entry[1], sigma, (entry[3], entry[4])))
        else:
            probes.append(Probe(name, "bjt", entry[1], constants[device.type] / math.sqrt(device.units)))
    return "\n".join(out) + "\n", probes


def _node(net, ports):
    if net in ("vss", "0"):
        return "0"
    return net if net in ports else f"xdut.{net}"


def sens_deck(block, corner, netlist_path, probes, ports, output, nodesets=()):
    """ngspice's DC sensitivity of one node to every probe, and the voltages across the resistor stacks."""
    lines = corner_files.deck_header(f"mismatch sensitivities of {output} in {block} at {corner.name}", block,
                                     corner, netlist_path, ports, settle.OP_OPTIONS)
    lines += nodesets
    across = sorted({_node(net, ports) for probe in probes for net in probe.across} - {"0"} | {"xdut.ref"})
    commands = ["op"] + [f"print v({node})" for node in across]
    commands += [f"sens v(xdut.{output})"]
    for probe in probes:
        commands += [f"let s_{probe.source} = v.xdut.{probe.source}", f"print s_{probe.source}"]
    return "\n".join(lines + spice.control(commands))


def parse_sens(texts, probes, ports, corner_name):
    """The sensitivity table from the printouts of the ref and the c runs."""
    table = {probe.device: {} for probe in probes}
    for index, (output, text) in enumerate(texts.items()):
        # the voltages across the resistors are read from the first run only
        names = {}
        for probe in probes:
            names[f"s_{probe.source}"] = f"sensitivity to {probe.source}"
            if index == 0 and probe.kind == "res":
                names.update({f"v({node})": f"v({node})" for node in (_node(net, ports) for net in probe.across)
                              if node != "0"})
        printed = spice.values(text, names, MatchingError, corner_name, f"the {output} run")
        for probe in probes:
            row = table[probe.device]
            row[output] = printed[f"s_{probe.source}"]
            if index == 0 and probe.kind == "res":
                ends = [0.0 if node == "0" else printed[f"v({node})"]
                        for node in (_node(net, ports) for net in probe.across)]
                row["across"] = ends[0] - ends[1]
    return table


def spread(probes, table, corner, input_device="M_c2"):
    """Sigma of ref and the comparator's input offset in V, each device's share of both, from first order."""
    thermal = BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    gain = table[input_device]["c"]
    if gain == 0:
        raise MatchingError(f"{corner.name}: the comparator shows no gain at its balance point")
    shares = {}
    for probe in probes:
        row = table[probe.device]
        if probe.kind == "mos":
            step = probe.sigma
        elif probe.kind == "res":
            step = probe.sigma * row["across"]
        else:
            step = probe.sigma * thermal
        # the comparator's own devices refer to its input; the rest act through ref, counted there
        offset = row["c"] / gain * step if probe.device in COMPARATOR else 0.0
        shares[probe.device] = (abs(row["ref"] * step), abs(offset))
    sigma_ref = math.sqrt(sum(share[0] ** 2 for share in shares.values()))
    sigma_offset = math.sqrt(sum(share[1] ** 2 for share in shares.values()))
    return sigma_ref, sigma_offset, shares


def sensitivities(design, netlist_path, corner, run_dir, constants=None, values=None):
    """Run ngspice's DC sensitivity on the probed netlist at the corner; the probes and their table.

    The op starts from values, the settled node voltages, which are found first when not given.
    """
    spice.require(MatchingError, corner.name)
    constants = constants or kit_constants()
    run_dir = Path(run_dir) / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    if values is None:
        values, _ = settle.settle(design.name, netlist_path, corner, design.ports, run_dir.parent)
    nodesets = settle.nodeset_lines(values, design.ports)
    probed, probes = probe_netlist(Path(netlist_path).read_text(), design, constants)
    (run_dir / "probed.spice").write_text(probed)
    texts = {}
    for output in ("ref", "c"):
        deck = f"sens_{output}.sp"
        (run_dir / deck).write_text(sens_deck(design.name, corner, run_dir / "probed.spice", probes,
                                              design.ports, output, nodesets))
        what = f"sensitivity run of {output}"
        result = spice.run(run_dir, deck, MatchingError, corner.name, what)
        ref = spice.values(result.stdout, {"v(xdut.ref)": "ref"}, MatchingError, corner.name, f"the {what}")
        settle.check_state(ref["v(xdut.ref)"], values, corner, what)
        texts[output] = result.stdout
    return probes, parse_sens(texts, probes, design.ports, corner.name)
