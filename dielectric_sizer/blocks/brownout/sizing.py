import dataclasses
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import corners as corner_files
from ... import netlist
from ...sizing import SizingError, dump, resized, write_report
from .. import crossings, limits
from . import dropout, matching, settle

SWITCH_SEGMENTS = (1, 2, 3)
TRIP_LIMITS = (1.35, 1.65)
RELEASE_MAX = 1.71
HYSTERESIS_MIN_MV = 20.0
SUPPLY_MAX_UA = 0.5
DROPOUT_MAX_V = 1.30
DROPOUT_CORNERS = ("ss_cold", "sf_cold")
DROPOUT_PROCESSES = ("sf", "fs")
REF_RANGE = (0.6, 0.75)

# the core is flattened at tt between these temperatures by the count of R_2a and R_2b segments
FLAT_TEMPS = (0.0, 70.0)
FLAT_STEPS = 4
R3_SEARCH = 12

# mirrors and pairs grow until the trip window holds this many sigma of the trip point at the
# matching corner, where the spread of ref is widest
SIGMA_MARGIN = 4.0
MATCH_CORNER = "ss_cold"
MATCH_ROUNDS = 4
GROWTH = (
    (("M_p1", "M_p2", "M_p3"), "stack"),
    (("M_l1", "M_l2"), "stack"),
    (("M_a1", "M_a2"), "w"),
    (("M_c1", "M_c2"), "w"),
    (("M_cl1", "M_cl2"), "stack"),
)
# copies of the core current keep their ratio to the mirrors
COPIES = ("M_o1", "M_du")
STACK_MAX = 12
WIDTH_MAX = 80.0


def trip(v_ref, r_top, r_bot):
    """Falling trip point: the supply at which the tap of R_top over R_bot meets v_ref."""
    return v_ref * (r_top + r_bot) / r_bot


def release(v_ref, r_top, r_bot, r_sw, half="bottom"):
    """Rising release point with r_sw of one half of the divider shorted while pgood is low.

    Shorting part of R_bot lowers the tap, so the supply must rise past the trip to release. Shorting part
    of R_top raises the tap and puts the release below the trip, so pgood would chatter: that is refused.
    """
    if not 0 < r_sw:
        raise SizingError([f"the shorted segment must have a resistance, not {r_sw}"])
    if half == "bottom":
        if not r_sw < r_bot:
            raise SizingError([f"the shorted segment ({r_sw}) must be smaller than R_bot ({r_bot})"])
        return v_ref * (r_top + r_bot - r_sw) / (r_bot - r_sw)
    if half == "top":
        point = v_ref * (r_top - r_sw + r_bot) / r_bot
        raise SizingError([f"a switch across R_top puts the release at {point:.4g} V, below the trip at "
                           f"{trip(v_ref, r_top, r_bot):.4g} V"])
    raise SizingError([f"the switch sits across the bottom or the top half, not {half!r}"])


def hysteresis(v_ref, r_top, r_bot, r_sw):
    """Release less trip, V_trip R_sw R_top / ((R_top + R_bot)(R_bot - R_sw)), in V."""
    v_trip = trip(v_ref, r_top, r_bot)
    return v_trip * r_sw * r_top / ((r_top + r_bot) * (r_bot - r_sw))


def solve_divider(total, v_ref, v_trip, hysteresis_mv):
    """Segments of R_top, R_bot (without R_sw) and R_sw out of total equal segments.

    Among the splits whose hysteresis reaches the target, the one whose trip lies nearest the target is taken.
    """
    best = None
    for switch in SWITCH_SEGMENTS:
        for bottom in range(switch + 1, total):
            top = total - bottom
            point = trip(v_ref, top, bottom)
            width = 1e3 * hysteresis(v_ref, top, bottom, switch)
            if width < hysteresis_mv:
                continue
            score = (abs(point - v_trip), width)
            if best is None or score < best[0]:
                best = (score, (top, bottom - switch, switch))
    if best is None:
        raise SizingError([f"no split of {total} segments gives {hysteresis_mv} mV of hysteresis at "
                           f"{v_trip} V with a {v_ref} V reference"])
    return best[1]


def _workers():
    return max(1, min(4, os.cpu_count() or 1))


def _corner(corner, name, temp):
    return dataclasses.replace(corner, name=name, temp=temp)


def _settle(design, netlist_path, corner, run_dir):
    return settle.settle(design.name, netlist_path, corner, design.ports, run_dir)


