import re
import shutil
import subprocess
from pathlib import Path

from ... import corners as corner_files
from ... import netlist
from ...sizing import SizingError, dump, resized, write_report
from .. import BlockError, limits

SWITCH_SEGMENTS = (1, 2, 3)
TRIP_LIMITS = (1.35, 1.65)
RELEASE_MAX = 1.71
HYSTERESIS_MIN_MV = 20.0
PRINTED = re.compile(r"^(v\(xdut\.ref\)|i\(vdd\))\s*=\s*(\S+)\s*$", re.M)
OP_TIMEOUT_S = 120


class OperatingPointError(BlockError):
    pass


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
            if top < 1:
                continue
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


def size_divider(design):
    devices = design.devices
    total = devices["R_top"].stack + devices["R_bot"].stack + devices["R_sw"].stack
    top, bottom, switch = solve_divider(total, design.target["v_ref_v"], design.target["v_trip_v"],
                                        design.target["hysteresis_mv"])
    design = resized(design, "R_top", stack=top)
    design = resized(design, "R_bot", stack=bottom)
    return resized(design, "R_sw", stack=switch)


def operating_point(netlist_path, block, corner, run_dir):
    """ref and the supply current of the monitor at the corner's supply, from an ngspice operating point."""
    if shutil.which("ngspice") is None:
        raise OperatingPointError("ngspice is not on PATH")
    run_dir = Path(run_dir) / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"* operating point of {block} at {corner.name}"]
    lines += corner_files.model_lines(corner)
    lines += [
        ".option gmin=1e-15",
        f".temp {corner.temp:g}",
        f".include {Path(netlist_path).resolve()}",
        f"xdut vdd 0 pgood {block}",
        f"vdd vdd 0 {corner.vdd:g}",
        ".control",
        "set num_threads=1",
        "op",
        "print v(xdut.ref) i(vdd)",
        ".endc",
        ".end",
        "",
    ]
    (run_dir / "op.sp").write_text("\n".join(lines))
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=OP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise OperatingPointError(f"{corner.name}: the operating point took over {OP_TIMEOUT_S} s") from None
    return parse_operating_point(result.stdout, corner.name)


def parse_operating_point(text, corner_name):
    found = dict(PRINTED.findall(text))
    missing = [name for name in ("v(xdut.ref)", "i(vdd)") if name not in found]
    if missing:
        raise OperatingPointError(f"{corner_name}: ngspice printed no {missing[0]}")
    try:
        v_ref, current = float(found["v(xdut.ref)"]), -float(found["i(vdd)"])
    except ValueError:
        raise OperatingPointError(f"{corner_name}: ngspice printed a value that is not a number") from None
    return v_ref, current


def predictions(design, netlist_path, corners, run_dir):
    devices = design.devices
    top = devices["R_top"].stack
    bottom = devices["R_bot"].stack + devices["R_sw"].stack
    switch = devices["R_sw"].stack
    figures = {}
    for corner in corners:
        v_ref, current = operating_point(netlist_path, design.name, corner, run_dir)
        figures[corner.name] = {
            "v_ref_v": v_ref,
            "fall_v": trip(v_ref, top, bottom),
            "rise_v": release(v_ref, top, bottom, switch),
            "hyst_mv": 1e3 * hysteresis(v_ref, top, bottom, switch),
            "idd_ua": 1e6 * current,
        }
    return figures


def misses(predicted):
    found = []
    for corner, figures in predicted.items():
        if not TRIP_LIMITS[0] <= figures["fall_v"] <= TRIP_LIMITS[1]:
            found.append(f"trip_falling at {corner}: {figures['fall_v']:.4g} V")
        if figures["rise_v"] > RELEASE_MAX:
            found.append(f"release at {corner}: {figures['rise_v']:.4g} V")
        if figures["hyst_mv"] < HYSTERESIS_MIN_MV:
            found.append(f"hysteresis at {corner}: {figures['hyst_mv']:.3g} mV")
    return found


def _report(design, predicted, found, netlist_path):
    return {
        "block": design.name,
        "netlist": str(netlist_path),
        "divider_segments": {name: design.devices[name].stack for name in ("R_top", "R_bot", "R_sw")},
        "corners": predicted,
        "expected_misses": found,
    }


def size(design, out_dir="build", corners_path=None, data_dir=None):
    """The divider solved for the trip point and the hysteresis, with the predictions at every corner."""
    corners = corner_files.load(corners_path or limits(design.name))
    sized = size_divider(design)
    block_dir = Path(out_dir) / design.name
    block_dir.mkdir(parents=True, exist_ok=True)
    (block_dir / "sized.toml").write_text(dump(sized))
    netlist_path = netlist.write(sized, Path(out_dir) / "netlist")
    predicted = predictions(sized, netlist_path, corners, block_dir / "work")
    found = misses(predicted)
    write_report(block_dir / "sizing.json", _report(sized, predicted, found, netlist_path))
    return sized, predicted, found


def predict(design, netlist_path, out_dir="build", corners_path=None, data_dir=None):
    corners = corner_files.load(corners_path or limits(design.name))
    block_dir = Path(out_dir) / design.name
    predicted = predictions(design, netlist_path, corners, block_dir / "work")
    found = misses(predicted)
    write_report(block_dir / "sizing.json", _report(design, predicted, found, netlist_path))
    return predicted, found
