import math
from pathlib import Path

from scipy.optimize import brentq

from ... import corners as corner_files
from ... import devices, netlist
from ... import spec as specs
from ...sizing import SizingError, dump, grid, layout_area, named_corners, quietly, report, resized, write_report
from .. import crossings, limits
from . import PLATE_MARGIN, nodecap
from .equations import WINDOW_S, Neuron

RATIO = (8.0, 12.0)
QUIET_S = 0.2
MIN_SPIKES = 2
MAX_UNITS = 24
MAX_RESET_UNITS = 6
MAX_DRIVER_UNITS = 8
FIRES_MARGIN = 0.6
RAMP_POINTS = (0.25, 0.5, 0.75, 0.95)
DRIVE_SCALES = (1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6)
JUNCTION_WIDTHS = tuple(round(0.42 * step, 2) for step in range(1, 17))
TYPICAL = "tt"
T_INT_TOLERANCE = 0.01
T_INT_STEPS = 8


class Sizer:
    def __init__(self, design, library, corners, run_dir, drive_corners=(), reset_corners=(), refractory_corners=()):
        self.library = library
        self.corners = corners
        self.drive_corners = list(drive_corners)
        self.reset_corners = list(reset_corners)
        self.refractory_corners = list(refractory_corners)
        self.run_dir = Path(run_dir)
        self.typical = next((c for c in corners if c.name == TYPICAL), None)
        if self.typical is None:
            raise SizingError([f"the corners hold no {TYPICAL} corner"])
        self.caps = {}
        self.extracted_text = None

    def measure(self, design, netlist_path=None):
        """Node capacitances of the design's netlist, or of a given (extracted) netlist, at every corner.

        Junctions on mem come from the extracted netlist when one is given, and otherwise from the
        schematic of each trial design, so that resized drains count at once.
        """
        if netlist_path is None:
            netlist_path = netlist.write(design, self.run_dir)
            self.extracted_text = None
        else:
            self.extracted_text = Path(netlist_path).read_text()
        named = self.drive_corners + self.reset_corners + self.refractory_corners
        every = {corner.name: corner for corner in self.corners + named}
        self.caps = {name: nodecap.measure(netlist_path, corner, self.run_dir) for name, corner in every.items()}

    def neuron(self, design, corner, extra_mem_farads=0.0):
        caps = self.caps[corner.name]
        if extra_mem_farads:
            caps = caps.shifted("mem", extra_mem_farads)
        text = self.extracted_text if self.extracted_text is not None else netlist.render(design)
        return Neuron(design, self.library, corner, caps, text)

    # first inverter
    def size_inverter(self, design):
        """Both widths of the first inverter, scaled together, and the length of M_p1 for V_sw at tt.

        The smallest scale whose current at V_sw reaches drive_pa at every drive corner is taken; where
        none does, the strongest that reaches drive_min_pa.
        """
        wanted, least = design.target["drive_pa"], design.target["drive_min_pa"]
        best = None
        for scale in DRIVE_SCALES:
            trial = design
            for name in ("M_n1", "M_p1"):
                trial = resized(trial, name, w=grid(design.devices[name].w * scale))
            try:
                trial = self._threshold(trial)
            except SizingError:
                continue
            drive = self.drive(trial)
            if drive >= wanted:
                return trial
            if best is None or drive > best[0]:
                best = (drive, trial)
        if best is None or best[0] < least:
            shown = "no scale" if best is None else f"at most {best[0]:.2f} pA"
            raise SizingError([f"the first inverter carries {shown} at V_sw at "
                               f"{', '.join(c.name for c in self.drive_corners)}, short of {least} pA"])
        return best[1]

    def _threshold(self, design):
        device = design.devices["M_p1"]
        lengths = self.library.lengths(device.type, corner_files.table_name(self.typical))
        target = design.target["v_sw_v"]

        def error(log_length):
            trial = resized(design, "M_p1", l=grid(math.exp(log_length)))
            return self.neuron(trial, self.typical).v_sw() - target
        low, high = math.log(lengths[0]), math.log(lengths[-1])
        try:
            ends = error(low) * error(high)
        except ValueError:
            # no V_sw within the rail at one end of the range
            ends = 1.0
        if ends > 0:
            raise SizingError([f"no M_p1 length from {lengths[0]} to {lengths[-1]} um puts V_sw at {target} V "
                               f"at {TYPICAL}"])
        return resized(design, "M_p1", l=grid(math.exp(brentq(error, low, high, xtol=1e-3))))

    def drive(self, design):
        """Least current of the first inverter at V_sw over the drive corners, in pA."""
        text = netlist.render(design)
        return min(1e12 * Neuron(design, self.library, corner, None, text).drive() for corner in self.drive_corners)

    # reset stack against the leakage budget
    def size_reset(self, design):
        """The fewest M_K units, with the width of M_J that centres the leakage on mem in its budget.

        M_C copies M_K's stack, so the off current that M_K drains from mem comes back from vdd and
        tracks it over process and temperature. M_J's drain junction grows only with temperature and
        takes up what the two leave.
        """
        best = None
        for reset in range(1, MAX_RESET_UNITS + 1):
            stacked = resized(resized(design, "M_K", stack=reset), "M_C", stack=reset)
            if best is not None and self.reset_strength(stacked) < design.target["reset_strength"]:
                break
            trials = [resized(stacked, "M_J", w=width) for width in JUNCTION_WIDTHS]
            margin, trial = max(((min(self.leak_margin(t, c) for c in self.corners), t) for t in trials),
                                key=lambda pair: pair[0])
            if margin >= 0:
                return trial
            if best is None or margin > best[0]:
                best = (margin, trial)
        return best[1]

    def reset_strength(self, design):
        """Least current of M_K with k at the rail and mem at V_sw over the reset corners, in units of 10 pA.

        k charges to the rail during a spike, and the refractory period is k's decay from there to where M_K
        sinks no more than the input. A weak M_K at the slow-nfet corners starts that decay close to its end.
        """
        if not self.reset_corners:
            raise SizingError(["the reset strength needs at least one reset corner"])
        text = netlist.render(design)
        least = math.inf
        for corner in self.reset_corners:
            model = Neuron(design, self.library, corner, None, text)
            least = min(least, model.current("M_K", corner.vdd, model.v_sw()) / 10e-12)
        return least

    def leak_margin(self, design, corner):
        """Distance in pA of the leakage on mem from the nearer edge of its budget, over the ramp.

        The rest point (the net current negative from V_sw/2 up) is reported but not traded here against the
        window, because every width that gave it at the hot corners pushed the ratio's mismatch tail past 12.
        """
        low, high = design.target["leak_min_pa"], design.target["leak_max_pa"]
        model = self.neuron(design, corner)
        v_sw = model.v_sw()
        leaks = [1e12 * model.leakage(share * v_sw) for share in RAMP_POINTS]
        return min(min(leak - low, high - leak) for leak in leaks)

    # membrane capacitor for the integration gain
    def size_membrane(self, design):
        target = design.target["t_int_1p_ms"] * 1e-3
        corner = self.typical
        device = design.devices["C_mem"]
        present = corner_files.mim_capacitance(corner, device.w, device.l)
        side = device.w
        for _ in range(T_INT_STEPS):
            trial = resized(design, "C_mem", w=side, l=side)
            change = corner_files.mim_capacitance(corner, side, side) - present
            t_int = self.neuron(trial, corner, change).t_int(1e-12)
            if t_int is None:
                raise SizingError([f"no spike at 1 pA at {corner.name} with a {side} um MIM"])
            if abs(t_int / target - 1) < T_INT_TOLERANCE:
                return trial
            total = self.caps[corner.name].mean("mem", 0.0, design.vdd / 2) + change
            wanted = total * target / t_int - (total - corner_files.mim_capacitance(corner, side, side))
            ca, dw = corner_files.mim_parameters(corner)
            if wanted <= ca * (specs.MIM_MIN + dw) ** 2 or wanted >= ca * (specs.MIM_MAX + dw) ** 2:
                raise SizingError([f"t_int at 1 pA of {target * 1e3:g} ms needs {wanted * 1e15:.0f} fF of MIM, "
                                   f"outside {specs.MIM_MIN} to {specs.MIM_MAX} um sides"])
            side = grid(math.sqrt(wanted / ca) - dw)
        return resized(design, "C_mem", w=side, l=side)

    @staticmethod
    def size_plate(design):
        """C_k as the one plate under C_mem, reaching past its capm by the plate margin on every side."""
        device = design.devices["C_mem"]
        w, l = grid(device.l + 2 * PLATE_MARGIN), grid(device.w + 2 * PLATE_MARGIN)
        if l > specs.MOS_L_MAX or w > specs.MOS_W_MAX:
            raise SizingError([f"a {device.w} by {device.l} um C_mem needs a C_k plate of {w} by {l} um, "
                               f"longer than the kit's {specs.MOS_L_MAX} um gate"])
        return resized(design, "C_k", w=w, l=l)

    # k's pull-up for the width of the spike
    def size_driver(self, design):
        """The fewest M_p2 units that bring the second spike at 1 pA inside the window, with margin, everywhere."""
        corners = self.corners + [c for c in self.drive_corners if c not in self.corners]
        for units in range(1, MAX_DRIVER_UNITS + 1):
            trial = resized(design, "M_p2", units=units)
            if all(self._second_spike(trial, corner, 1e-12) <= FIRES_MARGIN * WINDOW_S for corner in corners):
                return trial
        return trial

    def _second_spike(self, design, corner, current):
        times = self.neuron(design, corner).spikes(current)
        return times[1] if len(times) > 1 else math.inf

    # replica stack for the refractory period
    def size_replica(self, design):
        target = design.target["refractory_ms"]
        corners = self.corners + [c for c in self.refractory_corners if c not in self.corners]
        for units in range(1, MAX_UNITS + 1):
            trial = resized(design, "M_ST", stack=units)
            if all(self._refractory(trial, corner) >= target for corner in corners):
                return trial
        raise SizingError([f"no M_ST stack of up to {MAX_UNITS} units gives {target} ms of refractory period"])

    def _refractory(self, design, corner):
        times = self.neuron(design, corner).spikes(10e-12)
        return 1e3 * (times[1] - 2 * times[0]) if len(times) > 1 else 0.0

    def predict(self, design):
        return {corner.name: self.neuron(design, corner).predict() for corner in self.corners}