def flatten(design, corner, run_dir):
    """R_2a and R_2b, equal, sized so that ref is equal at both ends of FLAT_TEMPS at the corner.

    The slope is found by secant steps on the segment count, so at most FLAT_STEPS netlists are settled.
    """
    tried = {}

    def slope(count):
        if count not in tried:
            trial = resized(resized(design, "R_2a", stack=count), "R_2b", stack=count)
            folder = Path(run_dir) / f"r2_{count}"
            path = netlist.write(trial, folder)
            ends = [_settle(trial, path, _corner(corner, f"{corner.name}_{temp:g}", temp), folder)[0]["ref"]
                    for temp in FLAT_TEMPS]
            tried[count] = ends[1] - ends[0]
        return tried[count]

    start = design.devices["R_2a"].stack
    first = slope(start)
    # a larger R_2 takes less of the falling V_BE, so ref rises more with temperature
    second_count = max(2, start - 4 if first > 0 else start + 4)
    points = [(start, first), (second_count, slope(second_count))]
    while len(tried) < FLAT_STEPS:
        (n0, s0), (n1, s1) = points[-2], points[-1]
        if s1 == s0:
            break
        guess = max(2, round(n1 - s1 * (n1 - n0) / (s1 - s0)))
        if guess in tried:
            break
        points.append((guess, slope(guess)))
    best = min(tried, key=lambda count: (abs(tried[count]), count))
    flat = resized(resized(design, "R_2a", stack=best), "R_2b", stack=best)
    return flat, {str(count): 1e3 * value for count, value in sorted(tried.items())}


def solve_output(design, v_ref, v_trip, hysteresis_mv):
    """R_3 and the divider split chosen together for the trip point, ref staying inside REF_RANGE.

    ref scales with R_3 at a fixed core current, so each count of R_3 segments near the present one
    moves ref by one segment's share, which is finer than one divider segment moves the trip.
    """
    devices = design.devices
    present = devices["R_3"].stack
    total = devices["R_top"].stack + devices["R_bot"].stack + devices["R_sw"].stack
    best = None
    for count in range(max(1, present - R3_SEARCH), present + R3_SEARCH + 1):
        ref = v_ref * count / present
        if not REF_RANGE[0] <= ref <= REF_RANGE[1]:
            continue
        try:
            top, bottom, switch = solve_divider(total, ref, v_trip, hysteresis_mv)
        except SizingError:
            continue
        point = trip(ref, top, bottom + switch)
        score = (abs(point - v_trip), abs(count - present))
        if best is None or score < best[0]:
            best = (score, count, (top, bottom, switch))
    if best is None:
        raise SizingError([f"no R_3 within {R3_SEARCH} segments of {present} and no divider split of {total} "
                           f"segments gives a {v_trip} V trip with ref between {REF_RANGE[0]} and "
                           f"{REF_RANGE[1]} V"])
    _, count, (top, bottom, switch) = best
    design = resized(design, "R_3", stack=count)
    design = resized(design, "R_top", stack=top)
    design = resized(design, "R_bot", stack=bottom)
    return resized(design, "R_sw", stack=switch)


def divider_counts(design):
    devices = design.devices
    return devices["R_top"].stack, devices["R_bot"].stack + devices["R_sw"].stack, devices["R_sw"].stack


def trip_sigma(design, v_ref, sigma_ref, sigma_offset, constants):
    """Sigma of the falling trip point from ref, the comparator's offset and the divider's own mismatch."""
    top, bottom, _ = divider_counts(design)
    unit = design.devices["R_top"]
    segment = constants["res_xhigh_po"] / math.sqrt(unit.w * unit.l)
    ratio = (top + bottom) / bottom
    point = v_ref * ratio
    # the tap moves by the relative mismatch of R_top against R_bot, times R_top / (R_top + R_bot)
    divider = point * top / (top + bottom) * segment * math.sqrt(1 / top + 1 / bottom)
    return math.sqrt((ratio * sigma_ref) ** 2 + (ratio * sigma_offset) ** 2 + divider ** 2)


def spread_at(design, netlist_path, corner, run_dir, constants, values):
    probes, table = matching.sensitivities(design, netlist_path, corner, run_dir, constants, values)
    sigma_ref, sigma_offset, shares = matching.spread(probes, table, corner)
    return sigma_ref, sigma_offset, shares


def window_margin(v_trip, hysteresis_mv):
    """Distance of the targets from the nearest limit of the trip window or the release, in V."""
    return min(v_trip - TRIP_LIMITS[0], TRIP_LIMITS[1] - v_trip, RELEASE_MAX - v_trip - hysteresis_mv / 1e3)


