import klayout.db as db

from .devices import Device, _row, _Sketch, _snap
from .rules import RuleError, check_min, on_grid, rule

RING_KINDS = ("p", "n")

EMITTER = 680


def _frame(outer, inner):
    """The four boxes between outer and inner, the bottom and top ones full width."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _tap_ring(sketch, outer, width, terminal):
    """Draw a tap ring of width inside outer with one row of contacts along every side under li1 pin terminal."""
    cut = rule("licon.3")
    space = rule("licon.2")
    for box in _frame(outer, outer.enlarged(-width, -width)):
        sketch.add("tap", box)

    band = _snap((width - cut) // 2)
    strip = outer.enlarged(-band, -band)
    for box in _frame(strip, strip.enlarged(-cut, -cut)):
        sketch.pin(terminal, "li1", box)

    # rows along the bottom and top, columns between them
    along = max(rule("li.5"), rule("licon.7") - band)
    for x in _row(strip.left, strip.right, cut, space, along, "ring licon"):
        sketch.add("licon", db.Box(x, strip.bottom, x + cut, strip.bottom + cut))
        sketch.add("licon", db.Box(x, strip.top - cut, x + cut, strip.top))
    for y in _row(strip.bottom + cut, strip.top - cut, cut, space, space, "ring licon"):
        sketch.add("licon", db.Box(strip.left, y, strip.left + cut, y + cut))
        sketch.add("licon", db.Box(strip.right - cut, y, strip.right, y + cut))


def _tap_width():
    return rule("licon.3") + 2 * rule("licon.5c")


def _half_well_space():
    return on_grid(-(-rule("nwell.2a") // 2))


def _base_well():
    """Half width of the pnp's nwell, measured from the emitter centre."""
    return EMITTER // 2 + rule("difftap.3") + _tap_width() + rule("difftap.10")


def _collector_reach():
    """Distance from the nwell edge to the outer edge of the collector ring."""
    return max(_half_well_space(), rule("difftap.11") + _tap_width())


def array_pitch():
    """Least centre-to-centre pitch of two pnp cells side by side, in nm.

    Two bases must stand nwell.2a apart. The collector ring of each cell
    reaches half of that beyond its nwell, so cells at this pitch abut with
    their collector rings merged into one tap.
    """
    return 2 * (_base_well() + _collector_reach())


def pnp(layout):
    """Draw sky130_fd_pr__pnp_05v5_W0p68L0p68 centred on the origin, with pins e, b and c on li1.

    The p+ emitter sits in an nwell base that is contacted by an n+ tap ring.
    A p+ tap ring in the substrate around the base is the collector, and
    PNPID covers the device out to the collector's outer edge, so that Magic
    reads the nwell under it as the pnp base.

        +-----------------------------+   p+ tap, collector (c)
        |  +-----------------------+  |
        |  |   nwell               |  |
        |  |  +-----------------+  |  |   n+ tap, base (b)
        |  |  |  +-----------+  |  |  |
        |  |  |  |  p+ 0.68  |  |  |  |   emitter (e)
        |  |  |  +-----------+  |  |  |
        |  |  +-----------------+  |  |
        |  +-----------------------+  |
        +-----------------------------+

    The collector ring reaches half of nwell.2a beyond the nwell, so the
    cell's collector tap is exactly array_pitch() wide.
    """
    sketch = _Sketch()
    half = EMITTER // 2
    cut = rule("licon.3")

    # emitter
    emitter = db.Box(-half, -half, half, half)
    sketch.add("diff", emitter)
    sketch.add("psdm", emitter.enlarged(rule("psd.5a"), rule("psd.5a")))
    cut_x = _row(-half, half, cut, rule("licon.2"), rule("licon.5c"), "emitter licon")
    for x in cut_x:
        for y in cut_x:
            sketch.add("licon", db.Box(x, y, x + cut, y + cut))
    pad = db.Box(cut_x[0], cut_x[0], cut_x[-1] + cut, cut_x[-1] + cut)
    sketch.pin("e", "li1", pad.enlarged(rule("li.5"), rule("li.5")))

    # base ring and its well
    base_inner = emitter.enlarged(rule("difftap.3"), rule("difftap.3"))
    base_outer = base_inner.enlarged(_tap_width(), _tap_width())
    _tap_ring(sketch, base_outer, _tap_width(), "b")
    implant = rule("nsd.5b")
    for box in _frame(base_outer.enlarged(implant, implant), base_inner.enlarged(-implant, -implant)):
        sketch.add("nsdm", box)
    well = db.Box(-_base_well(), -_base_well(), _base_well(), _base_well())
    sketch.add("nwell", well)

    # collector ring
    collector_inner = well.enlarged(rule("difftap.11"), rule("difftap.11"))
    collector_outer = well.enlarged(_collector_reach(), _collector_reach())
    _tap_ring(sketch, collector_outer, collector_outer.right - collector_inner.right, "c")
    implant = rule("psd.5b")
    for box in _frame(collector_outer.enlarged(implant, implant), collector_inner.enlarged(-implant, -implant)):
        sketch.add("psdm", box)

    # pnpid needs no spacing halo, so the keepout is taken before it is added
    keepout = sketch.keepout()
    sketch.add("pnpid", collector_outer)

    cell = sketch.draw(layout, f"pnp_05v5_w{EMITTER}_l{EMITTER}")
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)


def ring(layout, kind, width, height):
    """Draw a closed guard ring around the clear box (0, 0) to (width, height), in nm, with pin b on li1.

    Kind "p" is a p+ tap ring in the substrate, kind "n" an n+ tap ring in
    its own nwell ring. The innermost layer of the ring (psdm, or the nwell)
    starts at the edge of the box, so the box must be at least that layer's
    spacing wide (psdm.1 or nwell.2a), and the contents' keepout must lie
    half of that spacing inside it.

        +---------------------+
        |  +---------------+  |   tap ring, contacts on
        |  |               |  |   all four sides (b)
        |  |  width x      |  |
        |  |  height       |  |
        |  +---------------+  |
        +---------------------+
    """
    if kind not in RING_KINDS:
        raise ValueError(f"unknown ring kind {kind!r}, expected one of {RING_KINDS}")
    for value in (width, height):
        if not isinstance(value, int) or isinstance(value, bool):
            raise RuleError(f"ring sizes must be whole numbers of nm, not {value!r}")
    inside = "psdm.1" if kind == "p" else "nwell.2a"
    check_min(inside, width)
    check_min(inside, height)

    sketch = _Sketch()
    box = db.Box(0, 0, width, height)
    tap = _tap_width()
    if kind == "p":
        implant_layer, implant = "psdm", rule("psd.5b")
        margin = implant
    else:
        implant_layer, implant = "nsdm", rule("nsd.5b")
        well = max(rule("nwell.1"), tap + 2 * rule("difftap.10"))
        margin = _snap((well - tap) // 2)
        for part in _frame(box.enlarged(well, well), box):
            sketch.add("nwell", part)
    tap_inner = box.enlarged(margin, margin)
    tap_outer = tap_inner.enlarged(tap, tap)
    _tap_ring(sketch, tap_outer, tap, "b")
    for part in _frame(tap_outer.enlarged(implant, implant), tap_inner.enlarged(-implant, -implant)):
        sketch.add(implant_layer, part)

    cell = sketch.draw(layout, f"ring_{kind}_w{width}_h{height}")
    keepout = sketch.keepout()
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)
