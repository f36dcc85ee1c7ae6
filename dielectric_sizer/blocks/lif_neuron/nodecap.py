import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import corners as corner_files
from ... import spice
from .. import BlockError

FREQUENCY = 1e3
BIASES = {
    "mem": (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35),
    "na": (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35),
    "k": (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35),
}
SOURCES = {"mem": "vm", "na": "vn", "k": "vk"}


class CapacitanceError(BlockError):
    pass


@dataclass
class NodeCaps:
    """Capacitance to ground of mem, na and k against their own bias, the other two held."""

    corner: str
    biases: dict
    farads: dict

    def at(self, node, volts):
        return float(np.interp(volts, self.biases[node], self.farads[node]))

    def shifted(self, node, farads):
        """The same capacitances with farads added to node, for a resized capacitor on it."""
        changed = dict(self.farads)
        changed[node] = [value + farads for value in self.farads[node]]
        if min(changed[node]) <= 0:
            raise CapacitanceError(f"{self.corner}: {node} would have no capacitance left")
        return NodeCaps(self.corner, self.biases, changed)

    def mean(self, node, low, high):
        grid = np.linspace(low, high, 41)
        return float(np.mean(np.interp(grid, self.biases[node], self.farads[node])))


def _printed(source):
    return f"imag(i({source}))"


def deck(netlist, block, corner):
    vdd = corner.vdd
    held = {"mem": 0.0, "na": vdd, "k": 0.0}
    lines = corner_files.deck_header(f"node capacitance of {block} at {corner.name}", block, corner, netlist,
                                     ("vdd", "vss", "mem", "na", "k"))
    lines += [f"{SOURCES[node]} {node} 0 dc {held[node]:g} ac 0" for node in SOURCES]
    commands = []
    for node, biases in BIASES.items():
        source = SOURCES[node]
        # mem sits at a mid-ramp value while na and k are measured
        commands.append("alter vm dc = 0.2" if node != "mem" else "alter vm dc = 0")
        commands.append(f"alter {source} ac = 1")
        for bias in biases:
            commands.append(f"alter {source} dc = {bias:g}")
            commands.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            commands.append(f"print {_printed(source)}")
        commands.append(f"alter {source} ac = 0")
        commands.append(f"alter {source} dc = {held[node]:g}")
    return "\n".join(lines + spice.control(commands))


def parse(text, corner_name):
    names = {_printed(source): node for node, source in SOURCES.items()}
    lengths = {_printed(source): len(BIASES[node]) for node, source in SOURCES.items()}
    values = spice.series(text, names, lengths, CapacitanceError, corner_name)

    biases, farads = {}, {}
    for node, source in SOURCES.items():
        found = values[_printed(source)]
        # current into the source's positive terminal is -j w C v
        capacitance = [-value / (2 * math.pi * FREQUENCY) for value in found]
        if any(c <= 0 or not math.isfinite(c) for c in capacitance):
            raise CapacitanceError(f"{corner_name}: capacitance of {node} is not positive: {capacitance}")
        biases[node] = list(BIASES[node])
        farads[node] = capacitance
    return NodeCaps(corner_name, biases, farads)


def measure(netlist, corner, run_dir, block="lif_neuron"):
    spice.require(CapacitanceError, corner.name)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"nodecap_{corner.name}.sp"
    path.write_text(deck(netlist, block, corner))
    result = spice.run(run_dir, path.name, CapacitanceError, corner.name, "node capacitance run")
    # ngspice exits with 0 after an error in the control block, so the errors are read from stderr
    if "error" in result.stderr.lower():
        raise CapacitanceError(f"{corner.name}: ngspice failed, see {path.with_suffix('.out')}")
    return parse(result.stdout, corner.name)
