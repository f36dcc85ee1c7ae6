import dataclasses
import re

import klayout.db as db

from ... import netlist
from ...layout import arrays, bipolar, devices, resistor
from ...layout import block as placer
from ...layout.block import DIFFUSIONS, LATCHUP, LayoutError, nm
from ...layout.rules import rule

DIVIDER = (("R_top",), ("R_bot", "R_sw"))
CORE_PAIR = (("R_2a",), ("R_2b",))
CORE_RUNS = ("R_3", "R_1", "R_at", "R_ct")
PAIR = ("M_c1", "M_c2")
PNP_NAME = "pnp"
MIM = "C_top"
LEAK = "M_ol"

# room between the divider and the core resistors, beside the matched devices, and kept clear around the
# resistor arrays (more than poly.9 and urpm.2), in nm
ARRAY_GAP = 4000
MATCHED_GAP = 3000
CLEARANCE = 1000

# floorplans, each a sequence of sections from the bottom: r the resistor arrays, m the pnp array, the
# comparator pair, C_top and M_ol in its own well, p the pfets of the vdd well, n the nfets
ORDERS = ("rmnp", "rnmp", "mnpr", "npmr", "rpnm", "pnmr")


class Floorplan:
    """Sections r and m of the monitor: the resistor arrays, and the pnp array beside the comparator's cross-quad,
    followed by C_top and by M_ol in its own well."""

    orders = ORDERS
    orients = (db.Trans.R0,)
    label = "arrays"

    def __init__(self, spec, nets):
        self.spec = spec
        self.nets = nets
        self.placed = {name for name, device in spec.devices.items() if device.is_resistor or device.is_bjt}
        self.placed |= {*PAIR, MIM, LEAK}
        leak = spec.devices.get(LEAK)
        if leak is None or not leak.type.startswith("pfet"):
            raise LayoutError(f"the floorplan of {spec.name} needs {LEAK}, a pfet")
        if (leak.stack, leak.fingers, leak.units) != (1, 1, 1):
            raise LayoutError(f"{LEAK} is drawn as a single gate, not a stack, fingers or units")
        well = nets[LEAK]["b"]
        shared = sorted(name for name, device in spec.devices.items()
                        if name != LEAK and device.type.startswith("pfet") and nets[name]["b"] == well)
        if shared:
            raise LayoutError(f"{LEAK} needs a well of its own, but its body {well} is the well of "
                              f"{', '.join(shared)} too")
        for names in (*DIVIDER, *CORE_PAIR, CORE_RUNS):
            for name in names:
                if name not in spec.devices or not spec.devices[name].is_resistor:
                    raise LayoutError(f"the floorplan of {spec.name} needs the resistor {name}")
        self.segments = _segments(spec)

    def macros(self, design, orient):
        return {"r": self._resistors(design), "m": self._matched(design)}

    def _resistors(self, design):
        spec = self.spec
        units = {(device.w, device.l) for device in spec.devices.values() if device.is_resistor}
        if len(units) != 1:
            raise LayoutError(f"the resistor arrays need one segment size, not {len(units)}")
        w, l = units.pop()
        unit = resistor.resistor(design.layout, nm(w), nm(l))
        pitch = resistor.array_pitch(nm(w))

        def chain(names):
            return [segment for name in names for segment in self.segments[name]]

        shared = set(spec.ports) | {net for name, nets in self.nets.items() if not spec.devices[name].is_resistor
                                    for net in nets.values()}

        upper, lower = chain(DIVIDER[0]), chain(DIVIDER[1])
        columns = _interleave(upper, lower, "the divider's halves")
        divider, _ = arrays.resistor_array(design.part, design.layout, unit, pitch,
                                           [(columns[0], upper), (columns[1], lower)], "vss", "divider", shared)

        first, second = chain(CORE_PAIR[0]), chain(CORE_PAIR[1])
        a, b = _interleave(first, second, "R_2a and R_2b")
        chains = [(a, first), (b, second)]
        start = 2 * len(first)
        for name in CORE_RUNS:
            runs = chain((name,))
            chains.append((list(range(start, start + len(runs))), runs))
            start += len(runs)
        core, _ = arrays.resistor_array(design.part, design.layout, unit, pitch, chains, "vss", "core", shared)

        right = max(part.shapes.extent().right for part in divider)
        shift = placer.grid_ceil(right + ARRAY_GAP - min(part.shapes.extent().left for part in core))
        for part in core:
            part.dx += shift
        parts = divider + core
        outline = db.Box()
        for part in parts:
            outline += part.shapes.extent()
        keep = outline.enlarged(CLEARANCE, CLEARANCE)
        return placer.Macro(parts, None, keep=[keep])

    def _matched(self, design):
        layout = design.layout

        # pnp array, Q_1 in the centre of the eight units of Q_2
        unit = bipolar.pnp(layout)
        pitch = bipolar.array_pitch()
        count = self.spec.devices["Q_2"].units
        if count != 8 or self.spec.devices["Q_1"].units != 1:
            raise LayoutError(f"the pnp array is drawn 1 to 8, not {self.spec.devices['Q_1'].units} to {count}")
        q1, q2 = self.nets["Q_1"], self.nets["Q_2"]
        pnps = []
        number = 0
        for row in range(3):
            for column in range(3):
                if (row, column) == (1, 1):
                    name, nets = "Q_1", q1
                else:
                    number += 1
                    name, nets = f"Q_2_{number}", q2
                part = design.part(name, unit, {"e": nets["e"], "b": nets["b"], "c": nets["c"]}, "mixed")
                part.dx, part.dy = column * pitch, row * pitch
                pnps.append(part)
        if not q1["b"] == q1["c"] == q2["b"] == q2["c"]:
            raise LayoutError("the pnp array joins every base and collector, but the netlist gives them apart")

        # li1 bridges from each base ring across its collector ring to the next unit's base ring, so that the
        # bases and collectors of the array are one pin of the router
        ground = q1["b"]
        ring = unit.pins["b"]
        inner = min(box.left for _, box in ring if box.bottom < 0 < box.top and box.left > 0)
        half = rule("li.1") // 2
        bridges = arrays.Wires(layout)
        for row in range(3):
            for column in range(3):
                x, y = column * pitch, row * pitch
                spans = []
                if column < 2:
                    spans.append(db.Box(x + inner, y - half, x + pitch - inner, y + half))
                if row < 2:
                    spans.append(db.Box(x - half, y + inner, x + half, y + pitch - inner))
                for span in spans:
                    bridge = design.part(f"link:{PNP_NAME}:{len(pnps)}", bridges.li1(span), {"w": ground}, "wire")
                    pnps.append(bridge)
        for part in pnps:
            for terminal in ("b", "c", "w"):
                part.groups[terminal] = "pnp:ground"

        # comparator pair as a cross-quad of half-width units, a dummy at both ends of each row
        device = self.spec.devices["M_c1"]
        if self.spec.devices["M_c2"] != dataclasses.replace(device, name="M_c2"):
            raise LayoutError("the comparator pair needs two equal devices")
        half = devices.mos(layout, device.type, nm(device.w / 2), nm(device.l), body=False, compact=True)
        step_x, step_y = half.keepout.width(), half.keepout.height()
        origin_x = placer.grid_ceil(max(part.shapes.extent().right for part in pnps) + MATCHED_GAP)
        dummy = {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}
        rows = (("dummy", "M_c1", "M_c2", "dummy"), ("dummy", "M_c2", "M_c1", "dummy"))
        quad = []
        for row, names in enumerate(rows):
            for column, name in enumerate(names):
                nets = dict(self.nets[name]) if name != "dummy" else dummy
                label = name if name != "dummy" else f"dummy:{PAIR[0]}:{row}:{column}"
                part = design.part(label, half, nets, "n")
                part.dx = origin_x + column * step_x - half.keepout.left
                part.dy = row * step_y - half.keepout.bottom
                quad.append(part)

        # guard ring round the quad, on the substrate
        inner = db.Box()
        for part in quad:
            inner += part.device.keepout.transformed(part.orient).moved(part.dx, part.dy)
        ring = bipolar.ring(layout, "p", inner.width(), inner.height())
        guard = design.part(f"guard:{PAIR[0]}", ring, {"b": "vss"}, "ptap")
        guard.dx, guard.dy = inner.left, inner.bottom

        # the pnp array centred beside the ring
        centre = next(part for part in pnps if part.name == "Q_1")
        lift = placer.grid_floor(guard.shapes.extent().center().y - centre.shapes.extent().center().y)
        for part in pnps:
            part.dy += lift
        matched = placer.Macro(pnps + quad + [guard], None)

        # C_top and then M_ol beyond the guard ring, centred on it
        middle = guard.shapes.extent().center().y
        size = self.spec.devices[MIM]
        mim = design.part(MIM, devices.mim(layout, nm(size.w), nm(size.l)), self.nets[MIM], "mim")
        outline = mim.device.keepout
        mim.dx = placer.grid_ceil(guard.shapes.extent().right + MATCHED_GAP - outline.left)
        mim.dy = placer.grid_floor(middle - outline.center().y)
        plates = placer.Macro([mim], None, keep=[outline.moved(mim.dx, mim.dy)])

        leak = self._leak(design)
        extent = db.Box()
        for part in leak:
            extent += part.shapes.extent()
        dx = placer.grid_ceil(mim.dx + outline.right + MATCHED_GAP - extent.left)
        dy = placer.grid_floor(middle - extent.center().y)
        for part in leak:
            part.dx += dx
            part.dy += dy
        return _joined([matched, plates, placer.Macro(leak, self.nets[LEAK]["b"])])

    def _leak(self, design):
        """M_ol over an n-tap of its own well, the tap as long as its diffusion."""
        well = self.nets[LEAK]["b"]
        part = design.mos(LEAK)
        diffusion = part.local.extent(DIFFUSIONS)
        tap = design.part(f"tap:{well}", devices.tap(design.layout, "n", 290, placer.grid_floor(diffusion.width())),
                          {"b": well}, "ntap")
        tap.dx = diffusion.left - tap.local.extent(DIFFUSIONS).left
        lift = placer.shift(tap.shapes.tagged(well), part.tagged(well), 1, merge=True)
        part.dy = placer.grid_ceil(lift or 0)

        taps = [tuple(box) for box in tap.shapes.of_kind("ntap")]
        points = [point for box in part.shapes.of_kind("pdiff") for point in placer.edge_points(box)]
        if placer.uncovered(points, taps):
            raise LayoutError(f"the tap under {LEAK} does not reach within {LATCHUP / 1000} um of all its diffusion")
        return [part, tap]


def _joined(macros):
    """One section of several macros, each with its own wells and kept boxes."""
    found = placer.Macro([], None)
    for macro in macros:
        found.parts = found.parts + macro.parts
        found.shapes = found.shapes.joined(macro.shapes)
    return found


def _interleave(first, second, what):
    if len(first) != len(second) or len(first) % 2:
        raise LayoutError(f"{what} have {len(first)} and {len(second)} segments; their A B B A interleave needs "
                          f"two equal, even counts")
    return arrays.interleave(len(first))


def _segments(spec):
    """Every resistor's segments as the netlist writes them, from its first end."""
    found = {}
    for line in netlist.render(spec).splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        name = netlist.device_of(words[0][1:], spec.devices)
        if name is None or not spec.devices[name].is_resistor:
            continue
        found.setdefault(name, []).append(arrays.Segment(words[0][1:], words[1], words[2]))
    for name, segments in found.items():
        numbers = [int(m.group(1)) if (m := re.fullmatch(rf"{name}_(\d+)", s.name)) else 1 for s in segments]
        if numbers != list(range(1, len(segments) + 1)):
            raise LayoutError(f"the segments of {name} are not numbered in order")
    return found