def misses(design, predictions, area=None):
    """Rows of the specification that the predictions say will be missed."""
    found = []
    if area is not None and area > design.target["area_um2"]:
        found.append(f"area: {area:.0f} um2 drawn")
    low, high = design.target["leak_min_pa"], design.target["leak_max_pa"]
    for corner, figures in predictions.items():
        if corner in design.target["drive_corners"] and figures["drive_pa"] < design.target["drive_min_pa"]:
            found.append(f"first inverter drive at {corner}: {figures['drive_pa']:.3g} pA at V_sw")
        ratio = figures["ratio"]
        if ratio is None or not RATIO[0] <= ratio <= RATIO[1]:
            found.append(f"integration_ratio at {corner}: {_show(ratio)}")
        for label in ("1p", "10p"):
            if figures[f"spikes_{label}"] < MIN_SPIKES:
                found.append(f"fires_{label} at {corner}: {figures[f'spikes_{label}']} spikes")
        refractory = figures["refr_10p_ms"]
        if refractory is None or refractory < design.target["refractory_ms"]:
            found.append(f"refractory at {corner}: {_show(refractory)} ms")
        leak = figures["mean_leak_pa"]
        if not low <= leak <= high:
            found.append(f"leakage budget at {corner}: {leak:.3f} pA over the ramp")
        if figures["rest_leak_pa"] >= 0:
            found.append(f"rest point at {corner}: {figures['rest_leak_pa']:.3f} pA into mem above V_sw/2")
        if leak > 0 and figures["c_mem_ff"] * 1e-15 * figures["v_sw"] / (leak * 1e-12) < QUIET_S:
            found.append(f"quiet at {corner}: fires from leakage alone")
    return found


