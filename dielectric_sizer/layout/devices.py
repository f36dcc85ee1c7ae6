from dataclasses import dataclass, field

import klayout.db as db

from .rules import GRID, LAYERS, RuleError, check_min, on_grid, rule

MOS_KINDS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
TAP_KINDS = ("p", "n")

CUT_LAYERS = ("licon", "mcon", "via", "via2", "via3")

# half of each layer's spacing rule, so that abutting keepouts give the full spacing
HALO_RULES = {
    "nwell": ("nwell.2a",),
    "diff": ("difftap.3",),
    "tap": ("difftap.3",),
    "poly": ("poly.2",),
    "licon": ("licon.2",),
    "npc": ("npc.2",),
    "nsdm": ("nsdm.1",),
    "psdm": ("psdm.1",),
    "lvtn": ("lvtn.2",),
    "li1": ("li.3",),
    "mcon": ("ct.2",),
    "met1": ("m1.2",),
    "via": ("via.2",),
    "met2": ("m2.2",),
    "via2": ("via2.2",),
    "met3": ("m3.2", "m3.3cd", "capm.2b_a"),
    "via3": ("via3.2",),
    "met4": ("m4.2", "m4.5ab"),
    "capm": ("capm.2a",),
}


@dataclass
class Device:
    """A drawn device cell with its pins and keepout, in the cell's coordinates.

    pins maps each terminal to its (layer name, box) shapes. keepout is the
    outline another device must not overlap, already grown by half of every
    spacing rule, so that devices placed with abutting keepouts are clean.
    For a transistor or tap pin_keepout is the keepout itself. The MIM
    capacitor draws on met2 only at its pins, so its keepout may overlap a
    transistor's keepout, provided none of its pin_keepout boxes does.
    shapes maps each drawn layer to its boxes, for placing devices closer
    than their keepouts allow.
    """

    cell: db.Cell
    pins: dict[str, list[tuple[str, db.Box]]]
    keepout: db.Box
    pin_keepout: list[db.Box] = field(default_factory=list)
    shapes: dict[str, list[db.Box]] = field(default_factory=dict)


class _Sketch:
    def __init__(self):
        self.shapes = {}
        self.pins = {}

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)
        return box

    def pin(self, terminal, layer, box):
        self.add(layer, box)
        self.pins.setdefault(terminal, []).append((layer, box))
        return box

    def bbox(self, *layers):
        outline = db.Box()
        for layer in layers:
            for box in self.shapes.get(layer, ()):
                outline += box
        return outline

    def keepout(self):
        outline = db.Box()
        for layer, boxes in self.shapes.items():
            halo = _halo(layer)
            for box in boxes:
                outline += box.enlarged(halo, halo)
        return outline

    def draw(self, layout, name):
        if layout.has_cell(name):
            return layout.cell(name)
        cell = layout.create_cell(name)
        for layer, boxes in self.shapes.items():
            index = layout.layer(*LAYERS[layer])
            if layer in CUT_LAYERS:
                for box in boxes:
                    cell.shapes(index).insert(box)
            else:
                region = db.Region()
                for box in boxes:
                    region.insert(box)
                cell.shapes(index).insert(region.merged())
        return cell


