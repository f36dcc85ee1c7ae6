"""Small rows of resistor segments for the array tests: chains of netlist segments and the columns they take."""
from dielectric_sizer.layout.arrays import Segment, interleave

W = 350
L = 10000
DUMMY = "vss"
SHARED = {"vdd", "tap", "s1", "vss"}


def chain(prefix, nets):
    """Segments named prefix_1, prefix_2, ... joining the nets in order."""
    return [Segment(f"{prefix}_{k}", first, last) for k, (first, last) in enumerate(zip(nets, nets[1:]), start=1)]


UPPER = chain("R_a", ["vdd", "n1", "n2", "n3", "tap"])
LOWER = chain("R_b", ["tap", "m1", "m2", "s1", "vss"])
INTERNAL = {"n1", "n2", "n3", "m1", "m2"}


def divider():
    """The two chains interleaved A B B A, four segments each."""
    upper, lower = interleave(4)
    return [(upper, UPPER), (lower, LOWER)]


def crossing():
    """Two chains of two segments in columns 0 2 and 1 3, so that both links are met1 bars over the top heads."""
    return [([0, 2], chain("R_c", ["vdd", "p1", "tap"])), ([1, 3], chain("R_d", ["tap", "q1", "vss"]))]


def clash():
    """Two chains that both claim column 1."""
    return [([0, 1], chain("R_e", ["vdd", "p1", "tap"])), ([1, 2], chain("R_f", ["tap", "q1", "vss"]))]
