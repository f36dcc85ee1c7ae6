import re
from pathlib import Path

from ... import corners as corner_files
from ... import netlist, spice
from .. import BlockError
from . import settle

SWEEP_LOW_V = 0.6
SWEEP_STEP_V = 0.01
THRESHOLD = 0.05

# each branch and the devices whose supply-side pins carry its current
BRANCHES = {
    "core_a": ("M_p1",),
    "core_b": ("M_p2",),
    "ref": ("M_p3",),
    "amplifier": ("M_l1", "M_l2"),
    "comparator": ("M_cl1", "M_cl2"),
    "startup": ("M_ku",),
    "detector": ("M_du",),
    "output": ("M_o1",),
    "divider": ("R_top",),
    "inverters": ("M_i1", "M_i3"),
}
MIRRORS = {"core_a": ("M_p1", "a"), "core_b": ("M_p2", "b"), "ref": ("M_p3", "ref")}
PAIRS = ("M_a1", "M_a2", "M_c1")
NODES = ("a", "b", "ref", "pg", "d1", "t", "c1", "ct")
SWEPT = ("core_a", "core_b", "ref", "amplifier", "comparator")
# the comparator's tail follows the tap down to the trip, so it is measured from the first supply at which
# this side of the pair carries all but the threshold of it
SWITCHED_SIDE = {"comparator": "M_cl1"}
INSTANCE = re.compile(r"^X(\S+)\s", re.I)


class DropoutError(BlockError):
    pass


def _inner(name, net):
    return net.startswith(f"{name.lower()}_")


