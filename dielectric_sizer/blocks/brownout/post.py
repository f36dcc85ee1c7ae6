from dataclasses import dataclass

import numpy as np

from ...post import Bench, WaveformError, read_wrdata

COLUMNS = ("v(vdd)", "v(pgood)", "v(xdut.ref)", "i(vdd)")
TAP_COLUMNS = COLUMNS + ("v(xdut.tap)",)
WINDOW_LOW_V = 0.8
WINDOW_HIGH_V = 1.3
# vdd within this of its top or bottom counts as held there, and a ramp must move it by at least RAMP_MIN_V
FLAT_V = 1e-4
RAMP_MIN_V = 0.1
# a run with pgood or ref further than a junction's forward voltage outside the rails, or one that drives more
# than this current back into vdd, left the physical solution; the monitor's own capacitance returns far less
# on the ramps, and on a 30 V/ms fall pgood stays up to 0.12 V above vdd on its own charge
RAIL_MARGIN_V = 0.5
RETURN_MAX_A = 1e-6
# a settled monitor draws 0.24 to 0.35 uA; a run that draws more than this while the supply holds, or whose ref
# lies off the reference there, ended in a wrong state (a stopped or saturated core, or a solution far outside
# the rails) however clean its edges look
DRAW_MAX_A = 5e-6
SETTLED_S = 20e-6
# ref is read this long before pgood's falling edge, because the output's switching kicks it by about 20 mV
# within the last 25 us before the edge
REF_LEAD_S = 100e-6
# ref at the start of a run from the operating point at the full supply, and the band that the recovery must
# bring it back to
REF_RANGE_V = (0.6, 0.8)
RECOVERY_BAND = 0.01
# the ramps of the powerup bench and of the powerup_slow bench, by the file that each run writes, and the stop of
# the core in the recover bench, as its deck drives the switch on pg
POWERUP_RAMPS = ("10us", "36ms")
SLOW_RAMP = "1s"
# the ramp of the powerup bench that it also runs alone in fine steps for held_low, as the trip bench does with
# its first ramp, into a file of its own that ends in _ramp
FINE_RAMP = "10us"
KICK_S = (500e-6, 505e-6)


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


def check_settled(run, start, stop):
    """The mean supply current from start to stop lies in the monitor's own range, and ref stands at stop."""
    if not stop > start:
        raise WaveformError(f"the run holds no time before {1e6 * stop:.4g} us to judge the supply current")
    drawn = -mean_between(run["time"], run["i(vdd)"], start, stop)
    if drawn > DRAW_MAX_A:
        raise WaveformError(f"the monitor draws {1e6 * drawn:.4g} uA from {1e6 * start:.4g} us to {1e6 * stop:.4g} us, "
                            f"more than {1e6 * DRAW_MAX_A:.4g} uA")
    check_reference(run, stop)
    return drawn


def trip_figures(run, vdd):
    time, supply = run["time"], run["v(vdd)"]
    check_rails(run)
    span = ramps(time, supply)
    drawn = check_settled(run, (span.top + span.fall) / 2, span.fall)
    check_settled(run, max(time[-1] - SETTLED_S, span.rise), time[-1])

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
        "low_max_mv": held_low_mv(run, time[0], time[-1]),
        "extra_edges": len(crossings) - sum(edge is not None for edge in found),
        "idd_ua": 1e6 * drawn,
        "ref_fall_v": float(np.interp(fall.time - REF_LEAD_S, time, run["v(xdut.ref)"])) if fall is not None else 0.0,
    }


def check_reference(run, at):
    """ref at a time when the core must run stands at the reference, or the run left the physical solution."""
    ref = float(np.interp(at, run["time"], run["v(xdut.ref)"]))
    low, high = REF_RANGE_V
    if not low <= ref <= high:
        raise WaveformError(f"ref is {ref:.4g} V at {1e6 * at:.4g} us, off the reference ({low} to {high} V)")
    return ref


