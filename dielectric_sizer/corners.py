import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {"high": "high", "low": "low", None: "nom"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def load(path, _seen=()):
    """Corners of a limits file or a signoff configuration, those of its include first.

    An include is read from the working folder, which is the project's root, as signoff reads it.
    """
    path = Path(path)
    if path.resolve() in _seen:
        raise CornerError(f"{path}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None

    corners = []
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise CornerError(f"{path}: include is not a path")
        corners += load(Path(include), _seen + (path.resolve(),))

    tables = data.get("corner", [])
    if not isinstance(tables, list):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    for number, table in enumerate(tables, start=1):
        try:
            temp = table["temp"]
            if isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise ValueError("temp is not a number")
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(temp),
                            table.get("res"), table.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {number} is incomplete or garbled ({error})") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise CornerError(f"{path}: corner {corner.name} has unknown res or cap corner")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no [[corner]] tables")

    names = [corner.name for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"{path}: corner {twice[0]} is given twice")
    return corners


def table_name(corner):
    """Name of the device tables that serve a corner: transistors and junctions see process and temperature only."""
    return f"{corner.process}_{corner.temp:g}C"


def device_corners(corners):
    """One corner for each process and temperature, named as its device tables, in first-seen order."""
    found = {}
    for corner in corners:
        name = table_name(corner)
        found.setdefault(name, Corner(name, corner.process, corner.vdd, corner.temp))
    return list(found.values())


def model_lines(corner):
    """The kit's model files for a corner, in the combined library's own order."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise CornerError(f"{combined} does not exist")

    res = PASSIVE_CORNERS[corner.res]
    cap = PASSIVE_CORNERS[corner.cap]
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    fet = corner.process
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{fet}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{fet}.spice",
        f".include {combined}/corners/{fet}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
    ]
    return lines


def deck_header(title, block, corner, netlist_path, ports, options=None, supply=None):
    """Title, the corner's models, the block on its ports and its supply, ahead of a deck's own lines."""
    lines = [f"* {title}"] + model_lines(corner)
    return lines + [
        options or spice.options(),
        f".temp {corner.temp:g}",
        f".include {Path(netlist_path).resolve()}",
        f"xdut {' '.join('0' if port == 'vss' else port for port in ports)} {block}",
        f"vdd vdd 0 {supply or f'{corner.vdd:g}'}",
    ]


MIM_PARAMETER = re.compile(r"^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def mim_parameters(corner):
    """Capacitance per um2 (F) and the growth of each side (um) of cap_mim_m3_1 at a corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{PASSIVE_CORNERS[corner.cap]}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = MIM_PARAMETER.match(line.strip())
        if match:
            # corner_factor is 1 in every corner of the combined library
            values[match.group(1)] = float(match.group(2)) + float(match.group(3))
    if set(values) != {"ca", "dw"}:
        raise CornerError(f"{path}: sw_cap_mim_ca or sw_cap_mim_dw not found")
    return values["ca"], values["dw"] * 1e6


def mim_capacitance(corner, w, l):
    ca, dw = mim_parameters(corner)
    return ca * (w + dw) * (l + dw)