def instances(text, names):
    """The instance lines of each named device, split into fields, in netlist order."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        owner = netlist.device_of(match.group(1), found) if match else None
        if owner:
            found[owner].append(line.split())
    missing = [name for name, lines in found.items() if not lines]
    if missing:
        raise DropoutError(f"the netlist has no {missing[0]}")
    return found


def drain_side(name, lines):
    """Instance, model and source net of the segment of a MOS stack that sits on the stack's drain."""
    for fields in lines:
        if not _inner(name, fields[1]):
            model = next((word for word in fields if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise DropoutError(f"{fields[0]} names no kit model")
            return fields[0].lower(), model, fields[3]
    raise DropoutError(f"{name} has no segment on its own drain")


def probe_netlist(text, branches=BRANCHES):
    """The netlist with a 0 V source v_p_<device> in series with the supply-side pin of each branch device.

    The pin is a MOS source or a resistor stack's first end, on the one segment of a stack that sits on
    the stack's own net. The divider draws from vdd through no transistor, so only a source can read it.
    """
    names = [name for devices in branches.values() for name in devices]
    instances(text, names)
    probes = {}
    out = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        name = netlist.device_of(match.group(1), names) if match else None
        if name is None:
            out.append(line)
            continue
        fields = line.split()
        pin = 1 if name.startswith("R_") else 3
        if not _inner(name, fields[pin]):
            tag = name.lower()
            probes[name] = f"V_p_{tag} {fields[pin]} p_{tag} 0"
            fields[pin] = f"p_{tag}"
        out.append(" ".join(fields))

    ends = [i for i, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise DropoutError("the netlist has no .ends")
    out[ends[-1]:ends[-1]] = ["* branch probes"] + list(probes.values())
    return "\n".join(out) + "\n"


def probe(name):
    return f"i(v.xdut.v_p_{name.lower()})"


def device_item(instance, model, parameter):
    return f"@m.xdut.{instance}.m{model}[{parameter}]"


def node_item(net, ports):
    return f"v({net})" if net in ports else f"v(xdut.{net})"


def report_items(text, ports):
    """Every value the report's op prints, by (kind, name): currents, saturation voltages and nodes."""
    mos = [name for devices in BRANCHES.values() for name in devices if not name.startswith("R_")]
    mirrors = [device for device, _ in MIRRORS.values()]
    found = instances(text, mos + mirrors + list(PAIRS))
    items = {}
    for name in mos:
        instance, model, _ = drain_side(name, found[name])
        items[("id", name)] = device_item(instance, model, "id")
    items[("id", "R_top")] = probe("R_top")
    for name in mirrors + list(PAIRS):
        instance, model, source = drain_side(name, found[name])
        items[("vdsat", name)] = device_item(instance, model, "vdsat")
        if name in mirrors:
            items[("above", name)] = node_item(source, ports)
    for net in NODES:
        items[("v", net)] = node_item(net, ports)
    items[("total", "vdd")] = "i(vdd)"
    return items


def _header(block, corner, netlist_path, ports, values, title):
    lines = corner_files.deck_header(f"{title} of {block} at {corner.name}", block, corner, netlist_path, ports,
                                     settle.OP_OPTIONS)
    return lines + settle.nodeset_lines(values, ports)


def report_deck(block, corner, netlist_path, ports, values, items):
    lines = _header(block, corner, netlist_path, ports, values, "branch currents and headroom")
    commands = ["op"] + [f"print {item}" for item in items.values()]
    return "\n".join(lines + spice.control(commands))


def parse_printout(text, wanted, corner_name):
    """The printed value of each wanted item; an item not printed, not a number or printed twice with
    unequal values raises."""
    return spice.values(text, {item: item for item in wanted}, DropoutError, corner_name)


def headroom(vdd, volts, saturation):
    """Lowest supply at which each branch's own devices stay saturated, from the state at vdd.

    saturation holds each mirror's saturation voltage as a whole stack and the pairs' own. The amplifier
    needs its tail and its pair's saturation voltage under the load on d1 and under the mirrors on pg, and
    of its two sides the larger counts.
    """
    tail = volts["t"]
    load_side = vdd - volts["d1"] + saturation["M_a1"] + tail
    output_side = vdd - volts["pg"] + saturation["M_a2"] + tail
    return {
        "core_a": volts["a"] + saturation["M_p1"],
        "core_b": volts["b"] + saturation["M_p2"],
        "ref": volts["ref"] + saturation["M_p3"],
        "amplifier": max(load_side, output_side),
        "comparator": vdd - volts["c1"] + saturation["M_c1"] + volts["ct"],
    }


def dropout_supplies(own):
    """Lowest supply at which each branch keeps its current, its own headroom or that of what feeds it.

    The two core branches and the amplifier form one loop, ref is a copy of the loop's current, and below
    the trip the comparator's tail is set by ref.
    """
    loop = max(own["core_a"], own["core_b"], own["amplifier"])
    ref = max(loop, own["ref"])
    return {"core_a": loop, "core_b": loop, "ref": ref, "amplifier": loop,
            "comparator": max(ref, own["comparator"])}


def branch_currents(currents):
    return {branch: sum(currents[name] for name in devices) for branch, devices in BRANCHES.items()}


def _prepare(run_dir, corner, netlist_path, values):
    spice.require(DropoutError, corner.name)
    if not values:
        raise DropoutError(f"{corner.name}: no settled state to start from")
    folder = Path(run_dir) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist_path).read_text()
    (folder / "dropout_probed.spice").write_text(probe_netlist(text))
    return folder, text


def branch_report(design, netlist_path, corner, run_dir, values):
    """Supply current and dropout supply of each branch at the corner, from one op started on values.

    headroom_v is each branch's own, dropout_v the higher of its own and that of the branches feeding it,
    which is what a supply sweep shows.
    """
    folder, text = _prepare(run_dir, corner, netlist_path, values)
    items = report_items(text, design.ports)
    deck = report_deck(design.name, corner, folder / "dropout_probed.spice", design.ports, values, items)
    (folder / "dropout_op.sp").write_text(deck)
    result = spice.run(folder, "dropout_op.sp", DropoutError, corner.name, "operating point")
    printed = parse_printout(result.stdout, items.values(), corner.name)
    got = {key: printed[item] for key, item in items.items()}

    volts = {net: got[("v", net)] for net in NODES}
    settle.check_state(volts["ref"], values, corner, "operating point of the branch report")
    saturation = {name: abs(got[("vdsat", name)]) for name in PAIRS}
    # a stack saturates when its drain-side segment does, with the other segments' drop above it
    for device, _ in MIRRORS.values():
        saturation[device] = abs(got[("vdsat", device)]) + corner.vdd - got[("above", device)]
    own = headroom(corner.vdd, volts, saturation)

    currents = {name: got[("id", name)] for devices in BRANCHES.values() for name in devices}
    branches = branch_currents(currents)
    branches["total"] = -got[("total", "vdd")]
    return {
        "dropout_v": dropout_supplies(own),
        "headroom_v": own,
        "branch_ua": {branch: 1e6 * value for branch, value in branches.items()},
    }


def sweep_deck(block, corner, netlist_path, ports, values, names):
    lines = _header(block, corner, netlist_path, ports, values, "supply sweep")
    commands = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdd {corner.vdd:g} {SWEEP_LOW_V:g} {-SWEEP_STEP_V:g}",
        "wrdata dropout_sweep.txt " + " ".join(probe(name) for name in names),
    ]
    return "\n".join(lines + spice.control(commands))


def parse_sweep(text, names, points, corner_name):
    """Supply and probe currents of the sweep's table; a missing column, a short row or table, or a word
    that is not a number raises."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise DropoutError(f"{corner_name}: the sweep table is empty")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if probe(name) not in header:
            raise DropoutError(f"{corner_name}: the sweep table has no {probe(name)}")
        columns[name] = header.index(probe(name))
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DropoutError(f"{corner_name}: line {number} of the sweep table has {len(words)} columns, "
                               f"not {len(header)}")
        row = [spice.number(word) for word in words]
        if None in row:
            raise DropoutError(f"{corner_name}: line {number} of the sweep table holds a word that is not "
                               "a number")
        rows.append(row)
    if len(rows) != points:
        raise DropoutError(f"{corner_name}: the sweep table has {len(rows)} points, not {points}")
    return [row[0] for row in rows], {name: [row[column] for row in rows] for name, column in columns.items()}


def lowest_within(supply, current, threshold, start=0):
    """Lowest supply from start down before the current first leaves threshold of its value at start,
    or None if it never does."""
    reference = current[start]
    for i in range(start + 1, len(current)):
        if abs(current[i] - reference) > threshold * abs(reference):
            return supply[i - 1]
    return None


def switched(side, tail, threshold):
    """First point at which one side of a pair carries all but threshold of its tail, or None."""
    return next((i for i, (part, whole) in enumerate(zip(side, tail)) if part >= (1 - threshold) * whole), None)


def sweep_dropout(design, netlist_path, corner, run_dir, values, threshold=THRESHOLD):
    """Dropout supply of the core, amplifier and comparator branches from a DC sweep of vdd.

    This is the second simulation the report's dropout_v is checked against. The sweep starts on the
    settled state at the corner's supply and follows it down to SWEEP_LOW_V in SWEEP_STEP_V steps; a
    branch's dropout supply is the lowest one at which its current still lies within threshold of its
    value at the corner's supply, or for the comparator at the first supply below the trip at which
    its ref side carries all but threshold of its tail.
    """
    folder, _ = _prepare(run_dir, corner, netlist_path, values)
    names = [name for branch in SWEPT for name in BRANCHES[branch]]
    deck = sweep_deck(design.name, corner, folder / "dropout_probed.spice", design.ports, values, names)
    (folder / "dropout_sweep.sp").write_text(deck)
    table = folder / "dropout_sweep.txt"
    table.unlink(missing_ok=True)
    spice.run(folder, "dropout_sweep.sp", DropoutError, corner.name, "supply sweep")
    if not table.is_file():
        raise DropoutError(f"{corner.name}: the supply sweep wrote no table")
    points = round((corner.vdd - SWEEP_LOW_V) / SWEEP_STEP_V) + 1
    supply, currents = parse_sweep(table.read_text(), names, points, corner.name)

    result = {"supply_v": supply, "branch_ua": {}, "reference_v": {}, "dropout_v": {}}
    for branch in SWEPT:
        current = [sum(parts) for parts in zip(*(currents[name] for name in BRANCHES[branch]))]
        result["branch_ua"][branch] = [1e6 * value for value in current]

        start = 0
        if branch in SWITCHED_SIDE:
            start = switched(currents[SWITCHED_SIDE[branch]], current, threshold)
            if start is None:
                raise DropoutError(f"{corner.name}: the {branch} never switches to {SWITCHED_SIDE[branch]}'s "
                                   f"side down to {supply[-1]:g} V")
        lowest = lowest_within(supply, current, threshold, start)
        if lowest is None:
            raise DropoutError(f"{corner.name}: the {branch} current stays within {threshold:.0%} down to "
                               f"{supply[-1]:g} V, the end of the sweep")
        result["reference_v"][branch] = supply[start]
        result["dropout_v"][branch] = lowest
    return result