def _held_low_values(run, start, stop):
    time, supply, pgood = run["time"], run["v(vdd)"], run["v(pgood)"]
    span = (time >= start) & (time <= stop)
    values = list(pgood[span & (supply >= WINDOW_LOW_V) & (supply <= WINDOW_HIGH_V)])
    for level in (WINDOW_LOW_V, WINDOW_HIGH_V):
        below = supply < level
        for index in np.nonzero(span[:-1] & span[1:] & (below[:-1] != below[1:]))[0]:
            fraction = (level - supply[index]) / (supply[index + 1] - supply[index])
            values.append(pgood[index] + fraction * (pgood[index + 1] - pgood[index]))
    return values


def held_low_mv(run, start, stop):
    """Highest pgood between start and stop while vdd lies in the window of held_low.

    Besides the points inside the window, pgood is read where vdd passes either end of the window between two
    points, so that a pgood falling steeply as vdd enters the window reads the same whatever the steps.
    """
    values = _held_low_values(run, start, stop)
    if not values:
        raise WaveformError(f"vdd never lies between {WINDOW_LOW_V} V and {WINDOW_HIGH_V} V from "
                            f"{1e6 * start:.4g} us to {1e6 * stop:.4g} us")
    return 1e3 * float(max(values))


def held_low_with_ramp(run, ramp):
    """held_low of a run whose first ramp was also run alone in finer steps: the ramp run up to its end, where
    the run's own steps are too coarse for pgood's lift by pgb, and the run itself after that.

    The ramp run must carry vdd through the whole window.
    """
    check_rails(ramp)
    top = float(ramp["v(vdd)"].max())
    if top < WINDOW_HIGH_V:
        raise WaveformError(f"the ramp run ends with vdd at {top:.4g} V, below {WINDOW_HIGH_V} V")
    end = float(ramp["time"][-1])
    values = _held_low_values(ramp, ramp["time"][0], end) + _held_low_values(run, end, run["time"][-1])
    return 1e3 * float(max(values))


def fall_span(time, supply):
    """Times at which vdd first leaves its top and first reaches its lowest level after that."""
    top = supply.max()
    at_top = supply >= top - FLAT_V
    first_top = int(np.argmax(at_top))
    left = np.nonzero(~at_top[first_top:])[0]
    if not left.size or top - supply[first_top:].min() < RAMP_MIN_V:
        raise WaveformError(f"vdd never falls from its top of {top:.4g} V")
    start = first_top + int(left[0]) - 1
    bottom = start + int(np.argmax(supply[start:] <= supply[start:].min() + FLAT_V))
    return float(time[start]), float(time[bottom])


def fall_figures(run, vdd):
    """Trip and held_low on a fall from the full supply, with ref checked where the fall starts, and the time at
    which the fall reaches its bottom."""
    time, supply = run["time"], run["v(vdd)"]
    check_rails(run)
    start, bottom = fall_span(time, supply)
    check_settled(run, max(time[0], start - SETTLED_S), start)
    falls = [edge for edge in edges(run, vdd / 2) if start <= edge.time <= bottom and not edge.rising]

    # a missing edge reads as a value that fails its row
    figures = {
        "fall_v": falls[0].vdd if falls else 0.0,
        "low_max_mv": held_low_mv(run, start, bottom),
    }
    return figures, bottom


def ready_us(run, vdd, start):
    """Delay from the tap rising through ref to pgood rising, on the rise after start.

    ref stands only once the core runs, and the tap lies above it before that, so the crossing taken is the last
    one before pgood rises.
    """
    time = run["time"]
    rises = [edge for edge in edges(run, vdd / 2) if edge.rising and edge.time >= start]
    if not rises:
        raise WaveformError(f"pgood never rises after {1e6 * start:.4g} us")
    rise = rises[0].time
    above = run["v(xdut.tap)"] > run["v(xdut.ref)"]
    inside = (time[1:] >= start) & (time[1:] <= rise)
    crossing = np.nonzero(inside & ~above[:-1] & above[1:])[0]
    if not crossing.size:
        raise WaveformError(f"the tap never rises through ref between {1e6 * start:.4g} us and pgood's rise at "
                            f"{1e6 * rise:.4g} us")
    index = crossing[-1]
    before = run["v(xdut.tap)"][index] - run["v(xdut.ref)"][index]
    after = run["v(xdut.tap)"][index + 1] - run["v(xdut.ref)"][index + 1]
    tap_time = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return 1e6 * (rise - float(tap_time))