def grow(design, shares):
    """The design with the group of devices that adds most to the spread made larger, or None."""
    ranked = sorted(GROWTH, key=lambda group: -max(max(shares.get(name, (0, 0))) for name in group[0]))
    for names, knob in ranked:
        device = design.devices[names[0]]
        if knob == "stack" and device.stack < STACK_MAX:
            changed = {"stack": device.stack + 1}
        elif knob == "w" and device.w * 1.5 <= WIDTH_MAX:
            changed = {"w": round(device.w * 1.5, 2)}
        else:
            continue
        for name in names:
            design = resized(design, name, **changed)
        if names[0] == "M_p1":
            for name in COPIES:
                design = resized(design, name, stack=design.devices["M_p1"].stack)
        return design, names
    return None, ()


def match(design, corner, run_dir, constants):
    """Mirrors and pairs grown from the kit's constants until the trip window holds SIGMA_MARGIN sigma."""
    target = design.target
    margin = window_margin(target["v_trip_v"], target["hysteresis_mv"])
    rounds = []
    for number in range(MATCH_ROUNDS):
        folder = Path(run_dir) / f"round_{number}"
        path = netlist.write(design, folder)
        values, _ = _settle(design, path, corner, folder)
        sigma_ref, sigma_offset, shares = spread_at(design, path, corner, folder, constants, values)
        sigma = trip_sigma(design, values["ref"], sigma_ref, sigma_offset, constants)
        rounds.append({"sigma_ref_mv": 1e3 * sigma_ref, "sigma_offset_mv": 1e3 * sigma_offset,
                       "sigma_trip_mv": 1e3 * sigma, "margin_sigma": margin / sigma})
        if margin >= SIGMA_MARGIN * sigma:
            return design, rounds
        grown, names = grow(design, shares)
        if grown is None:
            break
        rounds[-1]["grown"] = list(names)
        design = grown
    raise SizingError([f"the trip point's spread at {corner.name} stays above {margin / SIGMA_MARGIN * 1e3:.3g} mV "
                       f"after {len(rounds)} rounds ({rounds[-1]['sigma_trip_mv']:.3g} mV)"])


def predictions(design, netlist_path, corners, run_dir, constants=None, spread=True):
    """Trip, release, hysteresis, their spread, supply and branch currents and dropout at every corner."""
    top, bottom, switch = divider_counts(design)
    constants = constants or matching.kit_constants()

    def one(corner):
        values, current = _settle(design, netlist_path, corner, run_dir)
        v_ref = values["ref"]
        figures = {
            "v_ref_v": v_ref,
            "fall_v": trip(v_ref, top, bottom),
            "rise_v": release(v_ref, top, bottom, switch),
            "hyst_mv": 1e3 * hysteresis(v_ref, top, bottom, switch),
            "idd_ua": 1e6 * current,
        }
        figures.update(dropout.branch_report(design, netlist_path, corner, run_dir, values))
        if spread:
            sigma_ref, sigma_offset, _ = spread_at(design, netlist_path, corner, run_dir, constants, values)
            sigma = trip_sigma(design, v_ref, sigma_ref, sigma_offset, constants)
            figures.update(sigma_ref_mv=1e3 * sigma_ref, sigma_offset_mv=1e3 * sigma_offset,
                           sigma_trip_mv=1e3 * sigma)
        return corner.name, figures

    with ThreadPoolExecutor(max_workers=_workers()) as pool:
        return dict(pool.map(one, corners))


def misses(predicted, spread_corners=()):
    found = []
    for corner, figures in predicted.items():
        if not TRIP_LIMITS[0] <= figures["fall_v"] <= TRIP_LIMITS[1]:
            found.append(f"trip_falling at {corner}: {figures['fall_v']:.4g} V")
        if figures["rise_v"] > RELEASE_MAX:
            found.append(f"release at {corner}: {figures['rise_v']:.4g} V")
        if figures["hyst_mv"] < HYSTERESIS_MIN_MV:
            found.append(f"hysteresis at {corner}: {figures['hyst_mv']:.3g} mV")
        if "sigma_trip_mv" in figures and corner in spread_corners:
            # 30 samples rarely reach past three sigma
            reach = 3 * figures["sigma_trip_mv"] / 1e3
            low, high = figures["fall_v"] - reach, figures["fall_v"] + reach
            if low < TRIP_LIMITS[0] or high > TRIP_LIMITS[1]:
                found.append(f"trip_falling_mc at {corner}: {low:.4g} to {high:.4g} V at three sigma")
            if figures["rise_v"] + reach > RELEASE_MAX:
                found.append(f"release_mc at {corner}: {figures['rise_v'] + reach:.4g} V at three sigma")
        if "idd_ua" in figures and figures["idd_ua"] > SUPPLY_MAX_UA:
            found.append(f"supply_current (stretch) at {corner}: {figures['idd_ua']:.3g} uA")
    return found


