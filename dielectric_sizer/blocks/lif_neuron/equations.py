import math

import numpy
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

from ...corners import table_name
from ...devices import TABLE_WIDTH_MAX, ModelError, junctions_on, stack_current

WINDOW_S = 0.5
MAX_STEP_S = 2e-4
MAX_EVALUATIONS = 400_000
CHAIN_POINTS = 161

# shares of V_sw: the midpoints of 20 steps of the ramp for the mean leakage, and the points from V_sw/2 that stay
# below the onset of the sodium feedback (about 0.94 V_sw at every corner) for the rest point
MEAN_POINTS = tuple((index + 0.5) / 20 for index in range(20))
REST_POINTS = (0.5, 0.6, 0.7, 0.8, 0.9)


class Neuron:
    """The first spike and the refractory period of lif_neuron at one corner, from fitted device models."""

    def __init__(self, design, library, corner, caps, netlist_text):
        self.design = design
        self.library = library
        self.corner = corner
        self.caps = caps
        self.vdd = corner.vdd
        self.table = table_name(corner)
        # fitted lazily, so that a device that never conducts (the plate C_k) needs no table
        self.models = {}
        self.mem_junctions = junctions_on(netlist_text, "mem")
        # the leakage is linear in area and sidewall at one bias, so each kind is looked up once a step
        self.mem_junction_sums = {}
        for junction in self.mem_junctions:
            area, perimeter = self.mem_junction_sums.get(junction.kind, (0.0, 0.0))
            self.mem_junction_sums[junction.kind] = (area + junction.area, perimeter + junction.perimeter)
        self._chain = None

    def model(self, name):
        if name not in self.models:
            device = self.design.devices[name]
            self.models[name] = self.library.model(device.type, device.l, min(device.w, TABLE_WIDTH_MAX), self.table)
        return self.models[name]

    def current(self, name, vgs, vds, vsb=0.0):
        """Drain current of a device from its gate-source, drain-source and source-body voltages.

        pfet voltages are taken as for an nfet. A negative vds swaps source and drain, so the current
        turns round. The source's rise above the body raises the threshold by (n - 1) vsb, as in the
        body-referenced form of the weak-inversion law.
        """
        if vds < 0:
            return -self.current(name, vgs - vds, -vds, vsb + vds)
        device = self.design.devices[name]
        model = self.model(name)
        w = device.w * device.fingers * device.units
        return stack_current(model, device.stack, vgs - (model.n - 1) * vsb, vds, w, device.l)

    def junction_leak(self, vmem):
        """Net junction current into mem: p+ drains in the vdd well feed it, n+ drains drain it."""
        total = 0.0
        for kind, (area, perimeter) in self.mem_junction_sums.items():
            reverse = self.vdd - vmem if kind == "p" else vmem
            reverse = min(max(reverse, 0.0), self.vdd)
            leak = self.library.junction_leak(area, perimeter, reverse, self.table, kind)
            total += leak if kind == "p" else -leak
        return total

    def into_mem(self, vmem, vna, vk=0.0):
        sodium = _series(self.current("M_Na", self.vdd - vna, self.vdd - vmem),
                         self.current("M_Nk", self.vdd - vk, self.vdd - vmem))
        reset = self.current("M_K", vk, vmem)
        held_off = self.current("M_J", 0.0, self.vdd - vmem)
        compensator = self.current("M_C", 0.0, self.vdd - vmem, vmem)
        return sodium - reset + held_off + compensator + self.junction_leak(vmem)

    def inverter(self, vmem, vna):
        pull_up = self.current("M_p1", self.vdd - vmem, self.vdd - vna)
        pull_down = self.current("M_n1", vmem, vna)
        return pull_up - pull_down

    def na_at_rest(self, vmem):
        return brentq(lambda vna: self.inverter(vmem, vna), 0.0, self.vdd, xtol=1e-6)

    def _stage(self, pull_up, pull_down, vin):
        """Output of a static inverter of pull_up and pull_down with its input at vin."""
        def balance(vout):
            return self.current(pull_up, self.vdd - vin, self.vdd - vout) - self.current(pull_down, vin, vout)
        return brentq(balance, 0.0, self.vdd, xtol=1e-7)

    def chain(self, vna):
        """z and nb of the buffered copy of the spike for na at vna, each stage taken as static.

        The chain's nodes carry femtofarads and nanoamperes, so they settle in microseconds, far
        faster than mem or k move; a table over na, made once, stands in for the three solves.
        """
        if self._chain is None:
            grid = numpy.linspace(0.0, self.vdd, CHAIN_POINTS)
            y = [self._stage("M_yp", "M_yn", v) for v in grid]
            z = [self._stage("M_zp", "M_zn", v) for v in y]
            nb = [self._stage("M_bp", "M_bn", v) for v in z]
            self._chain = (grid, numpy.array(z), numpy.array(nb))
        grid, z, nb = self._chain
        return float(numpy.interp(vna, grid, z)), float(numpy.interp(vna, grid, nb))

    def charge(self, vk, vna):
        """Current into k through M_p2 from nb, its well on k, so that a spike forward biases its source."""
        vz, vnb = self.chain(vna)
        return self.current("M_p2", vnb - vz, vnb - vk, vk - vnb)

    def v_sw(self):
        """mem voltage at which the first inverter's output sits at VDD/2, with the output held."""
        return brentq(lambda vmem: self.inverter(vmem, self.vdd / 2), 0.0, self.vdd, xtol=1e-6)

    def drive(self):
        """Current of the first inverter at V_sw, with na held at VDD/2."""
        return self.current("M_n1", self.v_sw(), self.vdd / 2)

    def static_current(self):
        """Supply current at rest with mem at 0 V: the off current of the device that is off in each inverter.

        At rest na and z sit at the rail and y and nb at 0 V, so M_n1, M_yp, M_zn and M_bp are the off devices.
        """
        return sum(self.current(name, 0.0, self.vdd) for name in ("M_n1", "M_yp", "M_zn", "M_bp"))

    def leakage(self, vmem=None):
        """Net leakage into mem at rest (k at 0 V), at half of V_sw unless given."""
        vmem = self.v_sw() / 2 if vmem is None else vmem
        return self.into_mem(vmem, self.na_at_rest(vmem))

    def mean_leakage(self, v_sw=None):
        """Net leakage into mem averaged over the ramp from 0 V to V_sw, which is what the ratio sees at 1 pA."""
        v_sw = self.v_sw() if v_sw is None else v_sw
        return float(numpy.mean([self.leakage(share * v_sw) for share in MEAN_POINTS]))

    def rest_leakage(self, v_sw=None):
        """Largest net leakage into mem from V_sw/2 to below the onset of the sodium feedback, which must be
        negative for the neuron to hold a rest point."""
        v_sw = self.v_sw() if v_sw is None else v_sw
        return max(self.leakage(share * v_sw) for share in REST_POINTS)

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
            k = self.charge(vk, vna) - self.discharge(vk, vna)
            return [mem / self.caps.at("mem", vmem), na / self.caps.at("na", vna), k / self.caps.at("k", vk)]

        def spike(_, state):
            return state[1] - self.vdd / 2
        spike.direction = -1
        spike.terminal = True

        times = []
        start = [0.0, self.na_at_rest(0.0), 0.0]
        begin = 0.0
        self.k_peak = None
        while len(times) < count and begin < WINDOW_S:
            result = solve_ivp(slope, (begin, WINDOW_S), start, method="LSODA", events=spike,
                               max_step=MAX_STEP_S, rtol=1e-6, atol=[1e-7, 1e-7, 1e-7])
            if not result.success:
                raise ModelError(f"{self.corner.name}: the integration of the neuron failed ({result.message})")
            if times:
                self.k_peak = float(max(result.y[2]))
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
        """Highest k between the first and the second spike at i_in, from the integration, or None."""
        self.spikes(i_in)
        return self.k_peak

    def v_release(self, i_in):
        """k below which M_K, in saturation, sinks less than the input."""
        def balance(vk):
            return self.current("M_K", vk, self.vdd / 2) - i_in
        if balance(self.vdd) < 0:
            return None
        return brentq(balance, 0.0, self.vdd, xtol=1e-6)

    def t_ref(self, i_in, peak=None):
        """Time for k to fall from its peak (integrated unless given) to the release level through the replica."""
        peak = self.v_k_peak(i_in) if peak is None else peak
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
            "mean_leak_pa": 1e12 * self.mean_leakage(v_sw),
            "rest_leak_pa": 1e12 * self.rest_leakage(v_sw),
            "static_pa": 1e12 * self.static_current(),
            "c_mem_ff": 1e15 * self.caps.mean("mem", 0.0, v_sw),
        }
        for label, current in (("1p", 1e-12), ("10p", 10e-12)):
            times = self.spikes(current)
            peak = self.k_peak
            t_ref = None if peak is None else self.t_ref(current, peak)
            figures[f"spikes_{label}"] = len(times)
            figures[f"t_int_{label}_ms"] = 1e3 * times[0] if times else None
            figures[f"refr_{label}_ms"] = 1e3 * (times[1] - 2 * times[0]) if len(times) > 1 else None
            figures[f"t_ref_{label}_ms"] = None if t_ref is None else 1e3 * t_ref
            figures[f"v_k_peak_{label}"] = peak
        one, ten = figures["t_int_1p_ms"], figures["t_int_10p_ms"]
        figures["ratio"] = one / ten if one and ten else None
        return figures


def _series(first, second):
    """Current through two devices in series, each given with the whole voltage across both."""
    if first * second <= 0:
        return 0.0
    return math.copysign(1 / (1 / abs(first) + 1 / abs(second)), first)