def _halo(layer):
    spacing = max(rule(name) for name in HALO_RULES[layer])
    return -(-spacing // (2 * GRID)) * GRID


def _snap(value):
    return value // GRID * GRID


def _row(low, high, size, space, margin, what):
    """Start positions of the most cuts of size and space that fit in [low, high] with margin."""
    count = (high - low - 2 * margin + space) // (size + space)
    if count < 1:
        need = size + 2 * margin
        raise RuleError(f"{high - low} nm cannot hold a {what} ({need} nm needed)")
    span = count * size + (count - 1) * space
    start = low + _snap((high - low - span) // 2)
    return [start + i * (size + space) for i in range(count)]


def _contact_end(cut, diff_enclosure):
    """Length of diffusion from its end to the gate that holds a contact column, or poly.7 if that is longer."""
    return max(rule("licon.11") + cut + diff_enclosure, rule("poly.7"))


def _check_fit(name, value, need):
    if value < need:
        raise RuleError(f"{value} nm is below the contact fit of {name} ({need} nm)")


def _positive_count(what, value):
    if not isinstance(value, int) or value < 1:
        raise RuleError(f"{what} must be a whole number of at least 1, not {value!r}")


def mos(layout, kind, w, l, fingers=1, stack=1, body=True, compact=False):
    """Draw a MOSFET of gate width w and length l (nm) with its pins on li1.

    fingers gates in parallel share their diffusions, with the sources
    outermost. stack gates in series on one diffusion have contacts only at
    the two ends. All gates meet on a poly bus above the diffusion that has one
    gate contact. With body=False neither the body tap nor, for a pfet, the
    nwell is drawn, and both must come from the surrounding layout. With
    compact=True a terminal with a single strip keeps it over its contacts
    instead of running it out to the level of its bus.
    """
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown transistor kind {kind!r}, expected one of {MOS_KINDS}")
    _positive_count("fingers", fingers)
    _positive_count("stack", stack)
    if fingers > 1 and stack > 1:
        raise ValueError("stack is drawn with fingers=1 only")
    check_min("difftap.1", w)
    check_min("difftap.2", w)
    check_min("poly.1a", l)
    if kind == "pfet_01v8_lvt":
        check_min("poly.1b", l)

    cut = rule("licon.3")
    cut_space = rule("licon.2")
    to_gate = rule("licon.11")
    diff_enclosure = rule("licon.5c")
    li_enclosure = rule("li.5")
    li_space = rule("li.3")

    end = _contact_end(cut, diff_enclosure)
    if stack > 1:
        pitch = l + rule("poly.2")
        gates = stack
    else:
        pitch = l + max(2 * to_gate + cut, rule("poly.2"))
        gates = fingers
    gate_x = [end + i * pitch for i in range(gates)]
    right = gate_x[-1] + l + end
    pdevice = kind.startswith("pfet")
    sketch = _Sketch()
    sketch.add("diff", db.Box(0, 0, right, w))
    implant = rule("psd.5a") if pdevice else rule("nsd.5a")
    sketch.add("psdm" if pdevice else "nsdm", db.Box(-implant, -implant, right + implant, w + implant))

    # source and drain contacts
    if stack > 1:
        regions = [(diff_enclosure, "s"), (gate_x[-1] + l + to_gate, "d")]
    else:
        regions = [(diff_enclosure, "s")]
        regions += [(x + l + to_gate, "d" if i % 2 == 0 else "s") for i, x in enumerate(gate_x)]
    cut_y = _row(0, w, cut, cut_space, diff_enclosure, "licon")
    strip_bottom = cut_y[0] - li_enclosure
    strip_top = cut_y[-1] + cut + li_enclosure
    source_bus_top = min(strip_bottom, diff_enclosure - li_enclosure) - li_space
    source_bus_bottom = source_bus_top - cut

    # gate contact, clear of the source strips below it
    gate_cut_y = max(w + rule("licon.14"), w + rule("psd.5a") + rule("licon.9"),
                     strip_top + li_space + li_enclosure)
    gate_cut = db.Box(diff_enclosure, gate_cut_y, diff_enclosure + cut, gate_cut_y + cut)
    drain_bus_bottom = gate_cut.top + li_enclosure + li_space
    drain_bus_top = drain_bus_bottom + cut

    strips = {"s": [], "d": []}
    single = {terminal: [t for _, t in regions].count(terminal) == 1 for terminal in strips}
    for x, terminal in regions:
        for y in cut_y:
            sketch.add("licon", db.Box(x, y, x + cut, y + cut))
        if compact and single[terminal]:
            strips[terminal].append(db.Box(x, strip_bottom, x + cut, strip_top))
        elif terminal == "s":
            strips["s"].append(db.Box(x, source_bus_bottom, x + cut, strip_top))
        else:
            strips["d"].append(db.Box(x, strip_bottom, x + cut, drain_bus_top))
    buses = {"s": (source_bus_bottom, source_bus_top), "d": (drain_bus_bottom, drain_bus_top)}
    for terminal, (bottom, top) in buses.items():
        bus = db.Box(strips[terminal][0].left, bottom, strips[terminal][-1].right, top)
        for strip in strips[terminal]:
            sketch.pin(terminal, "li1", strip)
        if len(strips[terminal]) > 1:
            sketch.pin(terminal, "li1", bus)

    # gates and poly bus
    pad = gate_cut.enlarged(rule("licon.8a"), rule("licon.8a"))
    sketch.add("licon", gate_cut)
    for x in gate_x:
        sketch.add("poly", db.Box(x, -rule("poly.8"), x + l, pad.bottom))
    sketch.add("poly", db.Box(pad.left, pad.bottom, max(pad.right, gate_x[-1] + l), pad.top))
    sketch.add("npc", gate_cut.enlarged(rule("licon.15"), rule("licon.15")))
    sketch.pin("g", "li1", gate_cut.enlarged(li_enclosure, li_enclosure))

    if kind.endswith("_lvt"):
        grow = rule("lvtn.4b")
        sketch.add("lvtn", db.Box(gate_x[0] - grow, -grow, gate_x[-1] + l + grow, w + grow))

    if body:
        tap_top = source_bus_bottom - li_space
        tap_cut_y = tap_top - cut
        tap_box = db.Box(0, tap_cut_y - diff_enclosure, right, tap_top + diff_enclosure)
        _tap_contacts(sketch, tap_box, "b")
        if pdevice:
            sketch.add("nsdm", tap_box.enlarged(rule("nsd.5b"), rule("nsd.5b")))
        else:
            sketch.add("psdm", tap_box.enlarged(rule("psd.5b"), rule("psd.5b")))
        if pdevice:
            grow = max(rule("difftap.8"), rule("difftap.10"))
            well = sketch.bbox("diff", "tap").enlarged(grow, grow)
            if "lvtn" in sketch.shapes:
                well += sketch.bbox("lvtn").enlarged(rule("lvtn.10"), rule("lvtn.10"))
            sketch.add("nwell", at_least(well, rule("nwell.1")))

    name = f"{kind}_w{w}_l{l}_f{fingers}_s{stack}" + ("" if body else "_nobody") + ("_compact" if compact else "")
    cell = sketch.draw(layout, name)
    keepout = sketch.keepout()
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)


def plate(layout, w, l, reach=0):
    """Draw a pfet_01v8 plate of one w by l (nm) gate, its drain and source joined on pin s.

    The diffusion is contacted only in the two columns beside the gate, and
    the column strips meet in an li1 bus below the diffusion. The right
    column's centre line lies at least reach nm beyond the gate. The gate is
    contacted along a row above the diffusion (pin g). No contact or li1
    reaches over the gate, so a MIM capacitor can lie on it. The nwell is
    drawn, but its tap must come from the surrounding layout.
    """
    check_min("difftap.1", w)
    check_min("difftap.2", w)
    check_min("poly.1a", l)

    cut = rule("licon.3")
    cut_space = rule("licon.2")
    diff_enclosure = rule("licon.5c")
    li_enclosure = rule("li.5")
    li_space = rule("li.3")

    end = _contact_end(cut, diff_enclosure)
    right = end + l + max(end, on_grid(reach + cut // 2 + diff_enclosure))
    sketch = _Sketch()
    sketch.add("diff", db.Box(0, 0, right, w))
    sketch.add("psdm", db.Box(0, 0, right, w).enlarged(rule("psd.5a"), rule("psd.5a")))

    # contact columns beside the gate, joined below the diffusion
    cut_y = _row(0, w, cut, cut_space, diff_enclosure, "licon")
    strip_top = cut_y[-1] + cut + li_enclosure
    bus_bottom = -rule("li.1")
    columns = (diff_enclosure, right - diff_enclosure - cut)
    for x in columns:
        for y in cut_y:
            sketch.add("licon", db.Box(x, y, x + cut, y + cut))
        sketch.pin("s", "li1", db.Box(x, bus_bottom, x + cut, strip_top))
    sketch.pin("s", "li1", db.Box(columns[0], bus_bottom, columns[1] + cut, 0))

    # gate contacts along the top
    gate_y = w + max(rule("licon.14"), rule("psd.5a") + rule("licon.9"), strip_top - w + li_space + li_enclosure)
    gate_x = _row(end, end + l, cut, cut_space, rule("licon.8a"), "gate licon")
    for x in gate_x:
        sketch.add("licon", db.Box(x, gate_y, x + cut, gate_y + cut))
    row = db.Box(gate_x[0], gate_y, gate_x[-1] + cut, gate_y + cut)
    pad = row.enlarged(rule("licon.8a"), rule("licon.8a"))
    sketch.add("poly", db.Box(end, -rule("poly.8"), end + l, pad.top))
    sketch.add("poly", pad)
    sketch.add("npc", row.enlarged(rule("licon.15"), rule("licon.15")))
    sketch.pin("g", "li1", row.enlarged(li_enclosure, li_enclosure))

    grow = rule("difftap.8")
    sketch.add("nwell", at_least(sketch.bbox("diff").enlarged(grow, grow), rule("nwell.1")))

    cell = sketch.draw(layout, f"plate_w{w}_l{l}_r{reach}")
    keepout = sketch.keepout()
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)


def _tap_contacts(sketch, tap_box, terminal):
    cut = rule("licon.3")
    space = rule("licon.2")
    sketch.add("tap", tap_box)
    xs = _row(tap_box.left, tap_box.right, cut, space, rule("licon.7"), "tap licon")
    ys = _row(tap_box.bottom, tap_box.top, cut, space, rule("licon.5c"), "tap licon")
    for x in xs:
        for y in ys:
            sketch.add("licon", db.Box(x, y, x + cut, y + cut))
    grow = rule("li.5")
    sketch.pin(terminal, "li1", db.Box(xs[0] - grow, ys[0], xs[-1] + cut + grow, ys[-1] + cut))


def at_least(box, width):
    grow_x = max(0, width - box.width())
    grow_y = max(0, width - box.height())
    grow_x = -(-grow_x // (2 * GRID)) * GRID
    grow_y = -(-grow_y // (2 * GRID)) * GRID
    return box.enlarged(grow_x, grow_y)


def tap(layout, kind, w, l):
    """Draw a w by l (nm) substrate tap (kind "p") or nwell tap (kind "n") with pin b on li1."""
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown tap kind {kind!r}, expected one of {TAP_KINDS}")
    check_min("difftap.1", w)
    check_min("difftap.1", l)
    _check_fit("licon.5c", w, rule("licon.3") + 2 * rule("licon.5c"))
    _check_fit("licon.7", l, rule("licon.3") + 2 * rule("licon.7"))

    sketch = _Sketch()
    tap_box = db.Box(0, 0, l, w)
    _tap_contacts(sketch, tap_box, "b")
    if kind == "p":
        sketch.add("psdm", at_least(tap_box.enlarged(rule("psd.5b"), rule("psd.5b")), rule("psdm.2")))
    else:
        sketch.add("nsdm", at_least(tap_box.enlarged(rule("nsd.5b"), rule("nsd.5b")), rule("nsdm.2")))
        well = tap_box.enlarged(rule("difftap.10"), rule("difftap.10"))
        sketch.add("nwell", at_least(well, rule("nwell.1")))

    cell = sketch.draw(layout, f"tap_{kind}_w{w}_l{l}")
    keepout = sketch.keepout()
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)


def _via2_pin(sketch, terminal, cut_box):
    sketch.add("via2", cut_box)
    sketch.add("met3", cut_box.enlarged(rule("m3.4"), rule("m3.4")))
    sketch.pin(terminal, "met2", cut_box.enlarged(rule("via2.5"), rule("via2.5")))


def mim(layout, w, l):
    """Draw sky130_fd_pr__cap_mim_m3_1 with a w by l (nm) capm top plate.

    The top plate is reached from met4 through a via3 array and leaves on a
    met4 strap to a separate met3 island, where via2 drops to the met2 pin top.
    The met3 bottom plate extends on the other side to a via2 onto the met2
    pin bottom. Both pins lie outside capm, because via2 is not allowed under it.
    """
    check_min("capm.1", w)
    check_min("capm.1", l)

    sketch = _Sketch()
    capm = sketch.add("capm", db.Box(0, 0, w, l))
    plate = capm.enlarged(rule("capm.3"), rule("capm.3"))
    sketch.add("met3", plate)

    # top plate contacts
    cut = rule("via3.1_a")
    space = rule("via3.2")
    for x in _row(0, w, cut, space, rule("capm.4"), "via3"):
        for y in _row(0, l, cut, space, rule("capm.4"), "via3"):
            sketch.add("via3", db.Box(x, y, x + cut, y + cut))
    sketch.add("met4", capm)

    via2 = rule("via2.1a_a")
    metal3_grow = max(rule("m3.4"), rule("via3.5"))
    pad_y = _snap((l - via2) // 2)

    # bottom plate drop to met2
    via2_right = plate.left - max(rule("capm.8"), rule("via2.2"))
    bottom_cut = db.Box(via2_right - via2, pad_y, via2_right, pad_y + via2)
    sketch.add("met3", db.Box(bottom_cut.left - metal3_grow, bottom_cut.bottom - metal3_grow,
                              plate.left, bottom_cut.top + metal3_grow))
    _via2_pin(sketch, "bottom", bottom_cut)

    # top plate strap to its met3 island
    island_left = plate.right + rule("capm.2b_a")
    top_via3 = db.Box(island_left + metal3_grow, pad_y, island_left + metal3_grow + cut, pad_y + cut)
    top_via2_left = top_via3.right + max(rule("via2.2"), rule("via3.2"))
    top_cut = db.Box(top_via2_left, pad_y, top_via2_left + via2, pad_y + via2)
    island = db.Box(island_left, pad_y - metal3_grow, top_cut.right + metal3_grow, pad_y + via2 + metal3_grow)
    sketch.add("met3", island)
    sketch.add("via3", top_via3)
    sketch.add("met4", db.Box(capm.left, island.bottom, top_via3.right + metal3_grow, island.top))
    _via2_pin(sketch, "top", top_cut)

    cell = sketch.draw(layout, f"cap_mim_m3_1_w{w}_l{l}")
    keepout = sketch.keepout()
    pin_keepout = [box.enlarged(_halo("met2"), _halo("met2")) for _, box in sketch.pins["bottom"] + sketch.pins["top"]]
    return Device(cell, sketch.pins, keepout, pin_keepout, sketch.shapes)


def place(top, device, x, y, name, rotate=False):
    """Insert device into top at (x, y), turned by 90 degrees if rotate, with GDS property 1 = name."""
    for value in (x, y):
        if value % GRID:
            raise RuleError(f"placement {value} nm is off the {GRID} nm grid")
    rotation = db.Trans.R90 if rotate else db.Trans.R0
    array = db.CellInstArray(device.cell.cell_index(), db.Trans(rotation, x, y))
    properties = top.layout().properties_id([[1, name]])
    return top.insert(array, properties)
