from pathlib import Path

from ... import corners as corner_files
from ... import spice
from .. import BlockError

# the monitor's DC operating point is taken from a short power-up ramp, because ngspice's op at
# gmin=1e-15 can converge to a solution with nodes below ground, which no supply ramp reaches
RAMP_MS = 5.0
HOLD_MS = 2.0
STEP_US = 20.0
# a settled net further than this outside the rails marks a run that left the physical solution
RAIL_MARGIN_V = 0.1
# an op started from the settled state must keep ref within this of it; with the start-up off while
# pgood is high, ngspice's first plain iteration can drop the core into its state near zero current,
# so ops skip it and go to gmin stepping from the nodesets
STATE_MARGIN_V = 5e-3
OP_OPTIONS = spice.options("noopiter")


class SettleError(BlockError):
    pass


def subcircuit_nets(text, ports):
    """Every net inside the subcircuit other than its ports, in first-seen order."""
    nets = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "XxVv":
            continue
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_fd_pr__") or word == "0":
                break
            if word not in ports and word not in nets:
                nets.append(word)
    return nets


def _tag(net):
    return net.replace(".", "_")


def settle_deck(block, corner, netlist_path, ports, nets):
    ramp = RAMP_MS * 1e-3
    stop = (RAMP_MS + HOLD_MS) * 1e-3
    lines = corner_files.deck_header(f"operating point of {block} at {corner.name}, settled after a power-up "
                                     "ramp", block, corner, netlist_path, ports, spice.options("method=gear"),
                                     f"pwl(0 0 {ramp:g} {corner.vdd:g})")
    commands = [
        f"tran {STEP_US:g}u {stop:g} 0 {STEP_US:g}u",
        "let final = length(time) - 1",
        "let last_idd = -i(vdd)[final]",
        "print last_idd",
    ]
    for net in nets:
        commands += [f"let last_{_tag(net)} = v(xdut.{net})[final]", f"print last_{_tag(net)}"]
    for port in ports:
        if port not in ("vss", "vdd"):
            commands += [f"let last_{_tag(port)} = v({port})[final]", f"print last_{_tag(port)}"]
    return "\n".join(lines + spice.control(commands))


def parse_settled(text, nets, ports, corner_name):
    wanted = ["idd"] + [_tag(net) for net in nets] + [_tag(p) for p in ports if p not in ("vss", "vdd")]
    printed = spice.values(text, {f"last_{tag}": f"final value of {tag}" for tag in wanted}, SettleError,
                           corner_name)
    values = {net: printed[f"last_{_tag(net)}"] for net in nets}
    values.update({p: printed[f"last_{_tag(p)}"] for p in ports if p not in ("vss", "vdd")})
    return values, printed["last_idd"]


def settle(block, netlist_path, corner, ports, run_dir):
    """Node voltages and supply current of the block at the corner's supply, after a power-up ramp."""
    spice.require(SettleError, corner.name)
    run_dir = Path(run_dir) / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    nets = subcircuit_nets(Path(netlist_path).read_text(), ports)
    (run_dir / "settle.sp").write_text(settle_deck(block, corner, netlist_path, ports, nets))
    result = spice.run(run_dir, "settle.sp", SettleError, corner.name, "power-up ramp")
    values, current = parse_settled(result.stdout, nets, ports, corner.name)
    check_rails(values, corner)
    return values, current


def check_rails(values, corner):
    for net, volts in values.items():
        if not -RAIL_MARGIN_V <= volts <= corner.vdd + RAIL_MARGIN_V:
            raise SettleError(f"{corner.name}: {net} settled at {volts:.4g} V, outside the rails of "
                              f"0 and {corner.vdd:g} V")


def nodeset_lines(values, ports):
    """.nodeset lines that start ngspice's op from a settled state."""
    pairs = [f"v({net if net in ports else 'xdut.' + net})={value:.6g}" for net, value in values.items()]
    return [".nodeset " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]


def check_state(ref, values, corner, what):
    """Refuse an op whose ref has left the settled one, as when the core fell into its other state."""
    if abs(ref - values["ref"]) > STATE_MARGIN_V:
        raise SettleError(f"{corner.name}: the {what} found ref at {ref:.4g} V, away from the settled "
                          f"{values['ref']:.4g} V")
