import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import blocks

MOS_TYPES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CAP_TYPES = ("cap_mim_m3_1",)
RES_TYPES = ("res_xhigh_po",)
BJT_TYPES = ("pnp_05v5_W0p68L0p68",)

# smallest and largest drawn sizes, in um, that the kit's models bin
MOS_W_MIN = 0.42
MOS_W_MAX = 100.0
MOS_L_MIN = 0.15
MOS_L_MAX = 20.0
LVT_L_MIN = 0.35
MIM_MIN = 1.0
MIM_MAX = 30.0
# the widths that the kit draws res_xhigh_po in, and the segment lengths accepted here
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_L_MIN = 0.5
RES_L_MAX = 500.0
# the vertical pnp comes in one drawn size
PNP_SIDE = 0.68


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Schema:
    """What a block's spec must hold: its ports, its devices with the types each may take, and its targets.

    target lists the numeric targets and target_names the lists of names. A replica must use the unit device
    of its original, and a device of same_stack must have the stack of its leader.
    """

    ports: tuple
    devices: dict
    target: tuple
    target_names: tuple = ()
    replicas: tuple = ()
    same_stack: tuple = ()


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    fingers: int = 1
    stack: int = 1
    units: int = 1

    @property
    def is_mos(self):
        return self.type in MOS_TYPES

    @property
    def is_resistor(self):
        return self.type in RES_TYPES

    @property
    def is_bjt(self):
        return self.type in BJT_TYPES

    @property
    def model(self):
        # the kit's layout extraction names a res_xhigh_po by its drawn width, so the netlist does too
        if self.is_resistor:
            return f"sky130_fd_pr__{self.type}_{self.w:g}".replace(".", "p")
        return f"sky130_fd_pr__{self.type}"


@dataclass(frozen=True)
class Spec:
    name: str
    ports: tuple
    vdd: float
    target: dict
    devices: dict
    source: str


def _number(table, key, where, integer=False):
    if key not in table:
        raise SpecError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}.{key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{where}.{key} must be finite, not {value!r}")
    if integer and (not isinstance(value, int) or value < 1):
        raise SpecError(f"{where}.{key} must be a whole number of 1 or more, not {value!r}")
    return value


def _names(table, key, where):
    if key not in table:
        raise SpecError(f"{where}.{key} is missing")
    value = table[key]
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise SpecError(f"{where}.{key} must be a list of names, not {value!r}")
    return tuple(value)


def _in_range(value, low, high, key):
    if not low <= value <= high:
        raise SpecError(f"{key} = {value} lies outside {low} to {high} um")


def _device(name, table, allowed):
    where = f"devices.{name}"
    if not isinstance(table, dict):
        raise SpecError(f"{where} must be a table")
    unknown = set(table) - {"type", "w", "l", "fingers", "stack", "units"}
    if unknown:
        raise SpecError(f"{where}.{sorted(unknown)[0]} is not a known key")
    if "type" not in table:
        raise SpecError(f"{where}.type is missing")
    kind = table["type"]
    if kind not in allowed:
        raise SpecError(f"{where}.type = {kind!r} is not allowed here (allowed: {', '.join(allowed)})")

    w = _number(table, "w", where)
    l = _number(table, "l", where)
    fingers = _number(table, "fingers", where, integer=True) if "fingers" in table else 1
    stack = _number(table, "stack", where, integer=True) if "stack" in table else 1
    units = _number(table, "units", where, integer=True) if "units" in table else 1

    if kind in CAP_TYPES:
        _in_range(w, MIM_MIN, MIM_MAX, f"{where}.w")
        _in_range(l, MIM_MIN, MIM_MAX, f"{where}.l")
        if fingers != 1 or stack != 1 or units != 1:
            raise SpecError(f"{where}: a capacitor takes no fingers, stack or units")
    elif kind in RES_TYPES:
        if w not in RES_WIDTHS:
            raise SpecError(f"{where}.w = {w} is not a width of {kind} ({', '.join(map(str, RES_WIDTHS))} um)")
        _in_range(l, RES_L_MIN, RES_L_MAX, f"{where}.l")
        if fingers != 1 or units != 1:
            raise SpecError(f"{where}: a resistor takes no fingers or units, only a stack of equal segments")
    elif kind in BJT_TYPES:
        if w != PNP_SIDE or l != PNP_SIDE:
            raise SpecError(f"{where}: {kind} is drawn {PNP_SIDE} by {PNP_SIDE} um, not {w} by {l}")
        if fingers != 1 or stack != 1:
            raise SpecError(f"{where}: a bipolar takes no fingers or stack, only units in parallel")
    else:
        _in_range(w, MOS_W_MIN, MOS_W_MAX, f"{where}.w")
        _in_range(l, LVT_L_MIN if kind == "pfet_01v8_lvt" else MOS_L_MIN, MOS_L_MAX, f"{where}.l")
        if sum(count > 1 for count in (fingers, stack, units)) > 1:
            raise SpecError(f"{where}: only one of fingers, stack and units can exceed 1")
    return Device(name, kind, float(w), float(l), fingers, stack, units)


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: not valid TOML ({error})") from None

    block = data.get("block")
    if not isinstance(block, dict):
        raise SpecError(f"{source}: [block] is missing")
    name = block.get("name")
    if name not in blocks.NAMES:
        raise SpecError(f"block.name = {name!r} is not a known block (known: {', '.join(blocks.NAMES)})")
    known = blocks.module(name).SCHEMA

    ports = block.get("ports")
    if tuple(ports or ()) != known.ports:
        raise SpecError(f"block.ports must be {list(known.ports)}, not {ports!r}")
    vdd = _number(block, "vdd", "block")
    if not 0 < vdd <= 1.8:
        raise SpecError(f"block.vdd = {vdd} lies outside 0 to 1.8 V")

    target = data.get("target")
    if not isinstance(target, dict):
        raise SpecError(f"{source}: [target] is missing")
    targets = {key: float(_number(target, key, "target")) for key in known.target}
    for key in known.target_names:
        targets[key] = _names(target, key, "target")

    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise SpecError(f"{source}: [devices] is missing")
    for extra in sorted(set(devices) - set(known.devices)):
        raise SpecError(f"devices.{extra} is not a device of {name}")
    parsed = {}
    for device, allowed in known.devices.items():
        if device not in devices:
            raise SpecError(f"devices.{device} is missing")
        parsed[device] = _device(device, devices[device], allowed)

    # a replica tracks its original over the corners only when both use one unit device
    for replica, original in known.replicas:
        a, b = parsed[replica], parsed[original]
        if (a.type, a.w, a.l, a.fingers, a.units) != (b.type, b.w, b.l, b.fingers, b.units):
            raise SpecError(f"devices.{replica} must use the unit of devices.{original} "
                            f"({b.type} {b.w}/{b.l}), not {a.type} {a.w}/{a.l}")

    for follower, leader in known.same_stack:
        if parsed[follower].stack != parsed[leader].stack:
            raise SpecError(f"devices.{follower}.stack must equal devices.{leader}.stack "
                            f"({parsed[leader].stack}), not {parsed[follower].stack}")

    return Spec(name, known.ports, float(vdd), targets, parsed, source)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror}") from None
    return parse(text, str(path))