def _show(value):
    return "none" if value is None else f"{value:.4g}"


def solve(design, corners, library, run_dir, drive_corners=(), reset_corners=(), refractory_corners=()):
    sizer = Sizer(design, library, corners, run_dir, drive_corners, reset_corners, refractory_corners)
    sizer.measure(design)
    design = sizer.size_inverter(design)
    design = sizer.size_reset(design)
    design = sizer.size_membrane(design)
    design = sizer.size_plate(design)
    sizer.measure(design)
    design = sizer.size_driver(design)
    design = sizer.size_replica(design)
    sizer.measure(design)
    return design, sizer.predict(design)


def size(design, out_dir="build", corners_path=None, data_dir="data/devices", drive_path=None):
    """The sized design, its predictions and the rows it is expected to miss, with sized.toml, sizing.json
    and the netlist written under out_dir."""
    corners = corner_files.load(corners_path or limits(design.name))
    drive_path = drive_path or crossings(design.name)
    drive_corners = named_corners(drive_path, design.target["drive_corners"])
    reset_corners = named_corners(drive_path, design.target["reset_corners"])
    refractory_corners = named_corners(drive_path, design.target["refractory_corners"])
    library = devices.load(data_dir)
    block_dir = Path(out_dir) / design.name
    sized, predictions = quietly(solve, design, corners, library, block_dir / "work", drive_corners, reset_corners,
                                 refractory_corners)
    area = layout_area(sized)
    found = misses(sized, predictions, area)
    (block_dir / "sized.toml").write_text(dump(sized))
    netlist_path = netlist.write(sized, Path(out_dir) / "netlist")
    write_report(block_dir / "sizing.json", report(sized, predictions, found, netlist_path, area))
    return sized, predictions, found


def predict(design, netlist_path, out_dir="build", corners_path=None, data_dir="data/devices"):
    """Predictions at every corner from a given (extracted) netlist, and the rows expected to miss."""
    corners = corner_files.load(corners_path or limits(design.name))
    library = devices.load(data_dir)
    block_dir = Path(out_dir) / design.name
    sizer = Sizer(design, library, corners, block_dir / "work")
    sizer.measure(design, netlist_path)
    predictions = quietly(sizer.predict, design)
    area = layout_area(design)
    found = misses(design, predictions, area)
    write_report(block_dir / "sizing.json", report(design, predictions, found, netlist_path, area))
    return predictions, found
