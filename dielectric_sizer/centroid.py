import argparse
import math
import re
import sys
from fractions import Fraction

from .gdscheck import publish, top_cell
from .layout.rules import GRID
from .netlist import device_of

LIMIT_NM = GRID
NAME = 1
GROUP = r"[^\s=,]+(?:,[^\s=,]+)*"


class CentroidError(RuntimeError):
    pass


def parse_pair(text):
    """A --pair argument such as R_top=R_bot,R_sw, as two tuples of device names."""
    if not re.fullmatch(f"{GROUP}={GROUP}", text):
        raise CentroidError(f"malformed --pair {text!r}, expected NAME=NAME with each side a list NAME,NAME,...")
    return tuple(tuple(side.split(",")) for side in text.split("="))


def label(pair):
    return "=".join(",".join(group) for group in pair)


def _boxes(path, layout, top):
    """Every device instance of the top cell as (name, bounding box in top coordinates)."""
    boxes = []
    for instance in top.each_inst():
        name = instance.property(NAME)
        if not name:
            where = instance.bbox().center().to_dtype(layout.dbu)
            raise CentroidError(f"{path}: an instance of {instance.cell.name} at ({where.x:.3f}, {where.y:.3f}) um "
                                f"in top cell {top.name} has no name (GDS property {NAME})")
        for trans in instance.cell_inst.each_cplx_trans():
            boxes.append((str(name), instance.cell.bbox().transformed(trans)))
    return boxes


def _centroid(boxes, nm):
    """Area-weighted mean of the box centres in nm, as exact fractions, so that an offset of LIMIT_NM passes."""
    # an empty cell's box reports a huge width, so it is dropped here rather than weighted
    boxes = [box for box in boxes if not box.empty()]
    area = sum(box.width() * box.height() for box in boxes)
    if not area:
        return None
    x = sum(Fraction(box.left + box.right, 2) * box.width() * box.height() for box in boxes) / area
    y = sum(Fraction(box.bottom + box.top, 2) * box.width() * box.height() for box in boxes) / area
    return x * nm, y * nm


def _measure(path, pairs):
    if not pairs:
        raise CentroidError("no pair to compare")
    for pair in pairs:
        both = sorted(set(pair[0]) & set(pair[1]))
        if both:
            raise CentroidError(f"{', '.join(both)} in both groups of pair {label(pair)}")
    layout, top = top_cell(path, CentroidError)
    boxes = _boxes(path, layout, top)
    nm = Fraction(str(layout.dbu)) * 1000

    results = []
    for pair in pairs:
        names = set(pair[0]) | set(pair[1])
        members = {}
        for name, box in boxes:
            device = device_of(name, names)
            if device:
                members.setdefault(device, []).append(box)
        missing = sorted(names - set(members))
        if missing:
            raise CentroidError(f"{path}: no instance of {', '.join(missing)} in top cell {top.name}")
        found = []
        for group in pair:
            centroid = _centroid([box for device in group for box in members[device]], nm)
            if centroid is None:
                raise CentroidError(f"{path}: the instances of {','.join(group)} have no area")
            found.append(centroid)
        offset = math.sqrt((found[0][0] - found[1][0]) ** 2 + (found[0][1] - found[1][1]) ** 2)
        results.append((pair, found[0], found[1], offset))
    return top.name, results


def centroids(path, pairs):
    """For each pair of groups, (pair, centroid of the first group, of the second, offset in nm).

    The centroids are (x, y) in nm as exact fractions, and the offset is their distance as a float.
    """
    return _measure(path, pairs)[1]


def exceeds(centroid_a, centroid_b):
    """Whether two centroids in nm lie more than LIMIT_NM apart, decided exactly."""
    return (centroid_a[0] - centroid_b[0]) ** 2 + (centroid_a[1] - centroid_b[1]) ** 2 > LIMIT_NM ** 2


def report(path, pairs):
    """The report's lines: a heading, one line for each pair with both centroids and their offset, and the count."""
    top, results = _measure(path, pairs)
    lines = [f"common-centroid check of {path}, top cell {top}: limit {LIMIT_NM} nm"]
    count = 0
    for pair, a, b, offset in results:
        where = (f"{label(pair)}: ({float(a[0]) / 1000:.4f}, {float(a[1]) / 1000:.4f}) um and "
                 f"({float(b[0]) / 1000:.4f}, {float(b[1]) / 1000:.4f}) um")
        if exceeds(a, b):
            count += 1
            lines.append(f"{where}, centroid offset {offset:.3f} nm over {LIMIT_NM} nm")
        else:
            lines.append(f"{where}, offset {offset:.3f} nm")
    lines.append(f"violations {count}")
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dielectric_sizer.centroid",
                                     description="check that the matched groups of a GDS share their centroid")
    parser.add_argument("gds")
    parser.add_argument("--pair", action="append", required=True,
                        help="two groups of device names to compare, such as M_c1=M_c2 or R_top=R_bot,R_sw")
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        pairs = [parse_pair(text) for text in args.pair]
        lines, count = report(args.gds, pairs)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    publish(lines, args.report)
    if count:
        print(f"centroid offset over {LIMIT_NM} nm in {count} pair{'' if count == 1 else 's'} of {args.gds}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
