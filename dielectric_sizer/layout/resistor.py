import klayout.db as db

from .devices import Device, _Sketch, at_least
from .rules import GRID, RuleError, on_grid, rule


def _check_width(w):
    width = rule("rpm.1b")
    if w != width:
        raise RuleError(f"res_xhigh_po is drawn only {width} nm wide (rpm.1b), not {w} nm")


def array_pitch(w):
    """Least centre-to-centre pitch (nm) of identical segments side by side under one urpm, psdm and npc.

    The slots of neighbouring heads face each other along their long edges,
    so licon.2c sets the pitch (700 nm at w=350), ahead of the poly spacing
    between precision resistors poly.2 (560 nm) and li.3 between the head
    pads (520 nm).
    """
    _check_width(w)
    slot = rule("licon.1b")
    pad = slot + 2 * rule("li.5")
    return max(w + rule("poly.2"), pad + rule("li.3"), slot + rule("licon.2c"))


def resistor(layout, w, l):
    """Draw one upright sky130_fd_pr__res_xhigh_po_0p35 segment of width w and length l (nm).

    A straight poly bar w wide ends in a head at each end, where one
    licon.1b by licon.1c slot lies under an li1 pad (pin a at the bottom,
    pin b at the top). The polyres marker runs from the inner edge of one
    slot to that of the other, so it is l long. Magic reads the body between
    the heads, which is l less the two licon.8a margins, and adds those
    0.16 um back, so it extracts l. urpm, psdm and npc cover the whole bar.
    The body terminal is the substrate and is not drawn.

        +-----------+   urpm (rpm.3, at least urpm.1a wide)
        | +-------+ |   psdm (rpm.4) and npc (rpm.5)
        | | +---+ | |
        | | |[ ]| | |   head b: slot under li1 pin b
        | | |[ ]| | |
        | | |---| | |   polyres from here ...
        | | |   | | |
        | | |   | | |   body, w wide
        | | |   | | |
        | | |---| | |   ... to here, l long
        | | |[ ]| | |   head a: slot under li1 pin a
        | | |[ ]| | |
        | | +---+ | |
        | +-------+ |
        +-----------+
    """
    _check_width(w)
    slot_w = rule("licon.1b")
    slot_l = rule("licon.1c")
    end = rule("licon.8a")
    shortest = w + 2 * end
    if l < shortest:
        raise RuleError(f"{l} nm leaves a body shorter than its rpm.1b width between the heads "
                        f"({shortest} nm needed)")
    if on_grid(l) != l:
        raise RuleError(f"{l} nm is off the {GRID} nm grid")

    sketch = _Sketch()
    left = (w - slot_w) // 2
    bottom_slot = db.Box(left, end, left + slot_w, end + slot_l)
    top_slot = bottom_slot.moved(0, slot_l + l)
    bar = sketch.add("poly", db.Box(0, 0, w, top_slot.top + end))
    for terminal, slot in (("a", bottom_slot), ("b", top_slot)):
        sketch.add("licon", slot)
        sketch.pin(terminal, "li1", slot.enlarged(rule("li.5"), rule("li.5")))
    sketch.add("psdm", bar.enlarged(rule("rpm.4"), rule("rpm.4")))
    sketch.add("npc", bar.enlarged(rule("rpm.5"), rule("rpm.5")))

    # urpm and polyres have no halo rule of their own, so the keepout is taken before they are added
    # and then grown to hold poly.9 around the bar and half of urpm.2 around urpm
    keepout = sketch.keepout()
    urpm = sketch.add("urpm", at_least(bar.enlarged(rule("rpm.3"), rule("rpm.3")), rule("urpm.1a")))
    sketch.add("polyres", db.Box(0, bottom_slot.top, w, top_slot.bottom))
    keepout += bar.enlarged(rule("poly.9"), rule("poly.9"))
    half = on_grid(-(-rule("urpm.2") // 2))
    keepout += urpm.enlarged(half, half)

    cell = sketch.draw(layout, f"res_xhigh_po_w{w}_l{l}")
    return Device(cell, sketch.pins, keepout, [keepout], sketch.shapes)
