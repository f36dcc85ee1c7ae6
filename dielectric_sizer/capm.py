import argparse
import sys

import klayout.db as db

from .gdscheck import publish, top_cell
from .layout.rules import LAYERS

RULE = "capm.10"
# the layers that capm must not straddle, in the kit's order
LAYERS_UNDER = ("nwell", "diff", "tap", "poly", "li1", "met1")


class CapmError(RuntimeError):
    pass


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def markers(path):
    """Every edge of a layer in LAYERS_UNDER that lies inside capm, as (layer, edge in um), and the top cell.

    This is the coding of the kit's older KLayout deck: the edges of capm AND layer, less capm's own edges. A
    shape wholly under capm is marked, and only a shape that covers capm, or stays clear of it, is clean.
    """
    layout, top = top_cell(path, CapmError)
    capm = _region(layout, top, "capm")
    found = []
    if capm.is_empty():
        return found, top.name
    edges = capm.edges()
    for name in LAYERS_UNDER:
        inside = (capm & _region(layout, top, name)).edges() - edges
        for edge in sorted(inside.each(), key=lambda e: (e.p1.x, e.p1.y, e.p2.x, e.p2.y)):
            found.append((name, edge.to_dtype(layout.dbu)))
    return found, top.name


def report(path):
    """The report's lines: a heading, one line for each marker with its layer and place, and the count."""
    found, top = markers(path)
    lines = [f"{RULE} check of {path}, top cell {top}: every edge of {', '.join(LAYERS_UNDER)} inside capm"]
    for name, edge in found:
        lines.append(f"marker {name} {edge.p1.x:.3f} {edge.p1.y:.3f} {edge.p2.x:.3f} {edge.p2.y:.3f}")
    lines.append(f"markers {len(found)}")
    return lines, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dielectric_sizer.capm",
                                     description=f"check a GDS for the kit's rule {RULE}")
    parser.add_argument("gds")
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        lines, count = report(args.gds)
    except CapmError as error:
        print(f"{RULE}: {error}", file=sys.stderr)
        return 2
    publish(lines, args.report)
    if count:
        print(f"{RULE} violated: {count} marker{'' if count == 1 else 's'} in {args.gds}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