def dropout_misses(predicted):
    found = []
    for corner, figures in predicted.items():
        if corner not in DROPOUT_CORNERS:
            continue
        for branch, volts in figures["dropout_v"].items():
            if volts > DROPOUT_MAX_V:
                found.append(f"dropout of {branch} at {corner}: {volts:.3g} V")
    return found


def summary(predicted):
    """One line a corner: the predicted trip, release, hysteresis, reference and supply current."""
    for corner, figures in predicted.items():
        line = (f"{corner}: trip {figures['fall_v']:.3f} V, release {figures['rise_v']:.3f} V, hysteresis "
                f"{figures['hyst_mv']:.1f} mV, ref {figures['v_ref_v']:.4f} V, supply {figures['idd_ua']:.3f} uA")
        if "sigma_trip_mv" in figures:
            line += f", trip sigma {figures['sigma_trip_mv']:.1f} mV"
        yield line + f", dropout {max(figures['dropout_v'].values()):.3f} V"


def _report(design, predicted, found, netlist_path, steps=None, skewed=None):
    report = {
        "block": design.name,
        "netlist": str(netlist_path),
        "divider_segments": {name: design.devices[name].stack for name in ("R_top", "R_bot", "R_sw")},
        "core_segments": {name: design.devices[name].stack for name in ("R_1", "R_2a", "R_3")},
        "corners": predicted,
        "expected_misses": found,
    }
    if skewed is not None:
        report["skewed_corners"] = skewed
    if steps is not None:
        report["steps"] = steps
    return report


def skewed_corners(block):
    """The sf and fs corners of the block's crossings, where the dropout is reported too."""
    return [corner for corner in corner_files.load(crossings(block)) if corner.process in DROPOUT_PROCESSES]


def size(design, out_dir="build", corners_path=None, data_dir=None):
    """The core flattened, mirrors and pairs sized for matching, R_3 and the divider set for the trip."""
    corners = corner_files.load(corners_path or limits(design.name))
    by_name = {corner.name: corner for corner in corners}
    if "tt" not in by_name or MATCH_CORNER not in by_name:
        raise SizingError([f"the corners must include tt and {MATCH_CORNER}"])
    block_dir = Path(out_dir) / design.name
    work = block_dir / "work"
    constants = matching.kit_constants()

    flat, slopes = flatten(design, by_name["tt"], work / "flatten")
    matched, rounds = match(flat, by_name[MATCH_CORNER], work / "match", constants)
    path = netlist.write(matched, work / "output")
    values, _ = _settle(matched, path, by_name["tt"], work / "output")
    target = matched.target
    sized = solve_output(matched, values["ref"], target["v_trip_v"], target["hysteresis_mv"])

    block_dir.mkdir(parents=True, exist_ok=True)
    (block_dir / "sized.toml").write_text(dump(sized))
    netlist_path = netlist.write(sized, Path(out_dir) / "netlist")
    predicted = predictions(sized, netlist_path, corners, work / "corners", constants)
    skewed = predictions(sized, netlist_path, skewed_corners(design.name), work / "skewed", constants, spread=False)
    found = misses(predicted, by_name) + dropout_misses(predicted) + dropout_misses(skewed)
    steps = {"ref_slope_mv_by_r2_segments": slopes, "matching_rounds": rounds}
    write_report(block_dir / "sizing.json", _report(sized, predicted, found, netlist_path, steps, skewed))
    return sized, predicted, found


def predict(design, netlist_path, out_dir="build", corners_path=None, data_dir=None):
    corners = corner_files.load(corners_path or limits(design.name))
    block_dir = Path(out_dir) / design.name
    predicted = predictions(design, netlist_path, corners, block_dir / "work" / "predict", spread=False)
    found = misses(predicted) + dropout_misses(predicted)
    write_report(block_dir / "sizing.json", _report(design, predicted, found, netlist_path))
    return predicted, found
