import dataclasses
import json
import warnings
from pathlib import Path

from scipy.integrate import IntegrationWarning

from . import corners as corner_files


class SizingError(RuntimeError):
    """A target that no size within the kit's and the layout's ranges can meet."""

    def __init__(self, reasons):
        self.reasons = list(reasons)
        super().__init__("; ".join(self.reasons))


def resized(design, name, **changes):
    devices_ = dict(design.devices)
    devices_[name] = dataclasses.replace(design.devices[name], **changes)
    return dataclasses.replace(design, devices=devices_)


def dump(design):
    """The design as a spec file that spec.parse reads back."""
    lines = [
        "# sized by dielectric-sizer from " + design.source + "; edit that file, not this one",
        "",
        "[block]",
        f'name = "{design.name}"',
        "ports = [" + ", ".join(f'"{port}"' for port in design.ports) + "]",
        f"vdd = {design.vdd!r}",
        "",
        "[target]",
    ]
    lines += [f"{key} = {_toml(value)}" for key, value in design.target.items()]
    for name, device in design.devices.items():
        lines += ["", f"[devices.{name}]", f'type = "{device.type}"', f"w = {device.w!r}", f"l = {device.l!r}"]
        if device.fingers != 1:
            lines.append(f"fingers = {device.fingers}")
        if device.stack != 1:
            lines.append(f"stack = {device.stack}")
        if device.units != 1:
            lines.append(f"units = {device.units}")
    return "\n".join(lines) + "\n"


def layout_area(design):
    from .layout import block

    _, top = block.build(design)
    box = top.dbbox()
    return box.width() * box.height()


def _toml(value):
    if isinstance(value, tuple):
        return "[" + ", ".join(json.dumps(item) for item in value) + "]"
    return repr(value)


def grid(value, step=0.005):
    return round(round(value / step) * step, 3)


def report(design, predictions, found, netlist_source, area):
    return {
        "block": design.name,
        "area_um2": area,
        "netlist": str(netlist_source),
        "sizes": {name: dataclasses.asdict(device) for name, device in design.devices.items()},
        "corners": predictions,
        "expected_misses": found,
    }


def write_report(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return path


def quietly(function, *args):
    # scipy warns on the round-off of quad near the release level, which the figures tolerate
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", IntegrationWarning)
        return function(*args)


def named_corners(path, names):
    found = {corner.name: corner for corner in corner_files.load(path)}
    missing = [name for name in names if name not in found]
    if missing:
        raise corner_files.CornerError(f"{path}: no corner {missing[0]}")
    return [found[name] for name in names]
