import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

from .corners import table_name

WINDOW_S = 0.5
MAX_STEP_S = 2e-4
MAX_EVALUATIONS = 400_000
# the device tables stop at 5 um, so a wider device scales that width's fit by W/L
TABLE_WIDTH_MAX = 5.0
MOS_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    kind: str
    area: float
    perimeter: float


def junctions_on(netlist_text, net):
    """Source and drain junctions that a flat netlist puts on net, from its AD, AS, PD and PS.

    The kit's models leave the gate edge out of the sidewall (permod = 1), so W is taken off each PD and PS.
    """
    found = []
    for line in netlist_text.splitlines():
        match = MOS_LINE.match(line.strip())
        if not match:
            continue
        drain, _, source, body, model, rest = match.groups()
        if "fet" not in model:
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
        kind = "p" if model.startswith("pfet") else "n"
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == net and terminal != body:
                if area not in values or perimeter not in values or "w" not in values:
                    raise ModelError(f"device on {net} lacks W, {area.upper()} or {perimeter.upper()}: {line.strip()}")
                found.append(Junction(kind, values[area], max(values[perimeter] - values["w"], 0.0)))
    return found


def stack_current(model, units, vgs, vds, w, l):
    """Weak-inversion current of units equal devices in series with one gate."""
    if units == 1:
        return model.current(vgs, vds, w, l)
    ut = model.ut
    if vds <= 0:
        return 0.0
    share = model.current(vgs, vds / units, w, l)
    return share * math.expm1(-vds / ut) / math.expm1(-vds / (units * ut)) / units