def fast_figures(run, vdd):
    """Trip and held_low on a fast fall from the full supply, then the ready delay on the rise back."""
    figures, bottom = fall_figures(run, vdd)
    figures["low_max_mv"] = max(figures["low_max_mv"], held_low_mv(run, bottom, run["time"][-1]))
    figures["ready_us"] = ready_us(run, vdd, bottom)
    return figures


def powerup_figures(run, vdd, ramp):
    """Power-up point, held_low and extra edges on a ramp from 0 V, named after the ramp."""
    check_rails(run)
    check_settled(run, run["time"][-1] - SETTLED_S, run["time"][-1])
    crossings = edges(run, vdd / 2)
    rises = [edge for edge in crossings if edge.rising]
    return {
        f"v_{ramp}": rises[0].vdd if rises else 2 * vdd,
        f"low_{ramp}_mv": held_low_mv(run, run["time"][0], run["time"][-1]),
        f"edges_{ramp}": len(crossings) - (1 if rises else 0),
    }


def recover_figures(run, vdd, kick_start, kick_stop):
    """Whether pgood falls after the core is stopped, the time for ref to settle back, and pgood at the end.

    ref counts as back from the first time after the kick at which it lies within RECOVERY_BAND of its value
    before the kick and stays there to the end of the run; a ref that never settles reads as the whole run
    after the kick.
    """
    time, pgood, ref = run["time"], run["v(pgood)"], run["v(xdut.ref)"]
    if not time[0] < kick_start < kick_stop < time[-1]:
        raise WaveformError(f"the run from {1e6 * time[0]:.4g} us to {1e6 * time[-1]:.4g} us does not hold the "
                            f"kick from {1e6 * kick_start:.4g} us to {1e6 * kick_stop:.4g} us")
    check_rails(run)
    check_settled(run, max(time[0], kick_start - SETTLED_S), kick_start)
    before = check_reference(run, kick_start)
    if not np.interp(kick_start, time, pgood) > vdd / 2:
        raise WaveformError(f"pgood is not high when the kick starts at {1e6 * kick_start:.4g} us")

    after = time >= kick_stop
    outside = after & (np.abs(ref - before) > RECOVERY_BAND * before)
    last = np.nonzero(outside)[0]
    if not last.size:
        back = 0.0
    elif last[-1] == len(time) - 1:
        back = float(time[-1] - kick_stop)
    else:
        back = float(time[last[-1] + 1] - kick_stop)
    return {
        "falls": int(bool((pgood[time >= kick_start] < vdd / 2).any())),
        "ref_us": 1e6 * back,
        "high_end": int(pgood[-1] > vdd / 2),
    }


def _trip(run_dir, vdd):
    run = read_wrdata(run_dir / "trip.txt", COLUMNS)
    figures = trip_figures(run, vdd)
    figures["low_max_mv"] = held_low_with_ramp(run, read_wrdata(run_dir / "trip_ramp.txt", COLUMNS))
    return figures


def _slew(run_dir, vdd):
    return fall_figures(read_wrdata(run_dir / "slew.txt", COLUMNS), vdd)[0]


def _fast(run_dir, vdd):
    return fast_figures(read_wrdata(run_dir / "fast.txt", TAP_COLUMNS), vdd)


def _powerup(run_dir, vdd):
    figures = {}
    for ramp in POWERUP_RAMPS:
        run = read_wrdata(run_dir / f"powerup_{ramp}.txt", COLUMNS)
        figures.update(powerup_figures(run, vdd, ramp))
        if ramp == FINE_RAMP:
            fine = read_wrdata(run_dir / f"powerup_{ramp}_ramp.txt", COLUMNS)
            figures[f"low_{ramp}_mv"] = held_low_with_ramp(run, fine)
    return figures


def _powerup_slow(run_dir, vdd):
    return powerup_figures(read_wrdata(run_dir / f"powerup_{SLOW_RAMP}.txt", COLUMNS), vdd, SLOW_RAMP)


def _recover(run_dir, vdd):
    return recover_figures(read_wrdata(run_dir / "recover.txt", COLUMNS), vdd, *KICK_S)


BENCHES = {"trip": Bench(_trip), "slew": Bench(_slew), "fast": Bench(_fast), "powerup": Bench(_powerup),
           "powerup_slow": Bench(_powerup_slow), "recover": Bench(_recover)}
