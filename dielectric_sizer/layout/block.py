from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices
from .router import Router, RoutingError
from .rules import GRID, LAYERS

ROUTED_LAYERS = ("li1", "met1", "met2")
LABEL_LAYERS = ("met2", "met1")
MARGIN = 2000


class LayoutError(RuntimeError):
    pass


@dataclass
class Placed:
    name: str
    device: devices.Device
    nets: dict
    dx: int
    dy: int

    def moved(self, box):
        return box.moved(self.dx, self.dy)

    @property
    def keepout(self):
        return self.moved(self.device.keepout)


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def _mos(layout, device, stack=None):
    return devices.mos(layout, device.type, nm(device.w), nm(device.l), device.fingers,
                       stack or device.stack, body=True)


class _Shelves:
    """Rows filled left to right up to a width, a new row where the next device would pass it."""

    def __init__(self, width):
        self.width = width
        self.rows = [[]]
        self.used = 0

    @property
    def room(self):
        return self.width - self.used

    def new_row(self):
        self.rows.append([])
        self.used = 0

    def put(self, item):
        size = item[1].keepout.width()
        if self.rows[-1] and size > self.room:
            self.new_row()
        self.rows[-1].append(item)
        self.used += size

    def put_stack(self, layout, name, device, drain, gate, source, body):
        """A stack cut into chained pieces that fill each row, named as in the netlist from the drain."""
        pieces = []
        first = 0
        while first < device.stack:
            left = device.stack - first
            count = next((n for n in range(left, 0, -1)
                          if _mos(layout, device, n).keepout.width() <= self.room), 0)
            if count == 0 and self.rows[-1]:
                self.new_row()
                continue
            count = max(count, 1)
            last = first + count
            top = drain if first == 0 else f"{name.lower()}_{first}"
            bottom = source if last == device.stack else f"{name.lower()}_{last}"
            pieces.append([name, _mos(layout, device, count), {"d": top, "g": gate, "s": bottom, "b": body}])
            self.put(pieces[-1])
            first = last
        if len(pieces) > 1:
            for number, piece in enumerate(pieces, start=1):
                piece[0] = f"{name}:{number}"
        return pieces


def _rows(spec, layout):
    """The block's devices in rows from the bottom up, each as (name, Device, nets)."""
    d = spec.devices
    small = [
        ("M_n1", _mos(layout, d["M_n1"]), {"d": "na", "g": "mem", "s": "vss", "b": "vss"}),
        ("M_p1", _mos(layout, d["M_p1"]), {"d": "na", "g": "mem", "s": "vdd", "b": "vdd"}),
        ("M_n2", _mos(layout, d["M_n2"]), {"d": "kd", "g": "na", "s": "vss", "b": "vss"}),
        ("M_Na", _mos(layout, d["M_Na"]), {"d": "mem", "g": "na", "s": "vdd", "b": "vdd"}),
        ("M_p2", _mos(layout, d["M_p2"]), {"d": "k", "g": "na", "s": "vdd", "b": "vdd"}),
        ("M_J", _mos(layout, d["M_J"]), {"d": "mem", "g": "vdd", "s": "vdd", "b": "vdd"}),
    ]
    if d["C_k"].is_mos:
        wide = [("C_k", _mos(layout, d["C_k"]), {"d": "k", "g": "vdd", "s": "k", "b": "k"})]
    else:
        wide = [("C_k", devices.mim(layout, nm(d["C_k"].w), nm(d["C_k"].l)), {"top": "k", "bottom": "vss"})]

    # stacks fill the rows up to the width of the widest other device or of the small ones side by side
    width = max([item[1].keepout.width() for item in wide] + [sum(item[1].keepout.width() for item in small)])
    shelves = _Shelves(width)
    for item in small:
        shelves.put(item)
    shelves.put_stack(layout, "M_K", d["M_K"], "mem", "k", "vss", "vss")
    shelves.put_stack(layout, "M_ST", d["M_ST"], "k", "k", "kd", "vss")
    for item in wide:
        shelves.new_row()
        shelves.put(item)
    return [[tuple(item) for item in row] for row in shelves.rows if row]


def _place_rows(rows):
    placed = []
    y = 0
    for row in rows:
        x = 0
        top = y
        for name, device, nets in row:
            keepout = device.keepout
            placed.append(Placed(name, device, nets, x - keepout.left, y - keepout.bottom))
            x += keepout.width()
            top = max(top, y + keepout.height())
        y = top
    return placed


def _outline(items):
    box = db.Box()
    for item in items:
        box += item.keepout
    return box


def _place_mim(layout, spec, placed):
    """Centre C_mem over the transistor rows below C_k, inside the block's outline."""
    device = devices.mim(layout, nm(spec.devices["C_mem"].w), nm(spec.devices["C_mem"].l))
    area = _outline(placed)
    under = _outline(item for item in placed if item.name != "C_k")
    keepout = device.keepout
    if keepout.width() > area.width() or keepout.height() > area.height():
        raise LayoutError("C_mem is larger than the block")
    x = min(max(under.center().x - keepout.width() // 2, area.left), area.right - keepout.width())
    y = min(max(under.center().y - keepout.height() // 2, area.bottom), area.top - keepout.height())
    x, y = x // GRID * GRID, y // GRID * GRID
    return Placed("C_mem", device, {"top": "mem", "bottom": "vss"}, x - keepout.left, y - keepout.bottom)


def _route(layout, placed):
    router = Router(_outline(placed).enlarged(MARGIN, MARGIN))

    for item in placed:
        for terminal, shapes in item.device.pins.items():
            net = item.nets.get(terminal)
            if net is None:
                raise LayoutError(f"{item.name} has no net for its terminal {terminal}")
            for layer, box in shapes:
                if layer in ROUTED_LAYERS:
                    router.pin(net, layer, item.moved(box))
        _check_all_pins(layout, item)

    return router.route()


def _check_all_pins(layout, item):
    """The router sees a device only through its pins, so every other routing-layer shape would go unseen."""
    for layer in ROUTED_LAYERS:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        drawn = db.Region(item.device.cell.begin_shapes_rec(index))
        pins = db.Region()
        for shapes in item.device.pins.values():
            for pin_layer, box in shapes:
                if pin_layer == layer:
                    pins.insert(box)
        if not (drawn - pins).is_empty():
            raise LayoutError(f"{item.name} has {layer} metal outside its pins")


def _label(layout, top, routes, ports):
    for port in ports:
        shapes = []
        for layer in LABEL_LAYERS:
            shapes += [(layer, box) for net, box in routes.shapes.get(layer, []) if net == port]
            if shapes:
                break
        if not shapes:
            raise LayoutError(f"port {port} has no routed metal to carry its label")
        layer, box = max(shapes, key=lambda item: (item[1].area(), item[1].left, item[1].bottom))
        top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])).insert(box)
        text = db.Text(port, db.Trans(box.center().x, box.center().y))
        top.shapes(layout.layer(*LAYERS[f"{layer}.label"])).insert(text)


def build(spec):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.name)

    placed = _place_rows(_rows(spec, layout))
    placed.append(_place_mim(layout, spec, placed))
    for item in placed:
        devices.place(top, item.device, item.dx, item.dy, item.name)

    try:
        routes = _route(layout, placed)
    except RoutingError as error:
        raise LayoutError(f"routing failed: {error}") from None
    routes.draw(layout, top)
    _label(layout, top, routes, spec.ports)

    # cells drawn only to try a stack's fold are not part of the block
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    return layout, top


def write(spec, out_dir="build/gds"):
    layout, top = build(spec)
    out = Path(out_dir) / f"{spec.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
