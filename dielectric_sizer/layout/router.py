import heapq
import math

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph

from .rules import DBU_UM, GRID, LAYERS, on_grid, rule

WIRE_LAYERS = ("li1", "met1", "met2")
CUT_LAYERS = ("mcon", "via")

# step costs along x and y for li1, met1 and met2
_STEP = ((30, 30), (10, 15), (15, 10))
_LEAST = min(min(step) for step in _STEP)
_VIA = 25
_RESERVED = 60
_KINDS = ("pad", "core", "h", "v")


class RoutingError(Exception):
    def __init__(self, nets):
        self.nets = list(nets)
        super().__init__("could not route net(s): " + ", ".join(self.nets))


def _even(value):
    step = 2 * GRID
    return -(-value // step) * step


def _floor(value):
    return value // GRID * GRID


def _square_side(area):
    side = math.isqrt(area)
    if side * side < area:
        side += 1
    return _even(side)


class _Layer:
    def __init__(self, name, width, space, area, pad):
        self.name = name
        self.width = _even(width)
        self.space = space
        self.area = area
        self.pad = max(_even(pad), self.width)
        self.lone_pad = max(self.pad, _square_side(area))
        self.window = 3 * max(space, self.width)


class _Cut:
    def __init__(self, name, side, space):
        if side % (2 * GRID):
            raise ValueError(f"{name} side {side} nm cannot be centred on the {GRID} nm grid")
        self.name = name
        self.side = side
        self.space = space


def _stack():
    mcon = rule("ct.1_a")
    via = rule("via.1a_a")
    met1_pad = max(mcon + 2 * rule("m1.5"), via + 2 * max(rule("via.4a"), rule("via.5a")))
    met2_pad = via + 2 * max(rule("m2.4"), rule("m2.5"))
    layers = (
        _Layer("li1", rule("li.1"), rule("li.3"), rule("li.6"), mcon),
        _Layer("met1", rule("m1.1"), rule("m1.2"), rule("m1.6"), met1_pad),
        _Layer("met2", rule("m2.1"), rule("m2.2"), rule("m2.6"), met2_pad),
    )
    cuts = (_Cut("mcon", mcon, rule("ct.2")), _Cut("via", via, rule("via.2")))
    return layers, cuts


def via_pad(layer):
    """Side of the square pad that the router draws on layer around a via."""
    layers, _ = _stack()
    return next(item.pad for item in layers if item.name == layer)


# at this pitch any two shapes on neighbouring nodes clear each other, and one wire step meets the minimum area
def safe_pitch():
    layers, cuts = _stack()
    need = [layer.lone_pad + layer.space for layer in layers]
    need += [-(-layer.area // layer.width) - layer.width for layer in layers]
    need += [cut.side + cut.space for cut in cuts]
    return on_grid(max(need))


def _gaps(box, left, bottom, right, top):
    dx = np.maximum(0, np.maximum(box.left - right, left - box.right))
    dy = np.maximum(0, np.maximum(box.bottom - top, bottom - box.top))
    return dx, dy


def _distance2(box, left, bottom, right, top):
    dx, dy = _gaps(box, left, bottom, right, top)
    return dx * dx + dy * dy


def _gap2(box, other):
    dx = max(0, other.left - box.right, box.left - other.right)
    dy = max(0, other.bottom - box.top, box.bottom - other.top)
    return dx * dx + dy * dy


class _Pin:
    def __init__(self, net, layer, box, group=None):
        self.net = net
        self.layer = layer
        self.boxes = [box]
        self.group = group
        self.stub = None
        self.stub_length = 0
        self.cut = None
        self.landing = []
        self.access = []
        self.goals = set()


class _Route:
    def __init__(self):
        self.edges = set()
        self.vias = set()
        self.nodes = set()
        self.elements = set()


class Router:
    def __init__(self, area, pitch=None):
        self.area = db.Box(area)
        self._layers, self._cuts = _stack()
        smallest = safe_pitch()
        if pitch is None:
            pitch = smallest
        if pitch < smallest:
            raise ValueError(f"pitch {pitch} nm is below the safe pitch of {smallest} nm")
        if pitch % GRID:
            raise ValueError(f"pitch {pitch} nm is off the {GRID} nm grid")
        self.pitch = pitch

        # tracks
        reach = max(layer.lone_pad // 2 for layer in self._layers)
        self.xs = self._axis(self.area.left, self.area.right, reach)
        self.ys = self._axis(self.area.bottom, self.area.top, reach)
        if len(self.xs) < 2 or len(self.ys) < 2:
            raise ValueError(f"area {self.area} holds fewer than two tracks each way")

        self._obstacles = []
        self._pins = {}

    def _axis(self, low, high, reach):
        start = on_grid(low + reach)
        if start > high - reach:
            return []
        count = (high - reach - start) // self.pitch + 1
        return [start + k * self.pitch for k in range(count)]

    def _layer_index(self, layer):
        if layer not in WIRE_LAYERS:
            raise ValueError(f"unknown routing layer {layer!r}, expected one of {', '.join(WIRE_LAYERS)}")
        return WIRE_LAYERS.index(layer)

    def block(self, layer, box, net=None):
        index = self._layer_index(layer)
        box = db.Box(box)
        if net is not None and (not isinstance(net, str) or not net):
            raise ValueError(f"obstacle on {layer} has a net that is not a name: {net!r}")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty obstacle box {box} on {layer}")
        self._obstacles.append((index, box, net))

    def pin(self, net, layer, box, group=None):
        """A pin of net; boxes given with the same group are metal already joined, and reaching one reaches all."""
        index = self._layer_index(layer)
        box = db.Box(box)
        if not isinstance(net, str) or not net:
            raise ValueError(f"pin on {layer} has no net name")
        if box.empty() or not box.inside(self.area):
            raise ValueError(f"pin of net {net} at {box} is outside the routing area {self.area}")
        width = self._layers[index].width
        if min(box.width(), box.height()) < width:
            raise ValueError(f"pin of net {net} at {box} is narrower than the {layer} width of {width} nm")
        pins = self._pins.setdefault(net, [])
        joined = next((pin for pin in pins if group is not None and pin.group == group), None)
        if joined is None:
            pins.append(_Pin(net, index, box, group))
        elif joined.layer != index:
            raise ValueError(f"pin group {group!r} of net {net} spans {WIRE_LAYERS[joined.layer]} and {layer}")
        else:
            joined.boxes.append(box)

    def route(self, nets=None):
        names = sorted(self._pins)
        lone = [name for name in names if len(self._pins[name]) < 2]
        if lone:
            raise ValueError(f"net(s) with a single pin: {', '.join(lone)}")
        if not names:
            raise ValueError("no pins to route")
        if nets is not None:
            nets = list(nets)
            unknown = [name for name in nets if name not in self._pins]
            if unknown:
                raise ValueError(f"net(s) without pins: {', '.join(map(str, unknown))}")
            if len(set(nets)) != len(nets):
                raise ValueError("a net is named twice in the routing order")
            missing = [name for name in names if name not in nets]
            if missing:
                raise ValueError(f"routing order leaves out net(s): {', '.join(missing)}")

        self._prepare(names)

        if nets is not None:
            results, failed = self._pass(nets)
        else:
            results, failed = self._negotiate(names)
        if failed:
            raise RoutingError(failed)
        return self._routes(results)

    # static blockage

    def _prepare(self, names):
        self._index = {name: k for k, name in enumerate(names)}
        xs = np.array(self.xs, dtype=np.int64)
        ys = np.array(self.ys, dtype=np.int64)
        x, y = np.meshgrid(xs, ys, indexing="ij")
        self._elements = []
        for layer in self._layers:
            half = layer.width // 2
            grown = layer.lone_pad // 2
            core = layer.pad // 2
            self._elements.append({
                "pad": (x - grown, y - grown, x + grown, y + grown),
                "core": (x - core, y - core, x + core, y + core),
                "h": (x[:-1] - half, y[:-1] - half, x[1:] + half, y[1:] + half),
                "v": (x[:, :-1] - half, y[:, :-1] - half, x[:, 1:] + half, y[:, 1:] + half),
            })

        self._near = {}
        self._clash = {}
        self._own = {}
        self._static = [[] for _ in self._layers]
        for index, box, net in self._obstacles:
            self._add_static(index, box, net)
        for name in names:
            for pin in self._pins[name]:
                for box in pin.boxes:
                    self._add_static(pin.layer, box, name)

        for name in names:
            for pin in self._pins[name]:
                self._find_access(pin)

        for name in names:
            for pin in self._pins[name]:
                self._find_goals(pin)
        self._blocked = {name: self._blocked_for(name) for name in names}

        # nodes next to a pin's access cost other nets extra, because a wire there can seal the pin off
        self._reserved = {}
        for name in names:
            for pin in self._pins[name]:
                for index, i, j in pin.access:
                    around = ((index - 1, i, j), (index + 1, i, j), (index, i - 1, j),
                              (index, i + 1, j), (index, i, j - 1), (index, i, j + 1))
                    for state in around:
                        if 0 <= state[0] < len(self._layers) and 0 <= state[1] < len(self.xs) \
                                and 0 <= state[2] < len(self.ys):
                            self._reserved.setdefault(state, set()).add(name)

    def _add_static(self, index, box, net):
        layer = self._layers[index]
        self._static[index].append((box, net))
        if net is not None:
            self._own.setdefault((net, index), []).append(box)
        for kind, (left, bottom, right, top) in self._elements[index].items():
            close = _distance2(box, left, bottom, right, top) < layer.space ** 2
            if not close.any():
                continue
            near = self._near.setdefault(net, {})
            key = (index, kind)
            if key not in near:
                near[key] = np.zeros(close.shape, dtype=bool)
            near[key] |= close
        if (net, index) in self._clash:
            self._own_clash(net, index, box)

    # an element may overlap its own net's shapes or keep spacing from them, judged on the merged shapes
    def _clash_for(self, net):
        clash = {}
        for owner, index in self._own:
            if owner != net:
                continue
            if (net, index) not in self._clash:
                self._own_clash(net, index)
            for kind, mask in self._clash[(net, index)].items():
                clash[(index, kind)] = mask
        return clash

    def _own_clash(self, net, index, added=None):
        layer = self._layers[index]
        merged = db.Region(self._own[(net, index)]).merged()
        clash = self._clash.setdefault((net, index), {})
        for kind in _KINDS:
            near = self._near.get(net, {}).get((index, kind))
            if near is None:
                continue
            mask = clash.setdefault(kind, np.zeros(near.shape, dtype=bool))
            todo = near
            if added is not None:
                dx, dy = _gaps(added, *self._elements[index][kind])
                todo = near & (dx <= layer.window) & (dy <= layer.window)
            for i, j in np.argwhere(todo):
                mask[i, j] = self._spoils(index, merged, self._element_box(index, kind, i, j))

    # only the neighbourhood of the added box is checked, and a clipped edge far from it cannot differ
    def _spoils(self, index, region, box):
        layer = self._layers[index]
        local = region & db.Region(box.enlarged(layer.window, layer.window))
        around = box.enlarged(layer.space, layer.space)
        return not self._errors(index, local + db.Region(box), around) <= self._errors(index, local, around)

    def _errors(self, index, region, around):
        layer = self._layers[index]
        region = region.merged()
        found = set()
        for check in (region.space_check(layer.space), region.width_check(layer.width)):
            found.update(str(pair) for pair in check.each() if pair.bbox().touches(around))
        return found

    def _foreign(self, net):
        blocked = {}
        for index in range(len(self._layers)):
            for kind in _KINDS:
                key = (index, kind)
                mask = np.zeros(self._elements[index][kind][0].shape, dtype=bool)
                for owner, marks in self._near.items():
                    if owner != net and key in marks:
                        mask |= marks[key]
                blocked[key] = mask
        return blocked

    # a pad that meets a shape of its own net of full area is not grown, and there the core size decides
    def _blocked_for(self, net):
        blocked = self._foreign(net)
        for key, mask in self._clash_for(net).items():
            blocked[key] = blocked[key] | mask
        for index in range(len(self._layers)):
            touch = self._touching(net, index)
            blocked[(index, "pad")] = np.where(touch, blocked[(index, "core")], blocked[(index, "pad")])
        return blocked

    def _touching(self, net, index):
        layer = self._layers[index]
        width = layer.width
        boxes = self._own.get((net, index), [])
        large = db.Region(boxes).merged().with_area(layer.area, None, False)
        left, bottom, right, top = self._elements[index]["core"]
        touch = np.zeros(left.shape, dtype=bool)
        for box in boxes:
            if (db.Region(box) & large).is_empty():
                continue
            ix = np.minimum(right, box.right) - np.maximum(left, box.left)
            iy = np.minimum(top, box.top) - np.maximum(bottom, box.bottom)
            touch |= (ix >= 0) & (iy >= 0) & (np.maximum(ix, iy) >= width)
        return touch

    def _around(self, index, i, j):
        yield "pad", i, j
        if i > 0:
            yield "h", i - 1, j
        if i < len(self.xs) - 1:
            yield "h", i, j
        if j > 0:
            yield "v", i, j - 1
        if j < len(self.ys) - 1:
            yield "v", i, j

    def _element_box(self, index, kind, i, j):
        left, bottom, right, top = self._elements[index][kind]
        return db.Box(int(left[i, j]), int(bottom[i, j]), int(right[i, j]), int(top[i, j]))

    def _usable(self, blocked, index, i, j):
        return any(not blocked[(index, kind)][a, b] for kind, a, b in self._around(index, i, j))

    # pin access

    def _find_access(self, pin):
        layer = self._layers[pin.layer]
        half = layer.width // 2
        blocked = self._blocked_for(pin.net)

        direct = []
        for box in pin.boxes:
            columns = [i for i, x in enumerate(self.xs) if box.left <= x - half and x + half <= box.right]
            rows = [j for j, y in enumerate(self.ys) if box.bottom <= y - half and y + half <= box.top]
            direct += [(pin.layer, i, j) for i in columns for j in rows
                       if self._usable(blocked, pin.layer, i, j) and (pin.layer, i, j) not in direct]
        if direct:
            pin.access = direct
            return

        candidates = []
        for box in pin.boxes:
            for i, j, cx, cy in self._near_nodes(box, half):
                x, y = self.xs[i], self.ys[j]
                stub = db.Box(min(x, cx) - half, min(y, cy) - half, max(x, cx) + half, max(y, cy) + half)
                length = abs(cx - x) + abs(cy - y)
                candidates.append((stub.area(), length, i, j, stub))

        # stubs into the largest free region come first to keep a pin out of a pocket
        foreign = self._foreign(pin.net)
        labels, sizes = self._regions(foreign)
        candidates = [(-sizes[labels[pin.layer, i, j]],) + candidate for candidate in candidates]
        for _, _, length, i, j, stub in sorted(candidates, key=lambda c: c[:5]):
            if not self._usable(foreign, pin.layer, i, j) or not self._stub_clear(pin, stub):
                continue
            if not self._stub_open(pin, stub, foreign, i, j):
                continue
            pin.stub = stub
            pin.stub_length = length
            pin.access = [(pin.layer, i, j)]
            self._add_static(pin.layer, stub, pin.net)
            return

        if pin.layer == 0:
            self._find_cut_access(pin, foreign)

    # an li1 pin that no stub of its own layer reaches takes an mcon where it lies and a met1 stub to the grid
    def _find_cut_access(self, pin, foreign):
        index = pin.layer + 1
        upper = self._layers[index]
        cut = self._cuts[pin.layer]
        half_cut = cut.side // 2
        half = upper.width // 2
        pad = upper.pad // 2
        candidates = []
        for box in pin.boxes:
            for i, j, cx, cy in self._near_nodes(box, half_cut):
                x, y = self.xs[i], self.ys[j]
                landing = db.Box(cx - pad, cy - pad, cx + pad, cy + pad)
                stub = db.Box(min(x, cx) - half, min(y, cy) - half, max(x, cx) + half, max(y, cy) + half)
                cut_box = db.Box(cx - half_cut, cy - half_cut, cx + half_cut, cy + half_cut)
                candidates.append((abs(cx - x) + abs(cy - y), i, j, landing, stub, cut_box))
        for length, i, j, landing, stub, cut_box in sorted(candidates, key=lambda c: c[:3]):
            shapes = [landing, stub]
            if not self._usable(foreign, index, i, j) or not self._clear(pin.net, index, shapes):
                continue
            if not self._open(pin.net, index, shapes, foreign, i, j):
                continue
            pin.cut = cut_box
            pin.landing = shapes
            pin.stub_length = length
            pin.access = [(index, i, j)]
            for shape in shapes:
                self._add_static(index, shape, pin.net)
            return

    def _regions(self, blocked):
        count = len(self._layers)
        nx, ny = len(self.xs), len(self.ys)
        ids = np.arange(count * nx * ny).reshape(count, nx, ny)
        heads, tails = [], []
        for index in range(count):
            h = ~blocked[(index, "h")]
            v = ~blocked[(index, "v")]
            heads += [ids[index, :-1, :][h], ids[index, :, :-1][v]]
            tails += [ids[index, 1:, :][h], ids[index, :, 1:][v]]
            if index + 1 < count:
                via = ~blocked[(index, "pad")] & ~blocked[(index + 1, "pad")]
                heads.append(ids[index][via])
                tails.append(ids[index + 1][via])
        heads = np.concatenate(heads)
        tails = np.concatenate(tails)
        graph = sparse.coo_matrix((np.ones(len(heads)), (heads, tails)), shape=(ids.size, ids.size))
        _, labels = csgraph.connected_components(graph, directed=False)
        return labels.reshape(ids.shape), np.bincount(labels)

    def _near_nodes(self, box, half):
        """Nodes within a pitch of the box, each with the nearest point that keeps half inside the box."""
        for i, x in enumerate(self.xs):
            cx = self._inside(x, box.left + half, box.right - half)
            if cx is None or abs(cx - x) > self.pitch:
                continue
            for j, y in enumerate(self.ys):
                cy = self._inside(y, box.bottom + half, box.top - half)
                if cy is None or abs(cy - y) > self.pitch:
                    continue
                yield i, j, cx, cy

    def _inside(self, value, low, high):
        if value < low:
            value = on_grid(low)
        elif value > high:
            value = _floor(high)
        return value if low <= value <= high else None

    def _stub_open(self, pin, stub, foreign, i, j):
        return self._open(pin.net, pin.layer, [stub], foreign, i, j)

    def _open(self, net, index, shapes, foreign, i, j):
        own = db.Region(shapes)
        for box in self._own.get((net, index), []):
            own.insert(box)
        for kind, a, b in self._around(index, i, j):
            kind = "core" if kind == "pad" else kind
            if foreign[(index, kind)][a, b]:
                continue
            if not self._spoils(index, own, self._element_box(index, kind, a, b)):
                return True
        return False

    def _stub_clear(self, pin, stub):
        return self._clear(pin.net, pin.layer, [stub])

    def _clear(self, net, index, shapes):
        layer = self._layers[index]
        for shape in shapes:
            for box, owner in self._static[index]:
                if owner != net and _gap2(shape, box) < layer.space ** 2:
                    return False
        own = db.Region(self._own.get((net, index), []))
        for shape in shapes:
            if self._spoils(index, own, shape):
                return False
            own.insert(shape)
        return True

    # search

    def _negotiate(self, names):
        spans = {}
        for name in names:
            hull = db.Box()
            for pin in self._pins[name]:
                for box in pin.boxes:
                    hull += box
            spans[name] = hull.width() + hull.height()
        order = sorted(names, key=lambda name: (spans[name], name))

        best = None
        tried = {tuple(order)}
        for _ in range(4 * len(order)):
            results, failed = self._pass(order)
            if not failed:
                return results, failed
            if best is None or len(failed) < len(best[1]):
                best = (results, failed)
            order = failed + [name for name in order if name not in failed]
            if tuple(order) in tried:
                break
            tried.add(tuple(order))
        return best

    def _pass(self, order):
        shape = (len(self.xs), len(self.ys))
        occupancy = [np.full(shape, -1, dtype=np.int64) for _ in self._layers]
        results = {}
        failed = []
        for name in order:
            route = self._connect(name, occupancy)
            if route is None:
                failed.append(name)
                continue
            results[name] = route
            k = self._index[name]
            for index, i, j in route.nodes:
                occupancy[index][i, j] = k
        return results, failed

    def _connect(self, net, occupancy):
        pins = self._pins[net]
        if any(not pin.access for pin in pins):
            return None
        k = self._index[net]
        blocked = self._blocked[net]
        nx, ny = len(self.xs), len(self.ys)

        # legal moves for this net
        pad_ok, h_ok, v_ok, cost = [], [], [], []
        for index in range(len(self._layers)):
            free = (occupancy[index] == -1) | (occupancy[index] == k)
            pad_ok.append(~blocked[(index, "pad")] & free)
            h_ok.append((~blocked[(index, "h")] & free[:-1, :] & free[1:, :]).tolist())
            v_ok.append((~blocked[(index, "v")] & free[:, :-1] & free[:, 1:]).tolist())
            cost.append(np.zeros((nx, ny), dtype=np.int64))
        via_ok = [(pad_ok[index] & pad_ok[index + 1]).tolist() for index in range(len(self._layers) - 1)]
        for state, owners in self._reserved.items():
            if owners - {net}:
                cost[state[0]][state[1], state[2]] += _RESERVED
        cost = [c.tolist() for c in cost]

        def neighbours(state):
            index, i, j = state
            along, across = _STEP[index]
            if i + 1 < nx and h_ok[index][i][j]:
                yield (index, i + 1, j), along, ((index, "h", i, j),)
            if i > 0 and h_ok[index][i - 1][j]:
                yield (index, i - 1, j), along, ((index, "h", i - 1, j),)
            if j + 1 < ny and v_ok[index][i][j]:
                yield (index, i, j + 1), across, ((index, "v", i, j),)
            if j > 0 and v_ok[index][i][j - 1]:
                yield (index, i, j - 1), across, ((index, "v", i, j - 1),)
            if index + 1 < len(self._layers) and via_ok[index][i][j]:
                yield (index + 1, i, j), _VIA, ((index, "pad", i, j), (index + 1, "pad", i, j))
            if index > 0 and via_ok[index - 1][i][j]:
                yield (index - 1, i, j), _VIA, ((index, "pad", i, j), (index - 1, "pad", i, j))

        route = _Route()
        tree = set()
        joined = []
        waiting = list(pins)
        while True:
            reached = [pin for pin in waiting if pin is pins[0] or self._reached(pin, tree, route)]
            for pin in reached:
                tree.update(pin.access)
                joined.append(pin)
            waiting = [pin for pin in waiting if pin not in reached]
            if not waiting:
                break
            path = self._search(tree, joined, waiting, neighbours, cost)
            if path is None:
                return None
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    route.vias.add((min(a[0], b[0]), a[1], a[2]))
                    route.elements.update(((a[0], "pad", a[1], a[2]), (b[0], "pad", b[1], b[2])))
                elif a[1] != b[1]:
                    route.edges.add((a[0], "h", min(a[1], b[1]), a[2]))
                else:
                    route.edges.add((a[0], "v", a[1], min(a[2], b[2])))
                route.nodes.update((a, b))
            route.elements.update(route.edges)
            tree.update(path)
        return route

    def _reached(self, pin, tree, route):
        return any(state in tree for state in pin.access) or not pin.goals.isdisjoint(route.elements)

    # any element overlapping the pin ends the search, because a wire that carried on would close a loop through it
    def _find_goals(self, pin):
        targets = [(pin.layer, box) for box in pin.boxes] + ([(pin.layer, pin.stub)] if pin.stub is not None else [])
        targets += [(pin.layer + 1, box) for box in pin.landing]
        pin.goals = set()
        for index, target in targets:
            layer = self._layers[index]
            for kind in ("pad", "h", "v"):
                left, bottom, right, top = self._elements[index]["core" if kind == "pad" else kind]
                ix = np.minimum(right, target.right) - np.maximum(left, target.left)
                iy = np.minimum(top, target.top) - np.maximum(bottom, target.bottom)
                joined = (ix >= 0) & (iy >= 0) & (np.maximum(ix, iy) >= layer.width)
                pin.goals.update((index, kind, int(i), int(j)) for i, j in np.argwhere(joined))

    def _search(self, sources, joined, pins, neighbours, cost):
        # a connected pin may be touched again only from its own access nodes, or a loop would close through it
        touched = {}
        for pin in joined:
            for element in pin.goals:
                touched.setdefault(element, []).append(pin)

        goals = set()
        bounds = []
        for pin in pins:
            goals |= pin.goals
            columns = [state[1] for state in pin.access]
            rows = [state[2] for state in pin.access]
            for _, kind, i, j in pin.goals:
                columns += [i, i + (kind == "h")]
                rows += [j, j + (kind == "v")]
            bounds.append((pin.layer, min(columns), max(columns), min(rows), max(rows)))

        def estimate(state):
            index, i, j = state
            return min(
                _LEAST * (max(0, i0 - i, i - i1) + max(0, j0 - j, j - j1)) + _VIA * abs(index - layer)
                for layer, i0, i1, j0, j1 in bounds
            )

        # heap entries with open_ cleared are finished paths
        best = {}
        parent = {}
        heap = []
        for state in sorted(sources):
            best[state] = 0
            heapq.heappush(heap, (estimate(state), 0, 1, state, ()))
        while heap:
            _, g, open_, state, previous = heapq.heappop(heap)
            if not open_:
                path = [previous]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1] + [state]
            if g > best[state]:
                continue
            for following, step, elements in neighbours(state):
                if not touched.keys().isdisjoint(elements) and any(
                        state not in pin.access for element in elements for pin in touched.get(element, ())):
                    continue
                total = g + step + cost[following[0]][following[1]][following[2]]
                if not goals.isdisjoint(elements):
                    heapq.heappush(heap, (total, total, 0, following, state))
                elif total < best.get(following, total + 1):
                    best[following] = total
                    parent[following] = state
                    heapq.heappush(heap, (total + estimate(following), total, 1, following, ()))
        return None

    # shapes

    def _routes(self, results):
        shapes = {name: [] for name in WIRE_LAYERS + CUT_LAYERS}
        lengths = {}
        for net in sorted(results):
            route = results[net]
            for index, layer in enumerate(self._layers):
                for box in self._runs(route, index):
                    shapes[layer.name].append((net, box))

            # via pads, grown where neither a wire nor a shape of the net meets them
            wired = set()
            for index, kind, i, j in route.edges:
                wired.add((index, i, j))
                wired.add((index, i + 1, j) if kind == "h" else (index, i, j + 1))
            pads = set()
            for lower, i, j in route.vias:
                pads.update(((lower, i, j), (lower + 1, i, j)))
            touching = [self._touching(net, index) for index in range(len(self._layers))]
            for index, i, j in sorted(pads):
                layer = self._layers[index]
                grow = (index, i, j) not in wired and not touching[index][i, j]
                side = layer.lone_pad if grow else layer.pad
                shapes[layer.name].append((net, self._square(i, j, side)))
            # cuts
            for lower, i, j in sorted(route.vias):
                cut = self._cuts[lower]
                shapes[cut.name].append((net, self._square(i, j, cut.side)))

            # pin stubs
            stubs = 0
            for pin in self._pins[net]:
                if pin.stub is not None:
                    shapes[WIRE_LAYERS[pin.layer]].append((net, db.Box(pin.stub)))
                    stubs += pin.stub_length
                if pin.cut is not None:
                    shapes[self._cuts[pin.layer].name].append((net, db.Box(pin.cut)))
                    shapes[WIRE_LAYERS[pin.layer + 1]] += [(net, db.Box(box)) for box in pin.landing]
                    stubs += pin.stub_length
            lengths[net] = len(route.edges) * self.pitch + stubs
        return Routes(shapes, lengths, self.pitch)

    def _square(self, i, j, side):
        half = side // 2
        return db.Box(self.xs[i] - half, self.ys[j] - half, self.xs[i] + half, self.ys[j] + half)

    def _runs(self, route, index):
        half = self._layers[index].width // 2
        boxes = []
        for kind in ("h", "v"):
            lines = {}
            for edge_index, edge_kind, i, j in route.edges:
                if edge_index == index and edge_kind == kind:
                    key, step = (j, i) if kind == "h" else (i, j)
                    lines.setdefault(key, []).append(step)
            for key in sorted(lines):
                steps = sorted(lines[key])
                start = previous = steps[0]
                for step in steps[1:] + [None]:
                    if step is not None and step == previous + 1:
                        previous = step
                        continue
                    if kind == "h":
                        y = self.ys[key]
                        boxes.append(db.Box(self.xs[start] - half, y - half, self.xs[previous + 1] + half, y + half))
                    else:
                        x = self.xs[key]
                        boxes.append(db.Box(x - half, self.ys[start] - half, x + half, self.ys[previous + 1] + half))
                    if step is not None:
                        start = previous = step
        return boxes


class Routes:
    def __init__(self, shapes, lengths, pitch):
        self.shapes = shapes
        self.pitch = pitch
        self._lengths = lengths

    def draw(self, layout, cell):
        if abs(layout.dbu - DBU_UM) > 1e-9:
            raise ValueError(f"layout dbu {layout.dbu} um, the router draws in {DBU_UM} um units")
        for name, items in self.shapes.items():
            target = cell.shapes(layout.layer(*LAYERS[name]))
            for _, box in items:
                target.insert(box)

    def length(self, net):
        if net not in self._lengths:
            raise ValueError(f"no route for net {net!r}")
        return self._lengths[net]