class Neuron:
    """The first spike and the refractory period of lif_neuron at one corner, from fitted device models."""

    def __init__(self, design, library, corner, caps, netlist_text):
        self.design = design
        self.library = library
        self.corner = corner
        self.caps = caps
        self.vdd = corner.vdd
        self.table = table_name(corner)
        self.models = {}
        for name, device in design.devices.items():
            if device.is_mos:
                self.models[name] = library.model(device.type, device.l, min(device.w, TABLE_WIDTH_MAX), self.table)
        self.mem_junctions = junctions_on(netlist_text, "mem")

    def current(self, name, vgs, vds, vsb=0.0):
        """Drain current of a device from its gate-source, drain-source and source-body voltages.

        pfet voltages are taken as for an nfet. A negative vds swaps source and drain, so the current
        turns round. The source's rise above the body raises the threshold by (n - 1) vsb, as in the
        body-referenced form of the weak-inversion law.
        """
        if vds < 0:
            return -self.current(name, vgs - vds, -vds, vsb + vds)
        device = self.design.devices[name]
        model = self.models[name]
        w = device.w * device.fingers
        return stack_current(model, device.stack, vgs - (model.n - 1) * vsb, vds, w, device.l)

    def junction_leak(self, vmem):
        """Net junction current into mem: p+ drains in the vdd well feed it, n+ drains drain it."""
        total = 0.0
        for junction in self.mem_junctions:
            reverse = self.vdd - vmem if junction.kind == "p" else vmem
            reverse = min(max(reverse, 0.0), self.vdd)
            leak = self.library.junction_leak(junction.area, junction.perimeter, reverse,
                                              self.table, junction.kind)
            total += leak if junction.kind == "p" else -leak
        return total

    def into_mem(self, vmem, vna, vk=0.0):
        sodium = self.current("M_Na", self.vdd - vna, self.vdd - vmem)
        reset = self.current("M_K", vk, vmem)
        held_off = self.current("M_J", 0.0, self.vdd - vmem)
        return sodium - reset + held_off + self.junction_leak(vmem)

    def inverter(self, vmem, vna):
        pull_up = self.current("M_p1", self.vdd - vmem, self.vdd - vna)
        pull_down = self.current("M_n1", vmem, vna)
        return pull_up - pull_down

    def na_at_rest(self, vmem):
        return brentq(lambda vna: self.inverter(vmem, vna), 0.0, self.vdd, xtol=1e-6)

    def v_sw(self):
        """mem voltage at which the first inverter's output sits at VDD/2, with the output held."""
        return brentq(lambda vmem: self.inverter(vmem, self.vdd / 2), 0.0, self.vdd, xtol=1e-6)

    def drive(self):
        """Current of the first inverter at V_sw, with na held at VDD/2."""
        return self.current("M_n1", self.v_sw(), self.vdd / 2)

    def leakage(self, vmem=None):
        """Net leakage into mem at rest (k at 0 V), at half of V_sw unless given."""
        vmem = self.v_sw() / 2 if vmem is None else vmem
        return self.into_mem(vmem, self.na_at_rest(vmem))

    def discharge(self, vk, vna):
        """Current from k to ground through the replica M_ST in series with M_n2."""
        replica = self.replica_current(vk)
        switch = self.current("M_n2", vna, max(vk, 1e-3))
        if replica <= 0 or switch <= 0:
            return 0.0
        return 1 / (1 / replica + 1 / switch)

    def spikes(self, i_in, count=2):
        """Times of the first count falling crossings of VDD/2 on na, from rest with mem and k at 0 V."""
        evaluations = 0

        def slope(_, state):
            nonlocal evaluations
            evaluations += 1
            if evaluations > MAX_EVALUATIONS:
                raise ModelError(f"{self.corner.name}: the integration took over {MAX_EVALUATIONS} evaluations")
            vmem, vna, vk = state
            mem = i_in + self.into_mem(vmem, vna, vk)
            na = self.inverter(vmem, vna)
            k = self.current("M_p2", self.vdd - vna, self.vdd - vk) - self.discharge(vk, vna)
            return [mem / self.caps.at("mem", vmem), na / self.caps.at("na", vna), k / self.caps.at("k", vk)]

        def spike(_, state):
            return state[1] - self.vdd / 2
        spike.direction = -1
        spike.terminal = True

        times = []
        start = [0.0, self.na_at_rest(0.0), 0.0]
        begin = 0.0
        while len(times) < count and begin < WINDOW_S:
            result = solve_ivp(slope, (begin, WINDOW_S), start, method="LSODA", events=spike,
                               max_step=MAX_STEP_S, rtol=1e-6, atol=[1e-7, 1e-7, 1e-7])
            if not result.success:
                raise ModelError(f"{self.corner.name}: the integration of the neuron failed ({result.message})")
            if not len(result.t_events[0]):
                break
            times.append(float(result.t_events[0][0]))
            begin = times[-1]
            start = list(result.y_events[0][0])
            # step past the crossing so that the event does not fire again at once
            start[1] -= 1e-6
        return times

    def t_int(self, i_in):
        """Time from input onset at rest to the first falling crossing of VDD/2 on na, or None."""
        times = self.spikes(i_in, count=1)
        return times[0] if times else None

    def replica_current(self, vk):
        return self.current("M_ST", vk, vk)

    def v_k_peak(self, i_in):
        """k at which M_K pulls mem down to V_sw against M_Na fully on and the input."""
        v_sw = self.v_sw()
        load = self.current("M_Na", self.vdd, self.vdd - v_sw) + i_in

        def balance(vk):
            return self.current("M_K", vk, v_sw) - load
        if balance(self.vdd) < 0:
            return None
        return brentq(balance, 0.0, self.vdd, xtol=1e-6)

    def v_release(self, i_in):
        """k below which M_K, in saturation, sinks less than the input."""
        def balance(vk):
            return self.current("M_K", vk, self.vdd / 2) - i_in
        if balance(self.vdd) < 0:
            return None
        return brentq(balance, 0.0, self.vdd, xtol=1e-6)

    def t_ref(self, i_in):
        """Time for k to fall from its peak to the release level through the replica."""
        peak = self.v_k_peak(i_in)
        release = self.v_release(i_in)
        if peak is None or release is None:
            return None
        if peak <= release:
            return 0.0
        seconds, _ = quad(lambda vk: self.caps.at("k", vk) / self.replica_current(vk), release, peak, limit=200)
        return seconds

    def predict(self):
        v_sw = self.v_sw()
        figures = {
            "v_sw": v_sw,
            "drive_pa": 1e12 * self.drive(),
            "leak_pa": 1e12 * self.leakage(v_sw / 2),
            "c_mem_ff": 1e15 * self.caps.mean("mem", 0.0, v_sw),
        }
        for label, current in (("1p", 1e-12), ("10p", 10e-12)):
            times = self.spikes(current)
            t_ref = self.t_ref(current)
            figures[f"spikes_{label}"] = len(times)
            figures[f"t_int_{label}_ms"] = 1e3 * times[0] if times else None
            figures[f"refr_{label}_ms"] = 1e3 * (times[1] - 2 * times[0]) if len(times) > 1 else None
            figures[f"t_ref_{label}_ms"] = None if t_ref is None else 1e3 * t_ref
            figures[f"v_k_peak_{label}"] = self.v_k_peak(current)
        one, ten = figures["t_int_1p_ms"], figures["t_int_10p_ms"]
        figures["ratio"] = one / ten if one and ten else None
        return figures

