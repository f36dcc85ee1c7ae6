from dataclasses import dataclass

import numpy as np

from ...post import Bench, WaveformError, read_wrdata

COLUMNS = ("v(vdd)", "v(pgood)", "v(xdut.ref)", "i(vdd)")
WINDOW_LOW_V = 0.8
WINDOW_HIGH_V = 1.3
# vdd within this of its top or bottom counts as held there, and a ramp must move it by at least RAMP_MIN_V
FLAT_V = 1e-4
RAMP_MIN_V = 0.1
# a run with pgood or ref further than this outside the rails, or one that drives more than this current
# back into vdd, left the physical solution; the monitor's own capacitance returns far less on the ramps
RAIL_MARGIN_V = 0.1
RETURN_MAX_A = 1e-6
# ref is read this long before pgood's falling edge, because the output's switching kicks it by about 20 mV
# within the last 25 us before the edge
REF_LEAD_S = 100e-6


@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool
    vdd: float


@dataclass(frozen=True)
class Ramps:
    """Times at which vdd first reaches its top, starts to fall, reaches its bottom and leaves it."""

    top: float
    fall: float
    bottom: float
    rise: float


def ramps(time, vdd):
    top = vdd.max()
    if top - vdd[0] < RAMP_MIN_V:
        raise WaveformError(f"vdd does not ramp up from {vdd[0]:.3g} V at the start")
    at_top = vdd >= top - FLAT_V
    first_top = int(np.argmax(at_top))

    left = np.nonzero(~at_top[first_top:])[0]
    if not left.size:
        raise WaveformError(f"vdd never falls from its top of {top:.3g} V")
    fall = first_top + int(left[0]) - 1
    if fall == first_top:
        raise WaveformError(f"vdd does not hold at its top of {top:.3g} V")

    bottom = vdd[fall:].min()
    if top - bottom < RAMP_MIN_V:
        raise WaveformError(f"vdd falls by only {1e3 * (top - bottom):.3g} mV from its top")
    at_bottom = vdd[fall:] <= bottom + FLAT_V
    first_bottom = fall + int(np.argmax(at_bottom))
    left = np.nonzero(~at_bottom[first_bottom - fall:])[0]
    if not left.size or vdd[first_bottom:].max() - bottom < RAMP_MIN_V:
        raise WaveformError(f"vdd does not ramp up again from its bottom of {bottom:.3g} V")
    rise = first_bottom + int(left[0]) - 1
    return Ramps(time[first_top], time[fall], time[first_bottom], time[rise])


def edges(run, level):
    """Every crossing of pgood through level, with vdd interpolated there."""
    pgood = run["v(pgood)"]
    above = pgood > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - pgood[index]) / (pgood[index + 1] - pgood[index])

    def at(name):
        values = run[name]
        return values[index] + fraction * (values[index + 1] - values[index])

    return [Edge(float(t), bool(rising), float(v)) for t, rising, v in zip(at("time"), above[index + 1], at("v(vdd)"))]


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(t, time, values), t) / (stop - start))


def check_rails(run):
    supply = run["v(vdd)"]
    for name in ("v(pgood)", "v(xdut.ref)"):
        outside = (run[name] > supply + RAIL_MARGIN_V) | (run[name] < -RAIL_MARGIN_V)
        if outside.any():
            first = int(np.argmax(outside))
            raise WaveformError(f"{name} is {run[name][first]:.4g} V at {1e3 * run['time'][first]:.4g} ms, "
                                f"outside the rails of 0 and {supply[first]:.4g} V")
    returned = run["i(vdd)"] > RETURN_MAX_A
    if returned.any():
        first = int(np.argmax(returned))
        raise WaveformError(f"the monitor drives {1e6 * run['i(vdd)'][first]:.4g} uA back into vdd at "
                            f"{1e3 * run['time'][first]:.4g} ms")


def trip_figures(run, vdd):
    time, supply = run["time"], run["v(vdd)"]
    check_rails(run)
    span = ramps(time, supply)
    window = (supply >= WINDOW_LOW_V) & (supply <= WINDOW_HIGH_V)
    if not window.any():
        raise WaveformError(f"vdd never lies between {WINDOW_LOW_V} V and {WINDOW_HIGH_V} V")

    # the first edge of the expected direction on each ramp, every other edge is extra
    expected = ((time[0], span.top, True), (span.fall, span.bottom, False), (span.rise, np.inf, True))
    found = [None] * len(expected)
    crossings = edges(run, vdd / 2)
    for edge in crossings:
        for number, (start, stop, rising) in enumerate(expected):
            if found[number] is None and start <= edge.time <= stop and edge.rising == rising:
                found[number] = edge
    startup, fall, release = found

    # a missing edge reads as a value that fails its row
    return {
        "fall_v": fall.vdd if fall is not None else 0.0,
        "rise_v": release.vdd if release is not None else 2 * vdd,
        "hyst_mv": 1e3 * (release.vdd - fall.vdd) if fall is not None and release is not None else 0.0,
        "startup_v": startup.vdd if startup is not None else 0.0,
        "low_max_mv": 1e3 * float(run["v(pgood)"][window].max()),
        "extra_edges": len(crossings) - sum(edge is not None for edge in found),
        "idd_ua": -1e6 * mean_between(time, run["i(vdd)"], (span.top + span.fall) / 2, span.fall),
        "ref_fall_v": float(np.interp(fall.time - REF_LEAD_S, time, run["v(xdut.ref)"])) if fall is not None else 0.0,
    }


def _trip(run_dir, vdd):
    return trip_figures(read_wrdata(run_dir / "trip.txt", COLUMNS), vdd)


BENCHES = {"trip": Bench(_trip)}
